"""Pair joins and the integration window on the short converter, at a chosen output delay and skew."""

import os
import pathlib
import sys

import numpy as np

from . import coupling, measure

CONVERSIONS = 3
PAIRS = ("k2", "k1a", "k1b")
GATES = [f"xdut.xanalog.xswitch.kfeb_{pair}" for pair in PAIRS] + \
        [f"xdut.xanalog.xbecdac.kbeb_{pair}" for pair in PAIRS] + ["xdut.xanalog.xinteg.pre"]
PLATES = [f"xdut.xanalog.{pair.upper()}{side}{plate}" for pair in PAIRS for side in "PN" for plate in "IO"]
ALPHA = 64 / 120  # FE top-plate difference over the input difference
UNIT = 1.2 / 64
LATCH_TIME = 1e-9  # from a falling clock edge to a set latch, or from INTG to PRE
HALF = 5e-9


def active(pair, conversion):
    """K2 works in every conversion, K1a in the even ones and K1b in the odd ones after reset."""
    return pair == "k2" or (pair == "k1a") == (conversion % 2 == 0)


def join_windows(delay, late):
    """(gate index, start, end) of every join that must hold, with the latch time and delay allowed.
    late is the extra delay of the pair enables."""
    windows = []
    for conversion in range(CONVERSIONS):
        base = coupling.CYCLES * conversion
        for index, pair in enumerate(PAIRS):
            if not active(pair, conversion):
                continue
            windows.append((index, coupling.edge(base) + HALF + LATCH_TIME, coupling.edge(base + 11) + delay + late))
            end = coupling.edge(base + 20) + delay + late
            windows.append((3 + index, coupling.edge(base + 11) + HALF + LATCH_TIME, end))
    return windows


def worst_open(time, gates, windows, vdd):
    """Highest level of an active-low join gate inside its join, in % of VDD."""
    worst = 0.0
    for index, start, end in windows:
        if end > time[-1]:
            end = time[-1]
        inside = (time >= start) & (time <= end)
        if not inside.any():
            raise measure.MeasureError(f"no time point in the join from {start * 1e9:.1f} ns")
        worst = max(worst, float(gates[index][inside].max()) / vdd * 100)
    return worst


def precharge_glitch(time, pre, delay, late, vdd):
    """Deepest dip of the precharge gate from the window's start to the next precharge, which
    starts in cycle 1 of the next conversion, in % of VDD."""
    worst = 0.0
    for conversion in range(CONVERSIONS - 1):
        base = coupling.CYCLES * conversion
        inside = (time >= coupling.edge(base + 12) + delay + late + LATCH_TIME) & (time <= coupling.edge(base + 21) + delay)
        worst = max(worst, (1 - float(pre[inside].min()) / vdd) * 100)
    return worst


def window_load(time, plates, bp, bn, delay):
    """Worst lag of an attached pair's inner plate behind its BE top plate during the window, worst
    departure of its outer plate from 1.2 V, and the lowest BE top plate then."""
    lag, outer, low = 0.0, 0.0, float("inf")
    for conversion in range(CONVERSIONS):
        base = coupling.CYCLES * conversion
        inside = (time >= coupling.edge(base + 12) + delay + LATCH_TIME) & (time <= coupling.edge(base + 13) + delay)
        low = min(low, float(bp[inside].min()), float(bn[inside].min()))
        for index, pair in enumerate(PAIRS):
            if not active(pair, conversion):
                continue
            for side, top in enumerate((bp, bn)):
                inner, far = plates[4 * index + 2 * side], plates[4 * index + 2 * side + 1]
                lag = max(lag, float(np.abs(inner[inside] - top[inside]).max()))
                outer = max(outer, float(np.abs(far[inside] - 1.2).max()))
    return lag, outer, low


def settling(time, fe, delay, window_delay=None):
    """Input-referred distance of each FE strobe from the level its step settles to, worst over the
    conversions after the first, as margins against the redundancy that the step may spend: two
    units for steps 1 to 5, half a unit for steps 6 and 7. Also the worst creep of the residue from
    the last strobe to the window, and its drift over the last 2 ns before the window."""
    window_delay = delay if window_delay is None else window_delay
    margins = [float("inf")] * 7
    creep = drift = 0.0
    for conversion in range(1, CONVERSIONS):
        base = coupling.CYCLES * conversion
        for step in range(1, 8):
            strobe = coupling.at((time, fe), coupling.edge(base + 2 + step) + HALF)
            settled = coupling.at((time, fe), coupling.edge(base + 3 + step) + delay - 0.2e-9)
            allowed = 2 * UNIT if step <= 5 else UNIT / 2
            margins[step - 1] = min(margins[step - 1], allowed - abs(strobe - settled) / ALPHA)
        window = coupling.at((time, fe), coupling.edge(base + 12) + window_delay)
        last = coupling.at((time, fe), coupling.edge(base + 10) + HALF)
        creep = max(creep, abs(window - last) / ALPHA)
        drift = max(drift, abs(window - coupling.at((time, fe), coupling.edge(base + 12) + window_delay - 2e-9)) / ALPHA)
    return margins, creep, drift


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    delay = float(os.environ.get("SIGNOFF_DELAY", "1.5")) * 1e-9
    skew = float(os.environ.get("SIGNOFF_SKEW", "0")) * 1e-9
    code = round(float(os.environ.get("SIGNOFF_TRIM", "16")))
    vin = float(os.environ.get("SIGNOFF_VIN", str(coupling.VIN)))
    conditions = coupling.corner_conditions()
    vdd = conditions["vdd"]
    bench = coupling.Bench(folder, conditions)
    stop = coupling.edge(coupling.CYCLES * CONVERSIONS) + 2e-9
    time, fe, be = bench.simulate("run", code, stop, "record\n", delay=delay, skew=skew, probes=GATES + PLATES, vin=vin)
    probe_time, probed = measure.read_wrdata(folder / "run" / "probes.txt", len(GATES + PLATES))
    gates, plates = probed[:len(GATES)], probed[len(GATES):]
    plates_time, (tp, tn, bp, bn) = measure.read_wrdata(folder / "run" / "plates.txt", 4)

    print(f"join_open_pct = {worst_open(probe_time, gates, join_windows(delay, max(skew, 0)), vdd):.3f}")
    print(f"precharge_glitch_pct = {precharge_glitch(probe_time, gates[6], delay, max(skew, 0), vdd):.3f}")

    overshoot, gains = [], []
    for conversion in range(1, CONVERSIONS):
        base = coupling.CYCLES * conversion
        window = (plates_time >= coupling.edge(base + 11) + HALF) & (plates_time <= coupling.edge(base + 13))
        overshoot.append(1000 * (max(bp[window].max(), bn[window].max()) - vdd))
        before = coupling.at((time, fe), coupling.edge(base + 12))
        after = coupling.at((time, be), coupling.edge(base + 13) + 4.5e-9)
        gains.append(after / before)
        print(f"be_first_mv_c{conversion} = {1000 * after:.3f}")
        print(f"fe_residue_mv_c{conversion} = {1000 * before:.3f}")
    print(f"be_overshoot_mv = {max(overshoot):.2f}")
    # a positive skew delays the pair enables and intg, a negative one every other output
    margins, creep, drift = settling(time, fe, delay + max(-skew, 0), delay + max(skew, 0))
    for step, margin in enumerate(margins, 1):
        print(f"strobe_margin_mv_d{step} = {1000 * margin:.2f}")
    print(f"strobe_margin_mv = {1000 * min(margins):.2f}")
    print(f"window_creep_mv = {1000 * creep:.3f}")
    print(f"window_drift_mv = {1000 * drift:.3f}")
    if len(probe_time) != len(plates_time):
        raise measure.MeasureError("the probes and the plates were written on different time points")
    lag, outer, low = window_load(probe_time, plates, bp, bn, delay + max(skew, 0))
    print(f"inner_lag_mv = {1000 * lag:.2f}")
    print(f"outer_lag_mv = {1000 * outer:.2f}")
    print(f"be_low_v = {low:.4f}")
    print(f"a_int = {np.mean(gains):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (coupling.BenchError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"error: {error}")
