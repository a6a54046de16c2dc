import numpy as np
from scipy import signal as scipy_signal

from .converter import ModelError, OSR

DC_BINS = 2  # bins 0 and 1 hold the window's DC
SIGNAL_SIDE = 1  # a coherent tone leaks into one bin each side under a periodic Hann window


def band_bins(length, osr=OSR):
    return length // (2 * osr)


def power_spectrum(values):
    """One-sided |X|^2 of the record under a periodic Hann window."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 64:
        raise ModelError("a spectrum needs at least 64 values")
    if not np.all(np.isfinite(values)):
        raise ModelError("the record holds a value that is not finite")
    window = scipy_signal.get_window("hann", len(values))
    return np.abs(np.fft.rfft(values * window)) ** 2


def scale(length):
    """From a bin's |X|^2 under the window to the power of a tone that it holds."""
    return 2 / (length * np.sum(scipy_signal.get_window("hann", length) ** 2))


def levels_dbfs(values, full_scale):
    """Each bin's power against a full-scale sine, in dB."""
    spectrum = power_spectrum(values) * scale(len(values))
    return 10 * np.log10(np.maximum(spectrum, 1e-30) / (full_scale ** 2 / 2))


def in_band(values, signal_bin, osr=OSR):
    """Signal power and in-band noise power (both in the record's unit squared).

    The sum over a bin range is scaled by the window's energy, so a tone of amplitude A gives
    A^2/2 and white noise of variance s^2 gives s^2 times the share of the band."""
    values = np.asarray(values, dtype=float)
    spectrum = power_spectrum(values)
    length = len(values)
    edge = band_bins(length, osr)
    if not DC_BINS + SIGNAL_SIDE <= signal_bin <= edge - SIGNAL_SIDE:
        raise ModelError(f"bin {signal_bin} is not inside the band of bins {DC_BINS} to {edge}")
    tone = slice(signal_bin - SIGNAL_SIDE, signal_bin + SIGNAL_SIDE + 1)
    signal_power = spectrum[tone].sum() * scale(length)
    noise_power = (spectrum[DC_BINS:edge + 1].sum() - spectrum[tone].sum()) * scale(length)
    return float(signal_power), float(noise_power)


def sndr_db(values, signal_bin, osr=OSR):
    signal_power, noise_power = in_band(values, signal_bin, osr)
    if signal_power <= 0:
        raise ModelError("no signal in the record")
    if noise_power <= 0:
        raise ModelError("no noise in the band, the record is not a conversion")
    return float(10 * np.log10(signal_power / noise_power))
