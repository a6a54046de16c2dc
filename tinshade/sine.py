"""In-band SNDR and fitted-sine error of the converter on a -6 dBFS sine, with the trim chosen at the
corner's process."""

import os
import pathlib
import sys

import numpy as np

from . import coupling, measure, pairs

CONVERSIONS = 128
SKIPPED = 4  # the pairs hold their reset charge in the first two
RATE = 5e6
OSR = 16
AMPLITUDE = 0.6  # volts differential, -6 dBFS
CYCLES_IN_RECORD = 1  # 39.06 kHz, coherent with 128 conversions


def sndr_db(codes):
    """In-band SNDR of a coherent record whose sine sits in bin CYCLES_IN_RECORD, DC left out."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) < 2 * OSR:
        raise measure.MeasureError(f"{len(codes)} codes are too few for a band of OSR {OSR}")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    edge = len(codes) // (2 * OSR)
    signal = power[CYCLES_IN_RECORD]
    rest = power[1:edge + 1].sum() - signal
    if signal <= 0:
        raise measure.MeasureError("no signal in the record")
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def fitted_error(values):
    """Amplitude of the least-squares sine at the record's frequency, and the rms and worst error."""
    values = np.asarray(values, dtype=float)
    phase = 2 * np.pi * CYCLES_IN_RECORD * np.arange(len(values)) / len(values)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    error = values - basis @ weights
    return float(np.hypot(weights[0], weights[1])), float(np.sqrt(np.mean(error ** 2))), float(np.abs(error).max())


def deck(folder, conditions, code, levels):
    coupling.link_logic(folder, "ctrl.vvp")
    frequency = CYCLES_IN_RECORD * RATE / CONVERSIONS
    start = coupling.edge(coupling.CYCLES * SKIPPED)
    stop = coupling.edge(coupling.CYCLES * (SKIPPED + CONVERSIONS + 1)) + 5e-9
    bits = " ".join(f"v(DOUT{bit})" for bit in range(10, -1, -1))
    inputs = (f"vinp inp_src 0 sin(0.6 {AMPLITUDE / 2} {frequency} {start})\n"
              f"vinn inn_src 0 sin(0.6 {-AMPLITUDE / 2} {frequency} {start})")
    return f"""* sine bench run
{coupling.converter(conditions, code, levels, inputs)}
.save v(DVALID) {bits}
.control
set num_threads=1
tran 0.5n {stop * 1e9:.1f}n
wrdata codes.txt v(DVALID) {bits}
.endc
.end
"""


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    if "SIGNOFF_TRIM" in os.environ:
        code = round(float(os.environ["SIGNOFF_TRIM"]))
    else:
        code, ratios = pairs.trim_code(folder / "trim")
        for tried, ratio in sorted(ratios.items()):
            print(f"trim_ratio_code{tried} = {ratio:.5f}")
    print(f"trim_code = {code}")

    conditions = coupling.corner_conditions()
    run = folder / "sine"
    run.mkdir(parents=True, exist_ok=True)
    levels = coupling.warm_up(folder / "warm", conditions, code)
    (run / "run.sp").write_text(deck(run, conditions, code, levels))
    coupling.run_ngspice(run)
    time, waves = measure.read_wrdata(run / "codes.txt", 12)
    codes = measure.codes_at_valid(time, waves[0], waves[1:], conditions["vdd"])
    # DVALID rises first in conversion 2, so conversion SKIPPED is the code at index SKIPPED - 2
    codes = codes[SKIPPED - 2:SKIPPED - 2 + CONVERSIONS]
    if len(codes) != CONVERSIONS:
        raise measure.MeasureError(f"{len(codes)} codes where {CONVERSIONS} were expected")
    volts = np.array(codes) * measure.HALF_LSB
    amplitude, rms, worst = fitted_error(volts)
    print(f"sndr_db = {sndr_db(codes):.2f}")
    print(f"amplitude_v = {amplitude:.5f}")
    print(f"fit_rms_lsb = {rms / (2 * measure.HALF_LSB):.3f}")
    print(f"fit_max_lsb = {worst / (2 * measure.HALF_LSB):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (coupling.BenchError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"error: {error}")
