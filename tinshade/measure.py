"""Figures taken from waveforms of the whole-circuit and coupling benches."""

import math
import resource

import numpy as np

FULL_SCALE = 1.2  # volts, the magnitude of the differential range
HALF_LSB = FULL_SCALE / 1024  # DOUT carries half-LSB units: 2.4 V / 1024 / 2
CODE_BITS = 11


class MeasureError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors: returns (time, [values of each vector])."""
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * columns:
                raise MeasureError(f"{path}:{number}: {len(words)} fields where {2 * columns} were expected")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a sample is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [table[:, 2 * index + 1] for index in range(columns)]


def rising_edges(time, wave, threshold):
    """Times at which the wave crosses the threshold upwards, interpolated."""
    above = wave > threshold
    found = []
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
        found.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return found


def value_at(time, wave, when):
    return float(np.interp(when, time, wave))


def codes_at_valid(time, valid, bits, vdd, delay=5e-9):
    """Signed DOUT codes, read `delay` after each rising edge of DVALID. bits are most significant first."""
    if len(bits) != CODE_BITS:
        raise MeasureError(f"DOUT has {len(bits)} bits, not {CODE_BITS}")
    codes = []
    for edge in rising_edges(time, valid, vdd / 2):
        when = edge + delay
        if when > time[-1]:
            break
        word = 0
        for bit in bits:
            level = value_at(time, bit, when)
            if 0.2 * vdd < level < 0.8 * vdd:
                raise MeasureError(f"DOUT bit at {level:.3f} V at {when * 1e9:.1f} ns is neither 0 nor 1")
            word = 2 * word + (level > vdd / 2)
        codes.append(word - (1 << CODE_BITS) if word >> (CODE_BITS - 1) else word)
    return codes


def dc_error_pct(codes, vin, count=16):
    """|mean of the last `count` codes - vin| in % of full scale, and that mean in volts."""
    if len(codes) < count:
        raise MeasureError(f"only {len(codes)} codes, {count} are needed")
    mean = float(np.mean(codes[-count:])) * HALF_LSB
    return abs(mean - vin) / FULL_SCALE * 100, mean


def settle_margin_ns(time, wave, windows, tolerance):
    """Least time before each window's end at which the wave last left tolerance of its value there.

    windows holds (start, store) pairs: the last step is applied at start, the value is held at store.
    """
    if not windows:
        raise MeasureError("no settling window")
    margins = []
    for start, store in windows:
        if start >= store or store > time[-1] or start < time[0]:
            raise MeasureError(f"window {start * 1e9:.1f} to {store * 1e9:.1f} ns lies outside the run")
        held = value_at(time, wave, store)
        inside = (time >= start) & (time <= store)
        outside = np.nonzero(inside & (np.abs(wave - held) > tolerance))[0]
        last = start if len(outside) == 0 else time[outside[-1]]
        if len(outside) and outside[-1] + 1 < len(time):
            index = outside[-1]
            t0, t1 = time[index], time[index + 1]
            d0, d1 = abs(wave[index] - held), abs(wave[index + 1] - held)
            last = t0 + (d0 - tolerance) * (t1 - t0) / (d0 - d1) if d0 != d1 else t1
        margins.append((store - last) * 1e9)
    return min(margins)


def coupling_gains(residue_n, injection_n1, residue_n1, injection_n2):
    """G2 and G1 from front-end top-plate steps of a pair of runs that differ in conversion n."""
    if residue_n == 0:
        raise MeasureError("no residue step in conversion n")
    gain2 = injection_n1 / (2 * residue_n)
    gain1 = (2 * gain2 * residue_n1 - injection_n2) / residue_n
    return gain2, gain1


def coupling_error_pct(gain2, gain1):
    """The worse |G - 1| of the two signed gains, in %."""
    return max(abs(gain2 - 1), abs(gain1 - 1)) * 100


def interstage_ratio(fe_step, be_step):
    """BE top-plate step from one FE LSB over 16 BE LSB steps: 1 when A = 4."""
    if be_step == 0:
        raise MeasureError("no back-end LSB step")
    return fe_step / (16 * be_step)


def trim_choice(ratios):
    """The trim code whose interstage ratio is nearest 1. A tie goes to the code nearest 16."""
    if not ratios:
        raise MeasureError("no trim code was measured")
    for code, ratio in ratios.items():
        if not 0 <= code <= 31 or not math.isfinite(ratio):
            raise MeasureError(f"code {code} with ratio {ratio} is not a measurement")
    return min(ratios, key=lambda code: (abs(ratios[code] - 1), abs(code - 16)))


def average_power_uw(time, supplies, start, stop):
    """Mean of the sum of volts times amperes drawn over [start, stop], in uW. supplies: (volts, current)."""
    if not start < stop <= time[-1] or start < time[0]:
        raise MeasureError(f"window {start} to {stop} s lies outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    total = np.zeros_like(grid)
    for volts, current in supplies:
        total += np.interp(grid, time, volts) * np.interp(grid, time, current)
    return float(np.trapezoid(total, grid) / (stop - start) * 1e6)


def cpu_seconds():
    """User time of this process and of the simulations it has waited for."""
    return resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
