"""Interstage ratio, trim search and coupling gains from pairs of converter runs.

Run A converts with its own comparators and records every decision that the logic samples. Run B
replays that record with chosen decisions inverted, so both runs make the same codes everywhere
else and every difference on the top plates comes from the inverted decisions.

The short form starts the bias and VCM at the levels that a warm-up run of those blocks alone
reached, so the measured conversion can be the third instead of the seventh.
"""

import os
import pathlib
import re
import subprocess
import sys

from . import measure, memo

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIRST_EDGE = 25e-9  # conversion 0 starts here, after two periods of reset
PERIOD = 10e-9
CYCLES = 20
UNIT = 1.2 / 64  # one FE unit at the input
LSB = 2.4 / 1024
FE_WEIGHTS = (32, 16, 8, 4, 2, 2, 1)
BE_WEIGHTS = (8, 4, 2, 1, 0.5)  # LSB_10
VIN = 0.213
FIRST_CHOICE = {"whole": 6, "short": 2}  # conversions before the first one measured
CHOICES = {"whole": 6, "short": 8}
OUTPUT_DELAY = 1.5e-9
WARM_UP_STOP = 2015e-9  # a rising edge, like 5 ns in the converter runs
WARM_UP_SAMPLE = 2010e-9  # 5 ns before it, the phase of t = 0 in the converter runs
WARM_UP_NODES = {
    "NBIAS": "nbias", "xbias.src": "xbias.src", "xbias.top": "xbias.top", "xbias.drn": "xbias.drn",
    "xbias.vcg": "xbias.vcg", "xbias.ncore": "xbias.ncore", "xbias.d1": "xbias.d1",
    "xbias.d2": "xbias.d2", "xbias.d5": "xbias.d5", "VCM": "vcm", "xvcm.flyt": "xvcm.flyt",
    "xvcm.flyb": "xvcm.flyb",
}
# The BE LSB step is read from B1, whose group holds 16 LSB capacitors. Read from B5, the 9 mV step
# came out 5% apart in the two directions at the ff process, and the trim search went back and
# forth by two codes.
BE_REFERENCE = round(float(os.environ.get("SIGNOFF_BESTEP", "1")))
BE_UNITS = (16, 8, 4, 2, 1)  # BE LSB steps that inverting each decision moves
# outputs that a positive skew delays; a negative skew delays every other output instead
LATE_OUTPUTS = ("kfe_", "kbe_", "intg")


class BenchError(RuntimeError):
    """A simulation that failed or a record that cannot serve the measurement."""


def edge(index):
    return FIRST_EDGE + index * PERIOD


def fe_edge(conversion, step):
    """The rising edge at which the logic samples FE decision `step` (1 to 7)."""
    return CYCLES * conversion + 3 + step


def be_edge(conversion, step):
    return CYCLES * conversion + 13 + step


# DECISIONS

def read_trace(path):
    """{edge: (fcmp, bcmp)} as the logic sampled them in a recorded run."""
    trace = []
    for number, line in enumerate(pathlib.Path(path).read_text().split("\n"), 1):
        if not line.strip():
            continue
        if not re.fullmatch(r"[01]{2}", line.strip()):
            raise BenchError(f"{path}:{number}: '{line.strip()}' is not two decision bits")
        trace.append((int(line[0]), int(line[1])))
    return trace


def decisions(trace, conversion):
    """FE and BE decisions of a conversion as +1 (input above the estimate) or -1."""
    needed = be_edge(conversion, 5)
    if len(trace) <= needed:
        raise BenchError(f"the record ends before conversion {conversion} is complete")
    fe = [-1 if trace[fe_edge(conversion, step)][0] else 1 for step in range(1, 8)]
    be = [-1 if trace[be_edge(conversion, step)][1] else 1 for step in range(1, 6)]
    return fe, be


def residue(be):
    """Input-referred residue after the FE search, estimated from the BE decisions (volts)."""
    return sum(weight * decision for weight, decision in zip(BE_WEIGHTS, be)) * LSB


def midpoint(trace, conversion):
    """Mean of the residues of the recorded and the replayed run when D7 is inverted."""
    fe, be = decisions(trace, conversion)
    return residue(be) + fe[6] * UNIT


def choose_ratio_conversion(trace, first, last, candidates=None):
    """The conversion whose residue swings most evenly about zero when D7 is inverted.

    The integrator compresses both ends of the swing alike then, so its curvature leaves the ratio."""
    candidates = candidates if candidates is not None else range(first, last + 1)
    chosen = min(candidates, key=lambda conversion: abs(midpoint(trace, conversion)))
    if abs(midpoint(trace, chosen)) > 11.25e-3:
        raise BenchError(f"no conversion from {first} to {last} keeps the residue in range with D7 inverted")
    return chosen


def choose_gain_conversion(trace, first, last):
    """A conversion n whose inverted D7 can be cancelled in n+1 by a 2-unit group.

    Returns (n, edge of the cancelling decision in n+1)."""
    for conversion in sorted(range(first, last + 1), key=lambda conversion: abs(midpoint(trace, conversion))):
        fe, _ = decisions(trace, conversion)
        if abs(midpoint(trace, conversion)) > 11.25e-3:
            break
        following, _ = decisions(trace, conversion + 1)
        # the injection moves the input by twice the residue step, so a 2-unit group of the
        # opposite sign to D7 in n+1, inverted, brings the residue of n+1 back
        for step in (5, 6):
            if following[step - 1] == -fe[6]:
                return conversion, fe_edge(conversion + 1, step)
    raise BenchError(f"no conversion from {first} to {last} allows the cancelling step")


# RUNS

def header(conditions):
    """signoff's header, with the supply and temperature moved where the conditions ask."""
    text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if "vdd" in conditions:
        text, count = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={conditions['vdd']}", text)
        if count != 1:
            raise BenchError("the header sets vdd other than once")
    if "temp" in conditions:
        text, count = re.subn(r"(?m)^\.temp .*$", f".temp {conditions['temp']}", text)
        if count != 1:
            raise BenchError("the header sets the temperature other than once")
    return text


def trim_sources(code):
    bits = [(code >> bit) & 1 for bit in range(4, -1, -1)]
    return "\n".join(f"vtrim{4 - index} TRIM{4 - index} 0 {{{bit}*vdd}}" for index, bit in enumerate(bits))


def logic_netlist(delay, skew, compiled="replay.vvp"):
    """ctrl_cosim.spice with the output delay and skew asked for, loading the compiled logic named."""
    logic = (ROOT / "rtl" / "ctrl_cosim.spice").read_text()
    # ngspice lowers the case of sim_args, so the compiled logic is linked in under a plain name
    if "$ROOT/build/rtl/ctrl.vvp" not in logic:
        raise BenchError("rtl/ctrl_cosim.spice does not load build/rtl/ctrl.vvp")
    logic = logic.replace("$ROOT/build/rtl/ctrl.vvp", f"./{compiled}")
    logic, count = re.subn(r"delay=1\.5e-9", f"delay={delay:.4g}", logic)
    if count != 1:
        raise BenchError("rtl/ctrl_cosim.spice does not set the output delay once")
    if skew:
        lines = []
        for line in logic.split("\n"):
            match = re.fullmatch(r"a_(\w+) \[d_(\w+)\] \[(\w+)\] ctrl_out", line)
            if match and (match.group(1).startswith(LATE_OUTPUTS) == (skew > 0)):
                name = match.group(1)
                lines.append(f"a_skew_{name} d_{name} d_{name}_late skew_buffer")
                line = f"a_{name} [d_{name}_late] [{match.group(3)}] ctrl_out"
            lines.append(line)
        lines.insert(lines.index(".ends ctrl_cosim"),
                     f".model skew_buffer d_buffer rise_delay={abs(skew):.4g} fall_delay={abs(skew):.4g}")
        logic = "\n".join(lines)
    return logic


def warm_up(folder, conditions, code, shared=False):
    """Bias and VCM levels after 2 us of the bias, integrator and VCM divider alone. The three
    cells come first and in the order in which tinshade_analog lists them first, so that a
    mismatch sample draws the same values for their devices here as in the converter."""
    folder.mkdir(parents=True, exist_ok=True)
    names = list(WARM_UP_NODES.values())
    (folder / "run.sp").write_text(f"""* warm-up of the bias and VCM
{header(conditions)}
.include {os.environ['SIGNOFF_NETLIST']}
.param vref=1.2
vdd VDD 0 {{vdd}}
vrefs vref_src 0 {{vref}}
rref vref_src VREF 10
cref VREF 0 10n
vclk clk_src 0 pulse(0 {{vdd}} 5n 150p 150p 4.85n 10n)
rclk clk_src CLK 50
vpreb PREB 0 pulse({{vdd}} 0 115n 150p 150p 19.85n 200n)
vintg INTG 0 pulse(0 {{vdd}} 125n 150p 150p 9.85n 200n)
vtp TP 0 {{vref}}
vtn TN 0 {{vref}}
{trim_sources(code)}
xbias VDD 0 CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NBIAS bias
xinteg VDD 0 TP TN BP BN PREB INTG CLK NBIAS integ
xvcm VDD 0 VREF CLK VCM vcm_ref
xloadp BP 0 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xloadn BN 0 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
.save {" ".join(f"v({name})" for name in names)}
.control
set num_threads=1
tran 0.5n {WARM_UP_STOP * 1e9:.1f}n
wrdata levels.txt {" ".join(f"v({name})" for name in names)}
.endc
.end
""")
    run_ngspice(folder, shared=shared)
    time, waves = measure.read_wrdata(folder / "levels.txt", len(names))
    return {node: measure.value_at(time, wave, WARM_UP_SAMPLE) for node, wave in zip(WARM_UP_NODES, waves)}


def run_ngspice(folder, deck_name="run.sp", shared=False):
    """Runs one deck of the folder in batch mode, its log beside it, and fails on any trouble. A
    shared deck, one without mismatch, is simulated once in a sign-off run (tinshade.memo)."""
    if shared:
        try:
            memo.shared_run(folder, simulate, deck_name)
        except memo.MemoError as error:
            raise BenchError(str(error)) from None
    else:
        simulate(folder, deck_name)


def simulate(folder, deck_name):
    log_path = folder / pathlib.Path(deck_name).with_suffix(".log").name
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(error|time reversal|behind vtime|timestep too small|fatal).*$", text)
    if done.returncode != 0 or trouble:
        raise BenchError(f"ngspice failed in {folder}: {(trouble or ['exit ' + str(done.returncode)])[0][:160]}")


def link_logic(folder, compiled, delay=OUTPUT_DELAY, skew=0.0):
    """Writes ctrl_cosim.spice into a run folder and links the compiled logic from build/rtl beside it."""
    (folder / "ctrl_cosim.spice").write_text(logic_netlist(delay, skew, compiled))
    link = folder / compiled
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "rtl" / compiled)


DC_MEASURES = ROOT / "benches" / "dc_measures.inc"


def dc_deck(folder, vin, title, top=ROOT / "top" / "tinshade.spice"):
    """The dc bench's whole-converter run with a DC input, for a command bench's own folder: the
    logic linked there, the frame of benches/converter.inc with its includes made absolute and the
    levels of benches/dc_measures.inc."""
    link_logic(folder, "ctrl.vvp")
    frame = (ROOT / "benches" / "converter.inc").read_text()
    for old, new in ((".include ../top/tinshade.spice", f".include {top}"),
                     (".include ../rtl/ctrl_cosim.spice", ".include ctrl_cosim.spice")):
        if old not in frame:
            raise BenchError(f"benches/converter.inc has no line '{old}'")
        frame = frame.replace(old, new)
    codes = " ".join(["v(DVALID)"] + [f"v(DOUT{bit})" for bit in range(10, -1, -1)])
    return f"""* {title}
{header({})}
.include {os.environ['SIGNOFF_NETLIST']}
{frame}
vinp inp_src 0 {0.6 + vin / 2:.6g}
vinn inn_src 0 {0.6 - vin / 2:.6g}
.include {DC_MEASURES}
.save {codes}
.control
set num_threads=1
tran 0.5n 4825n
wrdata dc_codes.txt {codes}
quit
.endc
.end
"""


def run_dc(folder, vin):
    """The dc bench's run at vin in the folder, dc.sp and its log dc.log. The dc and agree rows run
    this same deck at each corner and input, so it is simulated once for both (tinshade.memo)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dc.sp").write_text(dc_deck(folder, vin, "whole converter with a DC input"))
    run_ngspice(folder, "dc.sp", shared=True)


def bench_sources(inputs):
    """Supply, reference, input and clock of a converter deck. inputs holds the sources of inp_src
    and inn_src."""
    return f""".param vref=1.2
vdd VDD 0 {{vdd}}
vrefs vref_src 0 {{vref}}
rref vref_src VREF 10
cref VREF 0 10n
{inputs}
rinp inp_src VINP 100
rinn inn_src VINN 100
vclk clk_src 0 pulse(0 {{vdd}} 5n 150p 150p 4.85n 10n)
rclk clk_src CLK 50"""


def converter(conditions, code, levels, inputs):
    """The whole converter with its supplies, clock, reset and trim, its logic in ctrl_cosim.spice
    beside the deck. inputs holds the sources of inp_src and inn_src, and levels the warm-up
    levels to start from, if any."""
    initial = ""
    if levels:
        initial = ".ic " + " ".join(f"v(xdut.xanalog.{node})={value:.6f}" for node, value in levels.items())
    return f"""{header(conditions)}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT / 'top' / 'tinshade.spice'}
.include ctrl_cosim.spice
{initial}
{bench_sources(inputs)}
vrst RST_N 0 pwl(0 0 22n 0 22.15n {{vdd}})
{trim_sources(code)}
xdut VDD 0 VREF VINP VINN CLK RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID tinshade"""


def deck(folder, conditions, code, stop, levels=None, delay=OUTPUT_DELAY, skew=0.0, probes=(), vin=VIN):
    """The converter behind the replaying logic, untrimmed inputs as in the dc bench.

    levels holds the warm-up levels of the short form. probes are more nodes to write out."""
    link_logic(folder, "replay.vvp", delay, skew)
    plates = "v(xdut.xanalog.TP) v(xdut.xanalog.TN) v(xdut.xanalog.BP) v(xdut.xanalog.BN)"
    probed = " ".join(f"v({node})" for node in probes)
    inputs = f"vinp inp_src 0 {0.6 + vin / 2}\nvinn inn_src 0 {0.6 - vin / 2}"
    return f"""* coupling bench run
{converter(conditions, code, levels, inputs)}
.save {plates} {probed}
.control
set num_threads=1
tran 0.5n {stop * 1e9:.3f}n
wrdata plates.txt {plates}
{f"wrdata probes.txt {probed}" if probes else ""}
.endc
.end
"""


class Bench:
    """Runs of one form (short or whole) at one set of conditions."""

    def __init__(self, folder, conditions, form="short"):
        self.folder, self.conditions, self.form = folder, conditions, form
        self.first = FIRST_CHOICE[form]
        self.last = self.first + CHOICES[form] - 1
        self.levels = {}
        self.details = {}

    def levels_at(self, code):
        if self.form == "whole":
            return None
        if code not in self.levels:
            self.levels[code] = warm_up(self.folder / f"warm{code}", self.conditions, code)
        return self.levels[code]

    def simulate(self, name, code, stop, plan, trace=None, **options):
        """One run in its own folder. Returns (time, fe difference, be difference)."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cosim_plan.txt").write_text(plan)
        if trace is not None:
            (folder / "cosim_trace.txt").write_text(trace.read_text())
        (folder / "run.sp").write_text(deck(folder, self.conditions, code, stop, self.levels_at(code), **options))
        run_ngspice(folder)
        time, (tp, tn, bp, bn) = measure.read_wrdata(folder / "plates.txt", 4)
        return time, tp - tn, bp - bn


def at(wave, when):
    time, value = wave
    if not time[0] <= when <= time[-1]:
        raise BenchError(f"{when * 1e9:.1f} ns lies outside the run")
    return measure.value_at(time, value, when)


def difference(first, second, when):
    return at(second, when) - at(first, when)


# MEASUREMENTS

def interstage(bench, code):
    """Interstage ratio at a trim code: a recorded run and two replays, each with D7 and the
    reference BE decision of one conversion inverted, one conversion with K1a attached and one with
    K1b. The ratio is the mean of the two, and details keeps each, so that a pair that loads the
    BE top plates differently shows. Where no conversion of one kind keeps the residue in range,
    the other kind alone is used."""
    recorded = bench.simulate(f"ratio{code}a", code, edge(CYCLES * (bench.last + 1)) + 2e-9, "record\n")
    trace = read_trace(bench.folder / f"ratio{code}a" / "cosim_trace.txt")
    ratios, steps, gains, chosen = [], [], [], []
    for parity in (0, 1):
        candidates = [n for n in range(bench.first, bench.last + 1) if n % 2 == parity]
        try:
            chosen.append(choose_ratio_conversion(trace, candidates[0], candidates[-1], candidates))
        except BenchError:
            continue
    if not chosen:
        raise BenchError(f"no conversion from {bench.first} to {bench.last} keeps the residue in range with D7 inverted")
    for conversion in chosen:
        parity = conversion % 2
        plan = f"replay\nf {fe_edge(conversion, 7)}\nb {be_edge(conversion, BE_REFERENCE)}\n"
        replayed = bench.simulate(f"ratio{code}{'be'[parity]}", code, edge(CYCLES * (conversion + 1)) + 2e-9,
                                  plan, bench.folder / f"ratio{code}a" / "cosim_trace.txt")
        first, second = (recorded[0], recorded[2]), (replayed[0], replayed[2])
        integrated = difference(first, second, edge(CYCLES * conversion + 13) + 4.5e-9)
        # The held difference droops by about 0.3 mV over the BE search, so the BE step is taken
        # from just before the reference decision lands.
        before = difference(first, second, edge(CYCLES * conversion + 13 + BE_REFERENCE) + 1e-9)
        stored = difference(first, second, edge(CYCLES * (conversion + 1)) + 0.5e-9)
        fe, be = decisions(trace, conversion)
        # Inverting D7 moves the residue by 2 units and the BE top plates by -4 times that.
        # Inverting B1 moves the BE top plates by 16 BE LSB. The signs follow A's own decisions.
        fe_step = integrated / (-fe[6])
        be_step = (stored - before) / (-be[BE_REFERENCE - 1]) / BE_UNITS[BE_REFERENCE - 1]
        ratios.append(measure.interstage_ratio(fe_step, be_step))
        steps.append(be_step)
        gains.append(integrated / difference((recorded[0], recorded[1]), (replayed[0], replayed[1]),
                                             edge(CYCLES * conversion + 12)))
    bench.details[code] = {
        "be_lsb_mv": 1000 * sum(steps) / len(steps), "a_int": sum(gains) / len(gains),
        "ratio_k1a": ratios[0] if chosen[0] % 2 == 0 else float("nan"),
        "ratio_k1b": ratios[-1] if chosen[-1] % 2 == 1 else float("nan"),
    }
    return sum(ratios) / len(ratios), conversion


def residue_time(conversion):
    return edge(CYCLES * conversion + 11) - 1e-9


def injection_time(conversion):
    """After the outer plates are shorted at k3 and before the first DAC step lands at k4 + 1.5 ns."""
    return edge(CYCLES * conversion + 4) + 1.0e-9


def gain_record_stop(last):
    """The recorded run must reach the injection of n + 2 for the last conversion n it may choose."""
    return injection_time(last + 2) + 1e-9


def gains(bench, code):
    """G2 and G1 from a recorded run and its replay with D7 of n inverted and cancelled in n+1."""
    recorded = bench.simulate("gain_a", code, gain_record_stop(bench.last), "record\n")
    trace = read_trace(bench.folder / "gain_a" / "cosim_trace.txt")
    conversion, cancel = choose_gain_conversion(trace, bench.first, bench.last)
    plan = f"replay\nf {fe_edge(conversion, 7)}\nf {cancel}\n"
    replayed = bench.simulate("gain_b", code, edge(CYCLES * (conversion + 2) + 4) + 1.3e-9,
                              plan, bench.folder / "gain_a" / "cosim_trace.txt")
    first, second = (recorded[0], recorded[1]), (replayed[0], replayed[1])

    def residue_step(n):
        return difference(first, second, residue_time(n))

    def injection_step(n):
        return difference(first, second, injection_time(n))

    steps = residue_step(conversion), injection_step(conversion + 1), residue_step(conversion + 1), injection_step(conversion + 2)
    return measure.coupling_gains(*steps), conversion, steps


def corner_conditions():
    """Supply and temperature of the run: the corner's, or a supply that a row sets with ``at``
    (a crossing of the corner's process and temperature with another supply)."""
    supply = os.environ.get("SIGNOFF_SUPPLY", os.environ["SIGNOFF_VDD"])
    return {"vdd": float(supply), "temp": float(os.environ["SIGNOFF_TEMP"])}


def main(task, form):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    if task == "ratio":
        code = round(float(os.environ.get("SIGNOFF_TRIM", "16")))
        corner = Bench(folder / "corner", corner_conditions(), form)
        ratio, _ = interstage(corner, code)
        print(f"ratio = {ratio:.5f}")
        print(f"be_lsb_mv = {corner.details[code]['be_lsb_mv']:.4f}")
        print(f"a_int = {corner.details[code]['a_int']:.4f}")
        print(f"ratio_k1a = {corner.details[code]['ratio_k1a']:.5f}")
        print(f"ratio_k1b = {corner.details[code]['ratio_k1b']:.5f}")
        return
    if "SIGNOFF_TRIM" in os.environ:
        code = round(float(os.environ["SIGNOFF_TRIM"]))
    else:
        # The product's one trim search at the process, which the sndr row's samples also run, so
        # that every row sees the same code and the search is simulated once (tinshade.memo).
        from . import pairs
        code, ratios = pairs.trim_code(folder / "trim")
        for tried, ratio in sorted(ratios.items()):
            print(f"trim_ratio_code{tried} = {ratio:.5f}")
    print(f"trim_code = {code}")
    corner = Bench(folder / "corner", corner_conditions(), form)
    if task == "interstage":
        before, _ = interstage(corner, 16)
        after, _ = interstage(corner, code) if code != 16 else (before, None)
        print(f"ratio_untrimmed = {before:.5f}")
        print(f"ratio_trimmed = {after:.5f}")
        return
    (gain2, gain1), conversion, steps = gains(corner, code)
    print("steps_mv: " + " ".join(f"{1000 * step:.4f}" for step in steps) + f" (conversion {conversion})")
    print(f"g2 = {gain2:.5f}")
    print(f"g1 = {gain1:.5f}")
    print(f"gain_err_pct = {measure.coupling_error_pct(gain2, gain1):.4f}")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    form = "whole" if "--whole" in arguments else "short"
    arguments = [argument for argument in arguments if argument != "--whole"]
    if len(arguments) != 1 or arguments[0] not in ("gains", "interstage", "ratio"):
        sys.exit("usage: python3 -m tinshade.coupling gains|interstage|ratio [--whole]")
    try:
        main(arguments[0], form)
    except (BenchError, measure.MeasureError, OSError, KeyError) as error:
        sys.exit(f"error: {error}")
