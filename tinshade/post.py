"""Post-processing of the whole-circuit benches: reads what a run wrote in $SIGNOFF_DIR, prints figures."""

import os
import pathlib
import re
import sys

from . import coupling, measure, startup as bias_startup

BE_LSB = 9.375e-3  # volts on the BE top plates
WINDOW = (1625e-9, 4825e-9)  # the last 16 of 24 conversions, conversion 0 starting at 25 ns
CONVERSION = 200e-9
STARTUP_TOLERANCE = 0.03  # final bias current against the held run's
NBIAS_BAND = 1.5e-3


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise measure.MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return value


def folder():
    return pathlib.Path(environment("dir"))


def print_dc(path, vdd, vin):
    """Prints the codes of a dc_codes.txt, their mean over the last 16 and its error."""
    time, (valid, *bits) = measure.read_wrdata(path, 12)
    codes = measure.codes_at_valid(time, valid, bits, vdd)
    error, mean = measure.dc_error_pct(codes, vin)
    print("codes: " + " ".join(map(str, codes)))
    print(f"mean_v = {mean:.6f}")
    print(f"conversions = {len(codes)}")
    print(f"err_pct = {error:.4f}")


def dc():
    """Figures of a run folder's dc_codes.txt (dc_common_mode and the planted offset)."""
    print_dc(folder() / "dc_codes.txt", float(environment("vdd")), float(environment("vin")))


MEASURED = re.compile(r"(?m)^\.meas tran (\w+)")


def measured(log, names):
    """Each named .meas result of an ngspice log, found exactly once."""
    text = pathlib.Path(log).read_text(errors="replace")
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if len(values) != 1:
            raise measure.MeasureError(f"{log}: {name} is printed {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise measure.MeasureError(f"{log}: {name} reads '{values[0]}', not a number") from None
    return found


def whole_dc():
    """The dc bench: the whole converter at the bench's input, in the deck that the agree row's
    transistor run uses too (tinshade.coupling.run_dc), with the levels of benches/dc_measures.inc."""
    vdd, vin = float(environment("vdd")), float(environment("vin"))
    run = folder() / "dc"
    coupling.run_dc(run, vin)
    names = MEASURED.findall(coupling.DC_MEASURES.read_text())
    for name, value in measured(run / "dc.log", names).items():
        print(f"{name} = {value:.6g}")
    print_dc(run / "dc_codes.txt", vdd, vin)


def settle():
    vdd = float(environment("vdd"))
    time, (plus, minus, applied, stored) = measure.read_wrdata(folder() / "settle_be.txt", 4)
    starts = [edge for edge in measure.rising_edges(time, -applied, -vdd / 2) if edge > WINDOW[0]]
    stores = measure.rising_edges(time, -stored, -vdd / 2)
    windows = [(start, min(store for store in stores if store > start)) for start in starts
               if any(store > start for store in stores)]
    print(f"windows = {len(windows)}")
    print(f"margin_ns = {measure.settle_margin_ns(time, plus - minus, windows, BE_LSB / 2):.3f}")


def power():
    time, (vdd, ivdd, vref, ivref) = measure.read_wrdata(folder() / "power_supplies.txt", 4)
    drawn = measure.average_power_uw(time, [(vdd, -ivdd), (vref, -ivref)], *WINDOW)
    reference = measure.average_power_uw(time, [(vref, -ivref)], *WINDOW)
    print(f"vref_uw = {reference:.3f}")
    print(f"analog_uw = {drawn:.3f}")


def startup():
    """Bias start-up after a supply ramp, against a run held at the operating point.

    The held run starts near the operating point by .ic, without help from the start-up
    circuit, so its final current is the one that the loop must reach. A ramp run that settles
    anywhere else (the zero-current state) reads nan. NBIAS is judged on conversion means,
    because the tail kicks it in one period of twenty."""
    ramp_time, (ramp_current, ramp_nbias) = measure.read_wrdata(folder() / "startup_ramp.txt", 2)
    held_time, (held_current, _) = measure.read_wrdata(folder() / "startup_held.txt", 2)
    result = bias_startup.startup((ramp_time, ramp_current), (held_time, held_current), tolerance=STARTUP_TOLERANCE)
    ends, means = bias_startup.period_means(ramp_time, ramp_nbias, CONVERSION)
    nbias = bias_startup.final_mean(ends, means, 2 * CONVERSION)
    nbias_time = bias_startup.settle_time(ends, means, 1e-6, nbias, NBIAS_BAND / nbias)
    print(f"final_ua = {result['final'] * 1e6:.4f}")
    print(f"reference_ua = {result['reference'] * 1e6:.4f}")
    print(f"nbias_v = {nbias:.4f}")
    print(f"nbias_time_ns = {nbias_time * 1e9:.0f}")
    print(f"time_ns = {result['time_ns']:.1f}")


BENCHES = {"whole_dc": whole_dc, "dc": dc, "settle": settle, "power": power, "startup": startup}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m tinshade.post {'|'.join(BENCHES)}")
    try:
        BENCHES[sys.argv[1]]()
    except (measure.MeasureError, coupling.BenchError, OSError) as error:
        sys.exit(f"error: {error}")
