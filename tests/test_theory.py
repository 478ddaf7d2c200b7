"""Closed forms of the modulator"""

import math

import numpy as np
import pytest

from gurds import theory


def test_peak_snr_equals_the_hand_value():
    peak = theory.peak_snr_db()
    print(f"eq. 2.11 at 3 bits and OSR 32: {peak:.4f} dB")
    assert abs(peak - 82.19) < 0.01


def test_peak_snr_from_signal_and_noise_power():
    ratio = theory.full_scale_power() / theory.quantisation_noise()
    assert 10 * math.log10(ratio) == pytest.approx(theory.peak_snr_db(), abs=1e-9)


def test_full_scale_is_eight_sevenths_of_vref():
    assert theory.STEP == pytest.approx(2 / 7, abs=1e-15)
    assert theory.full_scale_power() == pytest.approx((8 / 7) ** 2 / 2, rel=1e-12)
    assert theory.level_shift_db(8 / 7) == pytest.approx(0, abs=1e-12)
    assert theory.level_shift_db(1.0) == pytest.approx(-20 * math.log10(8 / 7), abs=1e-12)


def test_band_integral_of_the_ideal_ntf_equals_eq_2_9():
    fraction = theory.band_power(theory.IDEAL[3])
    print(f"integral of |NTF3|^2 over the band {fraction:.6e}, eq. 2.9 bracket {theory.noise_fraction():.6e}")
    assert fraction == pytest.approx(theory.noise_fraction(), rel=1e-9)


@pytest.mark.parametrize("node", ["stf", 1, 2, 3, 4])
def test_general_forms_reduce_to_eqs_2_4_to_2_8(node):
    general = theory.impulse(theory.transfer_functions()[node], 32)
    ideal = theory.impulse(theory.IDEAL[node], 32)
    assert np.max(np.abs(general - ideal)) < 1e-15


def test_hand_values_at_a_gain_of_10():
    gain, pole = theory.integrator(0.5, 10)
    print(f"A = 10, Cs/Ci = 0.5: gain {gain:.6f}, pole {pole:.6f}")
    assert gain == pytest.approx(0.434783, abs=5e-7)
    assert pole == pytest.approx(0.956522, abs=5e-7)
    alpha, beta = theory.alpha_beta(0.5, 10)
    assert alpha == pytest.approx(0.869565, abs=5e-7)
    assert beta == pytest.approx(0.956522, abs=5e-7)


def test_hand_values_of_eq_3_6_with_mismatch():
    # G = 0.5, A = 10, epsilon = 0.1: Cs/Ci = 0.45, denominator 1 + 1.45/10 = 1.145
    gain, pole = theory.integrator(0.5, 10, 0.1)
    assert gain == pytest.approx(0.45 / 1.145, abs=1e-12)
    assert pole == pytest.approx(1.1 / 1.145, abs=1e-12)
    assert theory.integrator(2.0, math.inf, -0.1) == pytest.approx((2.2, 1.0), abs=1e-15)


def test_an_ideal_integrator_has_its_nominal_gain_and_a_unit_pole():
    assert theory.integrator(0.5) == (0.5, 1.0)
    assert theory.integrator(2.0) == (2.0, 1.0)


@pytest.mark.parametrize("gain", [0, -10, math.nan, None, "100"])
def test_a_gain_that_is_not_positive_fails(gain):
    with pytest.raises(theory.TheoryError, match="OTA gain"):
        theory.integrator(0.5, gain)


@pytest.mark.parametrize("ratio", [0, -0.5, math.nan, None])
def test_a_ratio_that_is_not_positive_fails(ratio):
    with pytest.raises(theory.TheoryError, match="Cs/Ci"):
        theory.integrator(ratio, 100)


@pytest.mark.parametrize("mismatch", [1.0, -1.0, math.nan, math.inf, None])
def test_a_mismatch_outside_the_open_unit_range_fails(mismatch):
    with pytest.raises(theory.TheoryError, match="mismatch"):
        theory.integrator(0.5, 100, mismatch)


def test_a_mismatch_just_inside_the_range_passes():
    gain, pole = theory.integrator(0.5, math.inf, 0.999)
    assert gain == pytest.approx(0.0005, rel=1e-9)
    assert pole == 1.0


def test_ideal_snr_against_eq_2_11_with_the_level_shift():
    for level in (-40, -6):
        amplitude = 10 ** (level / 20)
        expected = theory.peak_snr_db() + theory.level_shift_db(amplitude)
        assert theory.snr_db(amplitude) == pytest.approx(expected, abs=1e-6)


def test_finite_gain_raises_the_band_noise():
    ideal = theory.snr_db(0.5, frequency=127 / 16384)
    finite = theory.snr_db(0.5, theory.integrator(0.5, 10), theory.integrator(2.0, 10), frequency=127 / 16384)
    print(f"SQNR at -6 dBFS: {ideal:.2f} dB ideal, {finite:.2f} dB with A = 10")
    assert 10 < ideal - finite < 15
