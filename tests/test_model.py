import math

import numpy as np
import pytest
from scipy import integrate, signal

from model import converter, runs, spectrum
from model.converter import HALF_LSB, LSB, UNIT, Parameters

OSR = 16


def in_band_error_power(codes, inputs):
    """In-band power of the code error of a record with a white input, no window."""
    error = codes * HALF_LSB - inputs
    power = np.abs(np.fft.rfft(error)) ** 2 * 2 / len(error) ** 2
    return power[1:len(error) // (2 * OSR) + 1].sum()


def white_input(count=1 << 15, seed=3):
    return np.random.default_rng(seed).uniform(-0.9, 0.9, count)


def shaped_quantization_power():
    """LSB^2/12 through |1 - z^-1|^4 over the band."""
    band = math.pi / OSR
    integral = integrate.quad(lambda omega: (2 * math.sin(omega / 2)) ** 4, 0, band)[0]
    return LSB ** 2 / 12 * integral / math.pi


# MERGE

def test_merge_adds_front_and_back_end_counts():
    assert converter.merge([1, -1, 1, -1, 1, -1, 1], [-1, 1, -1, 1, -1]) == 16 * 21 - 11


def test_merge_saturates_both_ways():
    assert converter.merge([1] * 7, [1] * 5) == 1023
    assert converter.merge([-1] * 7, [-1] * 5) == -1024
    assert converter.merge([-1] * 7, [1] * 5) == -1040 + 31


def test_rotation_moves_step_one_by_one_element():
    assert converter.step_groups(0)[:3] == [["e0", "e1", "e2", "e3"], ["e4", "e5"], ["e6"]]
    assert converter.step_groups(5)[:3] == [["e5", "e6", "e0", "e1"], ["e2", "e3"], ["e4"]]
    assert converter.step_groups(3)[3:] == [["g4"], ["g2"], ["r2"], ["g1"]]


# DC

@pytest.mark.parametrize("vin", [-1.05, 0.013, 0.77])
def test_ideal_dc_mean_within_a_quarter_lsb(vin):
    assert converter.dc_mean(Parameters(), vin) == pytest.approx(vin, abs=LSB / 4)


def test_every_unsaturated_code_is_odd():
    codes = converter.convert(white_input(500), Parameters()).codes
    assert np.all(codes % 2 == 1)


# LOOP EQUATIONS

def test_injection_follows_the_pair_gains_and_alternates_k1():
    parameters = Parameters(ratio=1.03, g2=0.9, g1a=0.8, g1b=1.1)
    inputs = white_input(400)
    record = converter.convert(inputs, parameters)
    stored = np.concatenate([[0.0, 0.0], record.stored])
    gain1 = np.where(np.arange(len(inputs)) % 2 == 0, parameters.g1a, parameters.g1b)
    injection = (2 * parameters.g2 * stored[1:-1] - gain1 * stored[:-2]) / parameters.ratio
    assert np.allclose(record.signals, inputs + injection, atol=1e-12)


def test_stored_error_is_the_code_error_when_ideal():
    inputs = white_input(400)
    record = converter.convert(inputs, Parameters())
    shaped = record.stored[2:] - 2 * record.stored[1:-1] + record.stored[:-2]
    assert np.allclose(record.codes[2:] * HALF_LSB, inputs[2:] - shaped, atol=1e-12)


def test_ratio_error_leaks_the_residue_unshaped():
    parameters = Parameters(ratio=1.02, g2=1.02, g1a=1.02, g1b=1.02)
    inputs = white_input(400)
    record = converter.convert(inputs, parameters)
    shaped = record.stored[2:] - 2 * record.stored[1:-1] + record.stored[:-2]
    leak = (1 - parameters.ratio) * record.residues[2:]
    assert np.allclose(record.codes[2:] * HALF_LSB, inputs[2:] - shaped - leak, atol=1e-12)


# SHAPED NOISE

def test_ideal_converter_meets_the_quantization_limit_of_its_ntf():
    inputs = white_input()
    codes = converter.convert(inputs, Parameters()).codes
    ratio = in_band_error_power(codes, inputs) / shaped_quantization_power()
    assert 10 * math.log10(ratio) == pytest.approx(0, abs=1)


@pytest.mark.parametrize("ratio", [0.98, 1.02])
def test_ratio_error_adds_the_residue_power_over_osr(ratio):
    inputs = white_input()
    parameters = Parameters(ratio=ratio, g2=ratio, g1a=ratio, g1b=ratio)
    codes = converter.convert(inputs, parameters).codes
    expected = shaped_quantization_power() + (1 - ratio) ** 2 * UNIT ** 2 / 3 / OSR
    assert 10 * math.log10(in_band_error_power(codes, inputs) / expected) == pytest.approx(0, abs=1)


def test_g2_error_moves_the_ntf_zero_to_its_angle():
    # NTF = 1 - 2 G2 z^-1 + z^-2 has its zeros at exp(+-j theta), cos(theta) = G2
    notch = 400e3
    gain2 = math.cos(2 * math.pi * notch / converter.RATE)
    inputs = white_input(1 << 16)
    codes = converter.convert(inputs, Parameters(g2=gain2)).codes
    frequency, density = signal.welch(codes * HALF_LSB - inputs, fs=converter.RATE, nperseg=1024)
    window = (frequency > 100e3) & (frequency < 1.5e6)
    found = frequency[window][np.argmin(density[window])]
    assert found == pytest.approx(notch, abs=2 * converter.RATE / 1024)


def test_straight_k1_or_crossed_k2_loses_the_shaping():
    assert runs.sine_sndr(Parameters(g1a=-1.0, g1b=-1.0), seed=1) < 70
    assert runs.sine_sndr(Parameters(g2=-1.0), seed=1) < 60


def test_white_sampling_noise_lands_in_band_over_osr():
    sndr = runs.sine_sndr(Parameters(array_noise_v=100e-6), seed=7)
    expected = 10 * math.log10(runs.AMPLITUDE ** 2 / 2 / (100e-6 ** 2 / OSR))
    assert sndr == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("k2, k1", [(100e-6, 0.0), (0.0, 200e-6)])
def test_pair_noise_reaches_the_output_through_its_injection_weight(k2, k1):
    # K2 injects twice its stored noise and K1 once, and neither is shaped
    sndr = runs.sine_sndr(Parameters(k2_noise_v=k2, k1_noise_v=k1), seed=7)
    expected = 10 * math.log10(runs.AMPLITUDE ** 2 / 2 / ((4 * k2 ** 2 + k1 ** 2) / OSR))
    assert sndr == pytest.approx(expected, abs=0.5)


def test_integrator_noise_is_not_shaped():
    sndr = runs.sine_sndr(Parameters(integ_noise_v=100e-6), seed=7)
    expected = 10 * math.log10(runs.AMPLITUDE ** 2 / 2 / (100e-6 ** 2 / OSR))
    assert sndr == pytest.approx(expected, abs=0.5)


def test_comparator_noise_is_shaped():
    assert runs.sine_sndr(Parameters(fe_noise_v=1e-3, be_noise_v=2e-3), seed=7) > 95


# COMPARATOR OFFSETS

def test_positive_fe_offset_lowers_the_input_of_a_positive_decision():
    # trips at TP - TN = offset, so at the input at -offset / alpha = -20 mV
    late = converter.convert([-0.015], Parameters(fe_offset_v=0.010, alpha=0.5)).residues[0]
    early = converter.convert([-0.015], Parameters(fe_offset_v=-0.010, alpha=0.5)).residues[0]
    assert late == pytest.approx(-0.015 - UNIT)
    assert early == pytest.approx(-0.015 + UNIT)


@pytest.mark.parametrize("offset, low, high", [(9.375e-3, -1.5, -0.5), (-9.375e-3, 0.5, 1.5)])
def test_be_offset_centres_the_stored_error_at_minus_its_input_value(offset, low, high):
    # one LSB on the BE top plates is one LSB_10 at the input, so the error sits about -1 LSB
    stored = converter.convert(white_input(400), Parameters(be_offset_v=offset)).stored / LSB
    assert np.all((stored >= low - 1e-9) & (stored < high + 1e-9))


def test_fe_offset_inside_the_back_end_range_costs_no_sndr():
    # 6 mV at the comparator is 11.25 mV at the input, so the residue stays within 30 mV of the
    # BE's 37.5 mV
    clean = runs.sine_sndr(Parameters(), seed=1)
    assert runs.sine_sndr(Parameters(fe_offset_v=0.006), seed=1) == pytest.approx(clean, abs=1)
    assert runs.sine_sndr(Parameters(fe_offset_v=-0.006), seed=1) == pytest.approx(clean, abs=1)


# FRONT-END MISMATCH

def test_rotation_moves_element_mismatch_out_of_band():
    # 0.166% a unit, the sigma of a 16 fF MIM unit, on four draws
    rotated, fixed = [], []
    for draw in range(4):
        rng = np.random.default_rng(draw)
        units = {group: size + 0.00166 * math.sqrt(size) * rng.standard_normal()
                 for group, size in converter.NOMINAL_UNITS.items()}
        rotated.append(runs.sine_sndr(Parameters(fe_units=units), seed=1))
        fixed.append(runs.sine_sndr(Parameters(fe_units=units, rotate=False), seed=1))
    assert min(rotated) > min(fixed) + 6


# SPECTRUM

def test_spectrum_reads_a_tone_and_white_noise():
    count, cycles = 1 << 14, 128
    rng = np.random.default_rng(5)
    values = 0.5 * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3) + 1e-3 * rng.standard_normal(count)
    tone, noise = spectrum.in_band(values, cycles)
    assert tone == pytest.approx(0.125, rel=0.01)
    assert noise == pytest.approx(1e-6 / OSR, rel=0.1)


def test_spectrum_refuses_a_bin_outside_the_band():
    with pytest.raises(converter.ModelError):
        spectrum.sndr_db(np.sin(np.arange(4096)), 200)


def test_spectrum_refuses_garbled_records():
    values = np.sin(2 * np.pi * 8 * np.arange(4096) / 4096)
    values[17] = np.nan
    with pytest.raises(converter.ModelError):
        spectrum.sndr_db(values, 8)
    with pytest.raises(converter.ModelError):
        spectrum.sndr_db(values[:32], 1)


def test_parameters_refuse_a_missing_weight_or_a_nan():
    units = dict(converter.NOMINAL_UNITS)
    del units["r2"]
    with pytest.raises(converter.ModelError):
        converter.convert([0.1], Parameters(fe_units=units))
    with pytest.raises(converter.ModelError):
        converter.convert([0.1], Parameters(g2=float("nan")))


def test_spectrum_level_of_a_full_scale_tone_is_zero_dbfs():
    values = converter.FULL_SCALE * np.sin(2 * np.pi * 64 * np.arange(4096) / 4096)
    levels = spectrum.levels_dbfs(values, converter.FULL_SCALE)
    assert 10 * np.log10(np.sum(10 ** (levels[63:66] / 10))) == pytest.approx(0, abs=0.01)
