import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from . import coupling, measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
UNIT = coupling.UNIT
LSB = coupling.LSB
FE_WEIGHTS = coupling.FE_WEIGHTS  # units
BE_HALVES = (16, 8, 4, 2, 1)  # half LSB_10
B1_LSB = 16  # BE LSB steps that inverting B1 moves
CYCLES = coupling.CYCLES
PERIOD = coupling.PERIOD
OUTPUT_DELAY = coupling.OUTPUT_DELAY
EDGE_TIME = 150e-12  # rise and fall of the logic's bridges
TRACE_LINES = 4096  # depth of the replaying logic's record
TRIM_CONDITIONS = {"vdd": 1.8, "temp": 27}

# Input of the trim plan. It lies on the 2-unit grid, so the residue of conversion 0 sits on a D7
# threshold and swings from +U to -U when D7 is inverted.
VIN = 12 * UNIT
# Input of the path plan, on the other half of the grid, so that conversion 0 sits at -2U.
VIN_PATH = 11 * UNIT


class PathError(RuntimeError):
    """A plan, frame or simulation that cannot give the figure asked for."""


# DECISIONS

def search(target, weights):
    """Decisions (+1, -1) of a binary search with these integer weights that ends exactly on target."""
    level, decisions = 0, []
    for weight in weights:
        if target == level:
            raise PathError(f"the search for {target} meets a threshold")
        decision = 1 if target > level else -1
        decisions.append(decision)
        level += decision * weight
    if level != target:
        raise PathError(f"the weights {weights} cannot reach {target}")
    return decisions


def estimate(decisions, weights):
    return sum(decision * weight for decision, weight in zip(decisions, weights))


def loop(vin, conversions, gain2=1.0, gain1=1.0):
    """Residues and errors at the input of the planned conversions in a loop with these coupling
    gains. conversions holds (fe decisions, be decisions) pairs."""
    residues, errors = [], []
    for fe, be in conversions:
        injection = 0.0
        if errors:
            injection += 2 * gain2 * errors[-1]
        if len(errors) > 1:
            injection -= gain1 * errors[-2]
        residue = vin + injection - estimate(fe, FE_WEIGHTS) * UNIT
        residues.append(residue)
        errors.append(residue - estimate(be, BE_HALVES) * LSB / 2)
    return residues, errors


def nearest_odd(value):
    return int(2 * np.floor(value / 2) + 1)


def be_target(error_wanted, residue):
    """BE estimate in half LSB that leaves an error nearest the one wanted."""
    halves = nearest_odd((residue - error_wanted) / (LSB / 2))
    return max(-31, min(31, halves))


def flip(decisions, step):
    flipped = list(decisions)
    flipped[step - 1] = -flipped[step - 1]
    return flipped


def plain(vin, conversions, fe_target=None):
    """The next conversion of a plain search, which leaves a small error, or one that lands on the
    FE estimate given."""
    _, errors = loop(vin, conversions + [([1] * 7, [1] * 5)])
    total = vin + (2 * errors[-2] if len(errors) > 1 else 0) - (errors[-3] if len(errors) > 2 else 0)
    fe = search(fe_target if fe_target is not None else nearest_odd(total / UNIT), FE_WEIGHTS)
    be = search(be_target(0.0, total - estimate(fe, FE_WEIGHTS) * UNIT), BE_HALVES)
    return fe, be


def path_plan():
    """Decisions of run A and of run B for the path measurement, five conversions.

    Conversions 0 and 1 put the integrator's input near -2U and +2U in both runs. Conversion 2 is
    the first in which every pair has been stored once, so it carries the inverted D7 of run B, the
    cancelling 2-unit group follows in conversion 3 and the inverted B1 in conversion 4. Run A
    converts plainly from conversion 2 on, with its residue at +U or -U in conversion 2, as the
    coupling bench finds it in a converter run."""
    vin = VIN_PATH
    first = (search(13, FE_WEIGHTS), search(-31, BE_HALVES))
    second_fe = search(9, FE_WEIGHTS)
    # the smallest error of conversion 1 that serves, so that the coupling gains move conversion 2 least
    second_residue = loop(vin, [first, (second_fe, [1] * 5)])[0][1]
    for halves in sorted(range(-31, 32, 2), key=lambda halves: abs(second_residue - halves * LSB / 2)):
        second = (second_fe, search(halves, BE_HALVES))
        _, errors = loop(vin, [first, second])
        third_input = vin + 2 * errors[1] - errors[0]
        # the residue of conversion 2 must swing evenly about zero when D7 is inverted
        if abs(third_input / (2 * UNIT) - round(third_input / (2 * UNIT))) * 2 * UNIT > 0.25 * UNIT:
            continue
        for side in (-1, 1):
            third = plain(vin, [first, second], round(third_input / UNIT) + side)
            fourth = plain(vin, [first, second, third])
            cancel = next((step for step in (6, 5) if fourth[0][step - 1] == -third[0][6]), None)
            if cancel is None:
                continue
            # run B's residue in conversion 4 lies 2U below run A's for D7 = +1, so A's is set near +U
            _, errors = loop(vin, [first, second, third, fourth])
            fifth_input = vin + 2 * errors[3] - errors[2]
            fifth = plain(vin, [first, second, third, fourth], nearest_odd((fifth_input - third[0][6] * UNIT) / UNIT))
            recorded = [first, second, third, fourth, fifth]
            replayed = recorded[:2] + [(flip(third[0], 7), third[1]), (flip(fourth[0], cancel), fourth[1]),
                                       (fifth[0], flip(fifth[1], 1))]
            worst = max(abs(level) for gain in (0.8, 1.0) for plan in (recorded, replayed)
                        for level in loop(vin, plan, gain, gain)[0][2:])
            if worst < 2.5 * UNIT:
                return {"recorded": recorded, "replayed": replayed, "cancel": cancel, "first": 2, "vin": vin}
    raise PathError("no path plan keeps every residue in range")


def ratio_plan():
    """Run A and run B for the interstage ratio: one conversion, D7 and B1 inverted in B."""
    first = search(11, FE_WEIGHTS)
    first_be = search(be_target(UNIT / 2, VIN - 11 * UNIT), BE_HALVES)
    return {"recorded": [(first, first_be)], "replayed": [(flip(first, 7), flip(first_be, 1))], "vin": VIN}


def trace(conversions):
    """Lines of the replaying logic's record: the comparator outputs (1 is d = -1) at every rising
    edge after reset."""
    bits = [["0", "0"] for _ in range(TRACE_LINES)]
    for conversion, (fe, be) in enumerate(conversions):
        for step, decision in enumerate(fe, 1):
            bits[coupling.fe_edge(conversion, step)][0] = "1" if decision < 0 else "0"
        for step, decision in enumerate(be, 1):
            bits[coupling.be_edge(conversion, step)][1] = "1" if decision < 0 else "0"
    return "".join(first + second + "\n" for first, second in bits)


# FRAME

def output_names():
    """The logic's outputs in the order of its d_cosim wrapper, most significant first."""
    text = (ROOT / "rtl" / "ctrl_cosim.sv").read_text()
    found = re.search(r"assign outputs = \{(.*?)\};", text, re.S)
    if not found:
        raise PathError("rtl/ctrl_cosim.sv has no output list")
    return [re.sub(r"\[(\d+)\]", r"\1", name.strip()) for name in found.group(1).split(",")]


def analog_ports():
    text = (ROOT / "top" / "tinshade.spice").read_text()
    found = re.search(r"(?ms)^\.subckt tinshade_analog (.*?)\n(?!\+)", text)
    if not found:
        raise PathError("top/tinshade.spice has no tinshade_analog")
    return found.group(1).replace("\n+", " ").split()


def analog_netlist():
    text = (ROOT / "top" / "tinshade.spice").read_text()
    found = re.search(r"(?ms)^\.subckt tinshade_analog .*?^\.ends tinshade_analog$", text)
    if not found:
        raise PathError("top/tinshade.spice has no tinshade_analog")
    return found.group(0)


def frame(folder, conversions, edges):
    """Logic output levels (names, reset row, one row a rising edge) for the planned decisions,
    from the logic itself run in Icarus."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cosim_plan.txt").write_text("replay\n")
    (folder / "cosim_trace.txt").write_text(trace(conversions))
    sources = [ROOT / "benches" / "pairs_frame.sv", ROOT / "benches" / "replay_cosim.sv",
               ROOT / "benches" / "replay.sv", ROOT / "rtl" / "ctrl_cosim.sv", ROOT / "rtl" / "ctrl.sv"]
    steps = [["iverilog", "-g2012", "-s", "pairs_frame", "-o", "frame.vvp"] + [str(path) for path in sources],
             ["vvp", "-n", "frame.vvp", f"+edges={edges}"]]
    for command in steps:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if done.returncode != 0 or "fatal" in done.stdout.lower():
            raise PathError(f"{command[0]} failed in {folder}: {(done.stdout + done.stderr).strip()[:200]}")
    names = output_names()
    rows = (folder / "frame.txt").read_text().split()
    if len(rows) != edges + 1 or any(not re.fullmatch(r"[01]+", row) or len(row) != len(names) for row in rows):
        raise PathError(f"{folder}/frame.txt does not hold {edges + 1} rows of {len(names)} bits")
    return names, rows


def control_sources(names, runs, vdd):
    """One PWL source a control line for each run, each change 1.5 ns after its rising edge with
    150 ps edges. Every run's source has its corners at the same times, so that a later run can
    be set up by altering the values alone."""
    ports = analog_ports()
    controls = ports[ports.index("BCMP") + 1:]
    values = {}
    for name in controls:
        if name.lower() not in names:
            raise PathError(f"the logic has no output for {name}")
        column = names.index(name.lower())
        levels = [[int(row[column]) for row in rows] for rows in runs]
        changes = [index for index in range(1, len(runs[0]))
                   if any(level[index] != level[index - 1] for level in levels)]
        values[name] = []
        for level in levels:
            points = [0.0, vdd * level[0]]
            for index in changes:
                start = coupling.edge(index - 1) + OUTPUT_DELAY
                points += [start, vdd * level[index - 1], start + EDGE_TIME, vdd * level[index]]
            values[name].append(points)
    return controls, values


def pwl(points):
    return " ".join(f"{value:.6g}" for value in points)


# RUNS

def header(conditions, mismatch):
    """signoff's header at the conditions, with the sample's mismatch or without any. Without
    mismatch it no longer names the sample, its seed or the bench's input, which these decks set
    themselves, so that the decks of every sample and input at a process are alike (tinshade.memo)."""
    text = coupling.header(conditions)
    if not mismatch:
        text = re.sub(r"(?m)^\.param MC_MM_SWITCH=\S+\s*$", ".param MC_MM_SWITCH=0", text)
        text = re.sub(r"\A\*[^\n]*", "* without mismatch", text)
        text = re.sub(r"(?m)^\.option seed=\S+\s*$", ".option seed=1", text)
        text = re.sub(r"(?m)^\.param vin=\S+\s*\n", "", text)
    return text


def has_mismatch():
    text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    switches = re.findall(r"(?m)^\.param MC_MM_SWITCH=(\S+)\s*$", text)
    if len(switches) != 1:
        raise PathError("the header sets MC_MM_SWITCH other than once")
    return float(switches[0]) != 0


def converter(folder, conditions, code, vin, sources, controls, initial, control, mismatch):
    """The analog part of the converter with its supplies, clock, trim and input, its controls from
    the sources given. Every deck of one sample lists the same devices in the same order, so they
    share the mismatch draw."""
    (folder / "analog.spice").write_text(analog_netlist() + "\n")
    inputs = f"vinp inp_src 0 {0.6 + vin / 2}\nvinn inn_src 0 {0.6 - vin / 2}"
    return f"""* path bench run
{header(conditions, mismatch)}
.include {os.environ['SIGNOFF_NETLIST']}
.include analog.spice
{initial}
{coupling.bench_sources(inputs)}
{coupling.trim_sources(code)}
{sources}
xanalog VDD 0 VREF VINP VINN CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FCMP BCMP {' '.join(controls)} tinshade_analog
.control
set num_threads=1
{control}
.endc
.end
"""


FIRST_CELLS = ("xbias", "xinteg", "xvcm")  # the cells of coupling.warm_up, in its order


def first_cells():
    """The first instances of tinshade_analog, as many as the warm-up holds."""
    names = re.findall(r"(?m)^(x\w+)\s", analog_netlist())
    return tuple(names[:len(FIRST_CELLS)])


def warm_up(folder, conditions, code, mismatch):
    """Bias and VCM levels after 2 us of the bias, integrator and VCM divider alone, with the
    sample's mismatch or without any. The converter runs start from them.

    A sample's devices draw their mismatch in the order in which the deck lists them, and
    tinshade_analog lists these three cells first, in the warm-up's order, so the warm-up gives
    them the values that they have in the converter runs. Warmed with another draw, the bias was
    still settling in conversion 2 (the integrator gain read 4% to 6% apart)."""
    folder = pathlib.Path(folder)
    if mismatch:
        if first_cells() != FIRST_CELLS:
            raise PathError(f"tinshade_analog begins with {', '.join(first_cells())}, not {', '.join(FIRST_CELLS)}, "
                            "so a warm-up of those cells would draw other mismatch")
        return coupling.warm_up(folder, conditions, code)
    folder.mkdir(parents=True, exist_ok=True)
    nominal = folder / "header.spice"
    nominal.write_text(header({}, False))
    saved = os.environ["SIGNOFF_HEADER"]
    os.environ["SIGNOFF_HEADER"] = str(nominal)
    try:
        return coupling.warm_up(folder, conditions, code, shared=True)
    finally:
        os.environ["SIGNOFF_HEADER"] = saved


def deck(folder, conditions, code, plans, stop, levels, vin, mismatch):
    """The converter run to stop once for each plan in one ngspice session, the later plans set up
    by altering the sources whose values differ."""
    edges = int(np.ceil((stop - coupling.edge(0)) / PERIOD)) + 1
    runs = []
    for index, conversions in enumerate(plans):
        names, rows = frame(folder / f"frame{index}", conversions, edges)
        runs.append(rows)
    controls, values = control_sources(names, runs, conditions["vdd"])
    initial = ".ic " + " ".join(f"v(xanalog.{node})={value:.6f}" for node, value in levels.items())
    plates = "v(xanalog.TP) v(xanalog.TN) v(xanalog.BP) v(xanalog.BN)"
    sources = "\n".join(f"v_{name.lower()} {name} 0 pwl({pwl(values[name][0])})" for name in controls)
    analyses = [f"save {plates}"]
    for index in range(len(plans)):
        if index:
            analyses.append("destroy all")
            analyses += [f"alter @v_{name.lower()}[pwl] = [ {pwl(values[name][index])} ]"
                         for name in controls if values[name][index] != values[name][index - 1]]
        analyses += [f"tran 0.5n {stop * 1e9:.3f}n", f"wrdata plates{index}.txt {plates}"]
    return converter(folder, conditions, code, vin, sources, controls, initial, "\n".join(analyses), mismatch)


def pair_of_runs(folder, conditions, code, plan, stop, mismatch):
    """Runs A and B of a plan in one session, the bias and VCM warm-started, with the sample's
    mismatch or without any. Returns each as (time, TP - TN, BP - BN)."""
    folder = pathlib.Path(folder)
    mismatch = mismatch and has_mismatch()
    try:
        levels = warm_up(folder / "warm", conditions, code, mismatch)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(deck(folder, conditions, code, [plan["recorded"], plan["replayed"]], stop, levels,
                                                plan["vin"], mismatch))
        coupling.run_ngspice(folder, shared=not mismatch)
    except coupling.BenchError as error:
        raise PathError(str(error)) from None
    runs = []
    for index in range(2):
        time_points, (tp, tn, bp, bn) = measure.read_wrdata(folder / f"plates{index}.txt", 4)
        runs.append((time_points, tp - tn, bp - bn))
    return runs


def at(run, wave, when):
    time_points = run[0]
    if not time_points[0] <= when <= time_points[-1]:
        raise PathError(f"{when * 1e9:.1f} ns lies outside the run")
    return measure.value_at(time_points, run[wave], when)


def step(first, second, wave, when):
    return at(second, wave, when) - at(first, wave, when)


FE, BE = 1, 2  # columns of a run


def integrated_time(conversion):
    """Just before the first BE strobe."""
    return coupling.edge(CYCLES * conversion + 13) + 4.5e-9


def window_time(conversion):
    return coupling.edge(CYCLES * conversion + 12)


def be_before_time(conversion):
    """After the BE search has settled to B1, before B1 lands."""
    return coupling.edge(CYCLES * conversion + 14) + 1e-9


def stored_time(conversion):
    return coupling.edge(CYCLES * (conversion + 1)) + 0.5e-9


# MEASUREMENTS

def ratio_from_steps(fe_step, d7, be_step, b1):
    """Interstage ratio from the BE top-plate steps of an inverted D7 and an inverted B1, each
    signed by run A's own decision."""
    return measure.interstage_ratio(fe_step / (-d7), be_step / (-b1) / B1_LSB)


def ratio(folder, conditions, code):
    """Interstage ratio at a trim code from one conversion of runs A and B, without mismatch, since
    the code belongs to the process and not to the sample."""
    plan = ratio_plan()
    first, second = pair_of_runs(folder, conditions, code, plan, stored_time(0), False)
    fe, be = plan["recorded"][0]
    integrated = step(first, second, BE, integrated_time(0))
    be_step = step(first, second, BE, stored_time(0)) - step(first, second, BE, be_before_time(0))
    return ratio_from_steps(integrated, fe[6], be_step, be[0])


def trim_code(folder):
    """Trim code at the corner's process, 1.8 V and 27 C, searched as the coupling bench does:
    code 16, the code that 1/(48 + code) predicts, and one step along the measured slope."""
    folder = pathlib.Path(folder)
    ratios = {16: ratio(folder / "trim16", TRIM_CONDITIONS, 16)}
    guess = min(31, max(0, round(64 / ratios[16] - 48)))
    if guess not in ratios:
        ratios[guess] = ratio(folder / f"trim{guess}", TRIM_CONDITIONS, guess)
    if guess != 16:
        slope = (ratios[guess] - ratios[16]) / (guess - 16)
        refined = min(31, max(0, round(guess + (1 - ratios[guess]) / slope))) if slope else guess
        if refined not in ratios:
            ratios[refined] = ratio(folder / f"trim{refined}", TRIM_CONDITIONS, refined)
    return measure.trim_choice(ratios), ratios


def fit_curvature(inputs, outputs, alpha):
    """Cubic fit of the BE top-plate difference against the FE top-plate difference, returned as
    (k2, k3) of the input-referred form y = A (r + k2 r^2 + k3 r^3) and the fit's worst residual."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if len(inputs) < 5 or np.ptp(inputs) == 0:
        raise PathError("too few integrator levels for a cubic fit")
    coefficients = np.polyfit(inputs, outputs, 3)
    cubic, square, linear, _ = coefficients
    if linear == 0:
        raise PathError("the integrator shows no gain")
    worst = float(np.max(np.abs(np.polyval(coefficients, inputs) - outputs)))
    # x = -alpha r on the FE top plates
    return -alpha * square / linear, alpha ** 2 * cubic / linear, worst


def path(folder, conditions, code):
    """Coupling gains, interstage ratio, integrator gain and curvature and BE LSB at a trim code."""
    folder = pathlib.Path(folder)
    plan = path_plan()
    extra = round(float(os.environ.get("SIGNOFF_PREFIX", "0")))
    if extra:
        prefix = []
        for _ in range(extra):
            prefix.append(plain(plan["vin"], prefix))
        plan = dict(plan, recorded=prefix + plan["recorded"], replayed=prefix + plan["replayed"], first=plan["first"] + extra)
    n = plan["first"]
    first, second = pair_of_runs(folder / "path", conditions, code, plan, stored_time(n + 2), True)
    fe0, _ = plan["recorded"][n]
    _, be2 = plan["recorded"][n + 2]

    residue0 = step(first, second, FE, coupling.residue_time(n))
    injection1 = step(first, second, FE, coupling.injection_time(n + 1))
    residue1 = step(first, second, FE, coupling.residue_time(n + 1))
    injection2 = step(first, second, FE, coupling.injection_time(n + 2))
    gain2, gain1 = measure.coupling_gains(residue0, injection1, residue1, injection2)

    integrated = step(first, second, BE, integrated_time(n))
    be_step = step(first, second, BE, stored_time(n + 2)) - step(first, second, BE, be_before_time(n + 2))
    interstage = ratio_from_steps(integrated, fe0[6], be_step, be2[0])
    a_int = integrated / step(first, second, FE, window_time(n))

    # alpha from the 2-unit residue step of D7
    alpha = -residue0 / (2 * UNIT * fe0[6])
    # run B repeats run A before conversion n
    reads = [(first, conversion) for conversion in range(n + 3)] + [(second, conversion) for conversion in range(n, n + 3)]
    levels = [(at(run, FE, window_time(conversion)), at(run, BE, integrated_time(conversion))) for run, conversion in reads]
    k2, k3, worst = fit_curvature([x for x, _ in levels], [y for _, y in levels], alpha)
    return {
        "g2": gain2, "g1": gain1, "ratio": interstage, "a_int": a_int,
        "curvature_k2_per_v": k2, "curvature_k3_per_v2": k3,
        "gain_change_45mv_pct": 100 * (k3 * 0.045 ** 2),
        "curvature_fit_worst_v": worst,
        "residues_mv": [round(-1000 * x / alpha, 2) for x, _ in levels],
        "be_lsb_v": be_step / (-be2[0]) / B1_LSB,
        "alpha": alpha,
        "steps_v": (residue0, injection1, residue1, injection2),
    }


# NOISE

BOLTZMANN = 1.380649e-23
NOISE_PROBE = 1e6  # Hz, frequency of the capacitance reading
FE_SAMPLING = ["PE0", "PE1", "PE2", "PE3", "PE4", "PE5", "PE6", "PG4", "PG2", "PG1", "PD"]


def core_ports():
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found = re.search(r"(?ms)^\.subckt fe_core (.*?)\n(?!\+)", text)
    if not found:
        raise PathError("the netlist has no fe_core")
    return found.group(1).replace("\n+", " ").split()


def core_instance(name, nodes):
    """An fe_core instance whose ports go to the nodes named, or to a node of the instance's own
    that sits at 1.2 V."""
    ports = core_ports()
    return f"{name} " + " ".join(nodes.get(port, f"{name}_{port.lower()}") for port in ports) + " fe_core"


def noise_deck(conditions):
    vdd = conditions["vdd"]
    be_cm = vdd - 0.45
    ports = [port for port in core_ports() if port != "VSS"]
    # copy 1: the p-side top plate at the sampling instant, K2 and K1a joined with floating outer plates
    top = {"TP": "top_ac", "VSS": "0", "K2PI": "top_ac", "K1API": "top_ac"}
    top.update({port: "sampled" for port in FE_SAMPLING})
    top["PR2"] = "held"
    floating = ["K2PO", "K1APO"]
    grounded = [port for port in ports if port not in top and port not in floating]
    # copy 2: the pairs, inner plates driven and outer plates read
    pairs = {"K2PI": "inner_ac", "K1API": "inner_ac", "K2PO": "k2_outer", "K1APO": "k1_outer", "VSS": "0"}
    lines = [core_instance("xtop", top), core_instance("xpairs", pairs)]
    lines += [f"v_{port.lower()}_top xtop_{port.lower()} 0 1.2" for port in grounded]
    lines += [f"r_{port.lower()}_top xtop_{port.lower()} 0 1e12" for port in floating]
    lines += [f"v_{port.lower()}_pairs xpairs_{port.lower()} 0 1.2" for port in ports if port not in pairs]
    cores = "\n".join(lines)
    return f"""* path bench noise and capacitances
{coupling.header(conditions)}
.include {os.environ['SIGNOFF_NETLIST']}
vdd VDD 0 {vdd}
ven EN 0 {vdd}

* WORKING COPIES
* One strobe at 1 ns with 0.5 mV on the inputs gives the time of the first integration phase.
vclk clk_src 0 pulse({vdd} 0 1n 150p 150p 4.85n 10n)
rclk clk_src CLK 50
vfe_p fe_p 0 1.20025
vfe_n fe_n 0 1.19975
xfe VDD 0 fe_p fe_n CLK EN fe_out fe_comp
cfe_out fe_out 0 5f
vbe_p be_p 0 {be_cm + 0.00025}
vbe_n be_n 0 {be_cm - 0.00025}
xbe VDD 0 be_p be_n CLK EN be_out be_comp
cbe_out be_out 0 5f

* NOISE COPIES
* Held in evaluation with the pair drains at 0.75 VDD and the latch nodes at VDD, the state of the
* first integration phase. The output is the difference of the drain currents.
vnoise_clk clk_low 0 0
vfe_noise_cm fe_noise_mid 0 1.2
vfe_noise_in fe_noise_p fe_noise_mid dc 0 ac 1
rfe_noise_in fe_noise_mid fe_noise_n 1
xfe_noise VDD 0 fe_noise_p fe_noise_n clk_low EN fe_noise_out fe_comp
vbe_noise_cm be_noise_mid 0 {be_cm}
vbe_noise_in be_noise_p be_noise_mid dc 0 ac 1
rbe_noise_in be_noise_mid be_noise_n 1
xbe_noise VDD 0 be_noise_p be_noise_n clk_low EN be_noise_out be_comp
vhold hold 0 {0.75 * vdd}
vfe_hold_p hold xfe_noise.drain_p 0
vfe_hold_n hold xfe_noise.drain_n 0
vfe_hold_lp VDD xfe_noise.latch_p 0
vfe_hold_ln VDD xfe_noise.latch_n 0
vbe_hold_p hold xbe_noise.drain_p 0
vbe_hold_n hold xbe_noise.drain_n 0
vbe_hold_lp VDD xbe_noise.latch_p 0
vbe_hold_ln VDD xbe_noise.latch_n 0
hfe_sense_p fe_sense_p 0 vfe_hold_p 1k
hfe_sense_n fe_sense_n 0 vfe_hold_n 1k
hbe_sense_p be_sense_p 0 vbe_hold_p 1k
hbe_sense_n be_sense_n 0 vbe_hold_n 1k

* FRONT-END CORE
vtop top_ac 0 dc 1.2 ac 1
vsampled sampled 0 0.6
vheld held 0 0.6
vinner inner_ac 0 dc 1.2 ac 1
vk2_outer k2_outer 0 1.2
vk1_outer k1_outer 0 1.2
{cores}

.control
set num_threads=1
save xfe.strobe xfe.drain_p xfe.drain_n xbe.strobe xbe.drain_p xbe.drain_n
tran 2p 4n 0 20p
wrdata strobe.txt v(xfe.strobe) v(xfe.drain_p) v(xfe.drain_n) v(xbe.strobe) v(xbe.drain_p) v(xbe.drain_n)
destroy all
delete all
noise v(fe_sense_p, fe_sense_n) vfe_noise_in dec 50 1k 100G
setplot previous
wrdata fe_noise.txt inoise_spectrum
destroy all
noise v(be_sense_p, be_sense_n) vbe_noise_in dec 50 1k 100G
setplot previous
wrdata be_noise.txt inoise_spectrum
destroy all
ac lin 1 {NOISE_PROBE:g} {NOISE_PROBE:g}
let c_top = abs(imag(i(vtop)))/(2*pi*{NOISE_PROBE:g})
let c_sampled = abs(imag(i(vsampled)))/(2*pi*{NOISE_PROBE:g})
let c_k2 = abs(imag(i(vk2_outer)))/(2*pi*{NOISE_PROBE:g})
let c_k1 = abs(imag(i(vk1_outer)))/(2*pi*{NOISE_PROBE:g})
print c_top c_sampled c_k2 c_k1
.endc
.end
"""


def integration_time(time_points, strobe, drain_p, drain_n, vdd):
    """From the strobe rising through VDD/2 to the mean of the pair drains falling through it."""
    rises = measure.rising_edges(time_points, strobe, vdd / 2)
    falls = measure.rising_edges(time_points, -(drain_p + drain_n) / 2, -vdd / 2)
    if not rises:
        raise PathError("the comparator was never strobed")
    later = [fall for fall in falls if fall > rises[0]]
    if not later:
        raise PathError("the comparator's drains never fell")
    return later[0] - rises[0]


def windowed_noise(frequency, density, window):
    """rms of an input-referred density (V/sqrt(Hz)) through an integration of length window,
    weighted by sinc(pi f T)^2."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or window <= 0:
        raise PathError("no noise spectrum to integrate")
    weighted = density ** 2 * np.sinc(frequency * window) ** 2
    return float(np.sqrt(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(frequency))))


def sampled_noise(capacitance_top, capacitance_sampled, kelvin):
    """Differential rms at the input of kT/C on the two top plates, referred through the
    sampling capacitance."""
    if capacitance_sampled <= 0 or capacitance_top < capacitance_sampled:
        raise PathError("the top-plate capacitances are not a measurement")
    return float(np.sqrt(2 * BOLTZMANN * kelvin * capacitance_top) / capacitance_sampled)


def pair_noise(capacitance, kelvin):
    """Differential kT/C on a pair, as an error at the input: the BE holds 4 times the error."""
    if capacitance <= 0:
        raise PathError("the pair capacitance is not a measurement")
    return float(np.sqrt(2 * BOLTZMANN * kelvin / capacitance) / 4)


def printed(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)", log)
    if len(found) != 1:
        raise PathError(f"the noise run printed {name} {len(found)} times")
    return float(found[0])


def noise(folder, conditions):
    """Comparator noise at each comparator's input and kT/C of the array and the pairs at the input."""
    folder = pathlib.Path(folder) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(noise_deck(conditions))
    try:
        coupling.run_ngspice(folder)
    except coupling.BenchError as error:
        raise PathError(str(error)) from None
    log = (folder / "run.log").read_text(errors="replace")
    time_points, waves = measure.read_wrdata(folder / "strobe.txt", 6)
    figures = {}
    for index, name in enumerate(("fe", "be")):
        window = integration_time(time_points, *waves[3 * index:3 * index + 3], conditions["vdd"])
        frequency, (density,) = measure.read_wrdata(folder / f"{name}_noise.txt", 1)
        figures[f"{name}_comp_noise_v"] = windowed_noise(frequency, density, window)
        figures[f"{name}_integration_s"] = window
    kelvin = conditions["temp"] + 273.15
    capacitances = {name: printed(log, name) for name in ("c_top", "c_sampled", "c_k2", "c_k1")}
    figures["array_sampling_noise_v"] = sampled_noise(capacitances["c_top"], capacitances["c_sampled"], kelvin)
    figures["k2_sampling_noise_v"] = pair_noise(capacitances["c_k2"], kelvin)
    figures["k1_sampling_noise_v"] = pair_noise(capacitances["c_k1"], kelvin)
    figures.update({f"{name}_f": value for name, value in capacitances.items()})
    figures["method"] = ("comparators: .noise of a copy held in its first integration phase, weighted by "
                         "sinc(pi f T)^2 with T from a strobe in transient, 1 kHz to 100 GHz, latch left out; "
                         "array: kT/C of the top plates at the sampling instant over the sampling capacitance; "
                         "pairs: kT/C of each pair over 4; capacitances from an AC run of fe_core")
    return figures


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    conditions = coupling.corner_conditions()
    started = measure.cpu_seconds()
    if "SIGNOFF_TRIM" in os.environ:
        code = round(float(os.environ["SIGNOFF_TRIM"]))
    else:
        code, ratios = trim_code(folder / "trim")
        for tried, value in sorted(ratios.items()):
            print(f"trim_ratio_code{tried} = {value:.5f}")
        print(f"cpu_trim_s = {measure.cpu_seconds() - started:.1f}")
    print(f"trim_code = {code}")
    if "SIGNOFF_ONLY" in os.environ:
        return

    started = measure.cpu_seconds()
    figures = path(folder, conditions, code)
    print(f"cpu_path_s = {measure.cpu_seconds() - started:.1f}")
    for name in ("g2", "g1", "ratio", "a_int", "be_lsb_v", "alpha", "curvature_k2_per_v", "curvature_k3_per_v2",
                 "gain_change_45mv_pct", "curvature_fit_worst_v"):
        print(f"{name} = {figures[name]:.6g}")
    print("residues_mv: " + " ".join(f"{value:.2f}" for value in figures["residues_mv"]))
    print("steps_mv: " + " ".join(f"{1000 * value:.4f}" for value in figures["steps_v"]))

    started = measure.cpu_seconds()
    for name, value in noise(folder, conditions).items():
        if name != "method":
            print(f"{name} = {value:.6g}")
    print(f"cpu_noise_s = {measure.cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (PathError, coupling.BenchError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"error: {error}")
