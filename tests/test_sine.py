import numpy as np
import pytest

from tinshade import measure, sine


def record(amplitude, noise=0.0, harmonic=0.0, offset=0.0):
    phase = 2 * np.pi * sine.CYCLES_IN_RECORD * np.arange(sine.CONVERSIONS) / sine.CONVERSIONS
    rng = np.random.default_rng(1)
    return (offset + amplitude * np.sin(phase + 0.3) + harmonic * np.sin(3 * phase)
            + noise * rng.standard_normal(sine.CONVERSIONS))


def test_sndr_of_a_known_harmonic():
    # a third harmonic 40 dB below the sine lies in the band of 4 bins
    assert sine.sndr_db(record(256.0, harmonic=2.56)) == pytest.approx(40.0, abs=0.01)


def test_sndr_counts_only_the_band():
    # a harmonic at bin 8 lies outside the band of 128 / 32 = 4 bins
    phase = 2 * np.pi * np.arange(sine.CONVERSIONS) / sine.CONVERSIONS
    codes = 256.0 * np.sin(phase) + 2.56 * np.sin(8 * phase) + 2.56 * np.sin(2 * phase)
    assert sine.sndr_db(codes) == pytest.approx(40.0, abs=0.01)


def test_fitted_sine_and_its_error():
    amplitude, rms, worst = sine.fitted_error(record(0.6, offset=0.01, harmonic=0.006))
    assert amplitude == pytest.approx(0.6, rel=1e-6)
    assert rms == pytest.approx(0.006 / np.sqrt(2), rel=1e-3)
    assert worst == pytest.approx(0.006, rel=1e-3)


def test_short_or_silent_records_fail():
    with pytest.raises(measure.MeasureError):
        sine.sndr_db([1.0, -1.0] * 8)
    with pytest.raises(measure.MeasureError):
        sine.sndr_db(np.zeros(sine.CONVERSIONS))
