import numpy as np

from . import spectrum
from .converter import FULL_SCALE, HALF_LSB, RATE, convert, sine

CONVERSIONS = 1 << 14
CYCLES = 128  # 39.06 kHz
AMPLITUDE = FULL_SCALE / 2  # -6 dBFS
SKIPPED = 64  # conversions from reset before the record


def sine_record(parameters, seed, amplitude=AMPLITUDE, cycles=CYCLES, conversions=CONVERSIONS):
    """Codes in volts of the recorded conversions of a coherent sine, noise drawn from `seed`."""
    rng = np.random.default_rng(seed)
    record = convert(sine(amplitude, cycles, conversions, SKIPPED), parameters, rng)
    return record.codes[SKIPPED:] * HALF_LSB


def sine_sndr(parameters, seed, amplitude=AMPLITUDE):
    return spectrum.sndr_db(sine_record(parameters, seed, amplitude), CYCLES)


def input_frequency(cycles=CYCLES, conversions=CONVERSIONS):
    return cycles * RATE / conversions


def sweep(parameters, seed, levels_db):
    """In-band SNDR at each input level in dBFS, every level from the same seed."""
    return [sine_sndr(parameters, seed, FULL_SCALE * 10 ** (level / 20)) for level in levels_db]
