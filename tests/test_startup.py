import math

import numpy as np
import pytest

from tinshade.startup import (
    WaveformError,
    final_mean,
    period_means,
    read_wrdata,
    settle_time,
    startup,
)

PERIOD = 10e-9
RAMP_END = 1e-6


def write(path, time, value):
    lines = [" time           i(vbias)"]
    lines += [f" {t:.9e}  {v:.9e}" for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")
    return path


def settling(tau, final=5e-6, start=RAMP_END, stop=3e-6):
    # exponential approach from half the final value, with a 4 ps grid that is not aligned
    # to the clock, plus a clock-rate ripple that averages out over each period
    time = np.arange(0, stop + 1e-12, 4e-12 * 7 / 3)
    value = np.where(time < start, 0.0, final * (1 - 0.5 * np.exp(-(time - start) / tau)))
    value = value + 0.3 * final * np.sin(2 * np.pi * time / PERIOD)
    return time, value


# PERIOD MEANS

def test_period_mean_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 100e-9, 1001)
    ends, means = period_means(time, time * 1e3, PERIOD)
    assert len(ends) == 10
    assert ends[0] == pytest.approx(10e-9)
    assert means[0] == pytest.approx(5e-6)
    assert means[-1] == pytest.approx(95e-6)


def test_period_mean_removes_ripple_at_the_clock_rate():
    time = np.linspace(0, 50e-9, 777)
    value = 2.0 + np.sin(2 * np.pi * time / PERIOD)
    _, means = period_means(time, value, PERIOD)
    assert means == pytest.approx(np.full(5, 2.0), abs=1e-4)


def test_period_mean_needs_a_whole_period():
    with pytest.raises(WaveformError):
        period_means(np.array([0, 5e-9]), np.array([1.0, 1.0]), PERIOD)


# SETTLING

def test_exponential_settles_at_tau_ln25():
    tau = 100e-9
    ends, means = period_means(*settling(tau), PERIOD)
    time = settle_time(ends, means, RAMP_END, 5e-6)
    # 0.5 exp(-t / tau) = 0.02 at t = 321.9 ns, seen at the end of the period that holds it
    assert 320e-9 < time <= 330e-9


def test_slower_settling_takes_longer():
    fast = settle_time(*period_means(*settling(50e-9), PERIOD), RAMP_END, 5e-6)
    slow = settle_time(*period_means(*settling(100e-9), PERIOD), RAMP_END, 5e-6)
    assert slow == pytest.approx(2 * fast, rel=0.05)


def test_last_excursion_sets_the_time_above_then_below():
    ends = np.arange(1, 201) * PERIOD
    means = np.ones(200)
    means[109] = 1.05
    means[139] = 0.95
    assert settle_time(ends, means, RAMP_END, 1.0) == pytest.approx(400e-9)


def test_last_excursion_sets_the_time_below_then_above():
    ends = np.arange(1, 201) * PERIOD
    means = np.ones(200)
    means[109] = 0.95
    means[139] = 1.05
    assert settle_time(ends, means, RAMP_END, 1.0) == pytest.approx(400e-9)


def test_excursions_during_the_ramp_are_not_judged():
    ends = np.arange(1, 201) * PERIOD
    means = np.ones(200)
    means[:100] = 0.0
    assert settle_time(ends, means, RAMP_END, 1.0) == 0.0


def test_band_edge():
    ends = np.arange(1, 201) * PERIOD
    means = np.ones(200)
    means[149] = 1.019
    assert settle_time(ends, means, RAMP_END, 1.0) == 0.0
    means[149] = 1.021
    assert settle_time(ends, means, RAMP_END, 1.0) == pytest.approx(500e-9)


def test_final_mean_uses_the_last_window():
    ends = np.arange(1, 301) * PERIOD
    means = np.where(ends > 2.5e-6, 2.0, 1.0)
    assert final_mean(ends, means, 500e-9) == pytest.approx(2.0)


# WHOLE MEASUREMENT

def test_startup_reports_time_and_currents():
    result = startup(settling(100e-9), settling(1e-9, start=0.0))
    assert result["matched"]
    assert 320 < result["time_ns"] <= 330
    assert result["final"] == pytest.approx(5e-6, rel=1e-3)
    assert result["reference"] == pytest.approx(5e-6, rel=1e-3)


def test_zero_current_state_reads_nan():
    # the loop settles quickly, but to a current far below the one it starts from when held
    low = settling(20e-9, final=1.4e-6)
    result = startup(low, settling(1e-9, start=0.0))
    assert not result["matched"]
    assert math.isnan(result["time_ns"])


def test_tolerance_is_applied_both_ways():
    reference = settling(1e-9, start=0.0)
    assert math.isnan(startup(settling(50e-9, final=5.2e-6), reference)["time_ns"])
    assert math.isnan(startup(settling(50e-9, final=4.8e-6), reference)["time_ns"])
    assert not math.isnan(startup(settling(50e-9, final=5.1e-6), reference)["time_ns"])


# FILES

def test_read_wrdata_round_trip(tmp_path):
    time, value = settling(100e-9, stop=1.2e-6)
    path = write(tmp_path / "ramp.txt", time[::50], value[::50])
    read_time, read_value = read_wrdata(path)
    assert read_time == pytest.approx(time[::50])
    assert read_value == pytest.approx(value[::50], rel=1e-8, abs=1e-18)


def test_read_wrdata_second_column(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(" time i(vbias) v(nbias)\n 0 1e-6 0.1\n 1e-9 2e-6 0.2\n")
    assert read_wrdata(path, column=2)[1] == pytest.approx([0.1, 0.2])


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt")


def test_garbled_line_raises(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(" time i(vbias)\n 0 1e-6\n 1e-9 abc\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_short_row_raises(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" time i(vbias)\n 0 1e-6\n 1e-9\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_non_finite_sample_raises(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time i(vbias)\n 0 1e-6\n 1e-9 nan\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_time_going_back_raises(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text(" time i(vbias)\n 0 1e-6\n 2e-9 1e-6\n 1e-9 1e-6\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(WaveformError):
        read_wrdata(path)
