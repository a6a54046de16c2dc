import math

import numpy as np
import pytest

from tinshade import measure

VDD = 1.8


def dout_waves(codes, period=200e-9, start=10e-9, step=0.1e-9):
    """DVALID pulses of 10 ns and the DOUT bits that hold each code from its pulse on."""
    time = np.arange(0, start + period * len(codes) + 20e-9, step)
    valid = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(11)]
    for index, code in enumerate(codes):
        begin = start + index * period
        valid[(time >= begin) & (time < begin + 10e-9)] = VDD
        word = code & 0x7FF
        for position in range(11):
            level = VDD * ((word >> (10 - position)) & 1)
            bits[position][time >= begin] = level
    return time, valid, bits


def test_codes_are_signed_and_most_significant_first():
    time, valid, bits = dout_waves([-3, 5, 1023, -1024])
    assert measure.codes_at_valid(time, valid, bits, VDD) == [-3, 5, 1023, -1024]


def test_codes_refuse_a_level_between_the_rails():
    time, valid, bits = dout_waves([7])
    bits[10][:] = 0.9
    with pytest.raises(measure.MeasureError):
        measure.codes_at_valid(time, valid, bits, VDD)


def test_codes_refuse_a_short_bus():
    time, valid, bits = dout_waves([7])
    with pytest.raises(measure.MeasureError):
        measure.codes_at_valid(time, valid, bits[:10], VDD)


def test_dc_error_reads_half_lsb_codes():
    codes = [0] * 8 + [512] * 16
    error, mean = measure.dc_error_pct(codes, 0.594)
    assert mean == pytest.approx(0.6)
    assert error == pytest.approx(0.5)


def test_dc_error_keeps_the_sign_of_the_code():
    error, mean = measure.dc_error_pct([-341] * 16, -0.4)
    assert mean == pytest.approx(-0.3996, abs=1e-4)
    assert error == pytest.approx(0.0326, abs=1e-3)


def test_dc_error_uses_the_last_sixteen():
    codes = [900] * 8 + [100] * 16
    assert measure.dc_error_pct(codes, 100 * 1.2 / 1024)[0] == pytest.approx(0)


def test_dc_error_needs_sixteen_codes():
    with pytest.raises(measure.MeasureError):
        measure.dc_error_pct([1] * 15, 0.0)


def test_settle_margin_of_an_exponential():
    time = np.arange(0, 40e-9, 0.01e-9)
    wave = np.where(time < 5e-9, 0.1, 0.1 * np.exp(-(time - 5e-9) / 2e-9))
    # leaves 4.6875 mV at 5 ns + 2 ns * ln(100 / 4.6875)
    expected = (35e-9 - (5e-9 + 2e-9 * math.log(0.1 / 4.6875e-3))) * 1e9
    margin = measure.settle_margin_ns(time, wave, [(5e-9, 35e-9)], 4.6875e-3)
    assert margin == pytest.approx(expected, abs=0.05)


def test_settle_margin_takes_the_worst_window_in_either_order():
    time = np.arange(0, 100e-9, 0.01e-9)
    slow = np.where(time < 60e-9, 0.0, 0.1 * np.exp(-(time - 60e-9) / 3e-9))
    fast = np.where(time < 10e-9, 0.0, 0.1 * np.exp(-(time - 10e-9) / 1e-9))
    wave = np.where(time < 50e-9, fast, slow)
    first, second = (10e-9, 40e-9), (60e-9, 90e-9)
    worst = measure.settle_margin_ns(time, wave, [second], 4.6875e-3)
    assert measure.settle_margin_ns(time, wave, [first, second], 4.6875e-3) == pytest.approx(worst)
    assert measure.settle_margin_ns(time, wave, [second, first], 4.6875e-3) == pytest.approx(worst)
    assert worst < measure.settle_margin_ns(time, wave, [first], 4.6875e-3)


def test_settle_margin_refuses_a_window_outside_the_run():
    time = np.arange(0, 40e-9, 0.1e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_margin_ns(time, np.zeros_like(time), [(5e-9, 50e-9)], 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_margin_ns(time, np.zeros_like(time), [], 1e-3)


def synthetic_steps(gain2, gain1, residue=-20e-3, dac=37.5e-3):
    """Top-plate steps of a pair of runs that differ in conversion n, by the loop's own equations."""
    injection_n1 = 2 * gain2 * residue
    residue_n1 = injection_n1 + dac
    injection_n2 = 2 * gain2 * residue_n1 - gain1 * residue
    return residue, injection_n1, residue_n1, injection_n2


def test_coupling_gains_recover_known_values():
    steps = synthetic_steps(1.05, 1.00)
    gain2, gain1 = measure.coupling_gains(*steps)
    assert gain2 == pytest.approx(1.05)
    assert gain1 == pytest.approx(1.00)
    # the weight-2 injection of the residue change in n+1 must not leak into G1
    residue, _, _, injection_n2 = steps
    assert -injection_n2 / residue != pytest.approx(1.00, abs=0.1)


def test_coupling_gains_keep_their_sign():
    gain2, gain1 = measure.coupling_gains(*synthetic_steps(-1.0, -1.0))
    assert (gain2, gain1) == (pytest.approx(-1.0), pytest.approx(-1.0))
    assert measure.coupling_error_pct(gain2, gain1) == pytest.approx(200)


def test_coupling_error_takes_the_worse_gain_in_either_order():
    assert measure.coupling_error_pct(1.02, 0.9) == pytest.approx(10)
    assert measure.coupling_error_pct(0.9, 1.02) == pytest.approx(10)


def test_coupling_gains_need_a_residue_step():
    with pytest.raises(measure.MeasureError):
        measure.coupling_gains(0.0, 1e-3, 1e-3, 1e-3)


def test_interstage_ratio_is_one_at_gain_four():
    assert measure.interstage_ratio(0.150, 9.375e-3) == pytest.approx(1.0)
    assert measure.interstage_ratio(0.300, 9.375e-3) == pytest.approx(2.0)


def test_trim_choice_aims_at_a_ratio_of_one():
    ratios = {code: 0.75 + code / 64 for code in range(32)}  # 1.0 at code 16, 1.23 at 31
    ratios = {code: ratio * 1.05 for code, ratio in ratios.items()}  # this process is 5% fast
    assert measure.trim_choice(ratios) == 13


def test_trim_choice_in_either_order_and_on_ties():
    assert measure.trim_choice({12: 0.99, 20: 1.03}) == 12
    assert measure.trim_choice({20: 1.03, 12: 0.99}) == 12
    assert measure.trim_choice({14: 0.99, 19: 1.01}) == 14
    assert measure.trim_choice({19: 1.01, 14: 0.99}) == 14


def test_trim_choice_refuses_nothing_or_nonsense():
    with pytest.raises(measure.MeasureError):
        measure.trim_choice({})
    with pytest.raises(measure.MeasureError):
        measure.trim_choice({16: float("nan")})
    with pytest.raises(measure.MeasureError):
        measure.trim_choice({40: 1.0})


def test_average_power_of_known_currents():
    time = np.linspace(0, 100e-9, 1001)
    vdd, vref = np.full_like(time, 1.8), np.full_like(time, 1.2)
    ivdd = np.where(time < 50e-9, 10e-6, 30e-6)
    iref = np.full_like(time, 5e-6)
    assert measure.average_power_uw(time, [(vdd, ivdd)], 0, 40e-9) == pytest.approx(18, rel=1e-3)
    assert measure.average_power_uw(time, [(vdd, ivdd), (vref, iref)], 0, 100e-9) == pytest.approx(42, rel=1e-2)


def test_average_power_refuses_a_window_outside_the_run():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power_uw(time, [(time, time)], 50e-9, 200e-9)


def test_wrdata_reading(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    time, (first, second) = measure.read_wrdata(good, 2)
    assert list(time) == [0, 1e-9] and list(second) == [2, 2.5]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1e-9 x 1e-9 2.5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled, 2)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(good, 3)
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "missing.txt", 2)
    for name, text in (("nan", "0 1 0 2\n1e-9 nan 1e-9 2.5\n"), ("back", "1e-9 1 1e-9 2\n0 1.5 0 2.5\n"),
                       ("empty", ""), ("short", "0 1 0 2\n1e-9 1.5 1e-9\n")):
        bad = tmp_path / f"{name}.txt"
        bad.write_text(text)
        with pytest.raises(measure.MeasureError):
            measure.read_wrdata(bad, 2)
