import math

import numpy as np
import pytest

from tinshade import post
from tinshade.measure import MeasureError as WaveformError
from tinshade.startup import final_mean, period_means, settle_time, startup

PERIOD = 10e-9
RAMP_END = 1e-6


def write(path, time, current, nbias=0.5):
    """An ngspice wrdata file of i(vbias) and v(nbias), each with its own time column."""
    nbias = np.broadcast_to(nbias, np.shape(time))
    lines = [f" {t:.9e}  {i:.9e}  {t:.9e}  {v:.9e}" for t, i, v in zip(time, current, nbias)]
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


# POST SCRIPT

def run_post(tmp_path, monkeypatch, ramp_final):
    time, current = settling(100e-9, final=ramp_final)
    write(tmp_path / "startup_ramp.txt", time[::20], current[::20])
    held_time, held_current = settling(1e-9, start=0.0)
    write(tmp_path / "startup_held.txt", held_time[::20], held_current[::20])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.startup()


def test_post_prints_the_settling_time(tmp_path, monkeypatch, capsys):
    run_post(tmp_path, monkeypatch, 5e-6)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # half the final value at the ramp's end, 2% band: tau ln 25
    assert float(printed["time_ns"]) == pytest.approx(100 * math.log(25), abs=10)
    assert float(printed["reference_ua"]) == pytest.approx(5.0, rel=1e-3)


def test_post_reads_nan_for_a_bias_stuck_elsewhere(tmp_path, monkeypatch, capsys):
    run_post(tmp_path, monkeypatch, 0.1e-6)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["time_ns"] == "nan"


def test_post_fails_on_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        post.startup()
