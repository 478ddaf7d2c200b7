"""Error sources of the model against hand calculations"""

import math

import numpy as np
import pytest

from gurds import spectrum, study, theory
from gurds.modulator import LEVELS, Modulator, ModulatorError, dwa_selects, fixed_selects, tone

# Hand constants, written out so that a slip in gurds.theory cannot move both sides
K = 1.380649e-23
ROOM = 300.15
VREF = 0.5
SIDE = 0.25
OSR = 32
FS = 40e6
POINTS = 16384
BAND = POINTS // 64


def band_noise(output):
    """In-band power of a record of noise under a periodic Hann window, bins 1 to N/64."""
    points = len(output)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    power = 2 * np.abs(np.fft.rfft(output * window)) ** 2 / (points * np.sum(window ** 2))
    return float(np.sum(power[1:points // 64 + 1]))


def linear_noise(modulator, dies=16, points=POINTS, x=None):
    """Mean in-band noise of the linear loop at zero input over several dies."""
    x = np.zeros(points) if x is None else x
    return np.mean([band_noise(modulator.run(x, quantizer=False, die=die).output) for die in range(dies)])


# NTF2 = 2 z^-1 (1 - z^-1): mean of |NTF2|^2 over the band, relative to white noise over Nyquist
NTF2_BAND = 8 / math.pi * (math.pi / OSR - math.sin(math.pi / OSR))


# kT/C noise

def test_ktc_variance_by_hand():
    # 4 kT/C for 20 fF at 27 C: two phases in each of two half circuits
    hand = 4 * K * ROOM / 20e-15
    print(f"4 kT/C at 20 fF and 27 C: {hand:.4e} V^2, gurds.theory {theory.ktc_variance(20e-15, 27.0):.4e} V^2")
    assert hand == pytest.approx(8.2878e-7, rel=1e-4)
    assert theory.ktc_variance(20e-15, 27.0) == pytest.approx(hand, rel=1e-12)
    assert theory.ktc_variance(20e-15, 85.0) / theory.ktc_variance(20e-15, -40.0) == pytest.approx(358.15 / 233.15)


@pytest.mark.parametrize("stage", [1, 2])
def test_ktc_in_band_noise_of_the_linear_loop(stage):
    cs = 20e-15
    variance = 4 * K * ROOM / cs / VREF ** 2
    expected = variance / OSR if stage == 1 else variance * NTF2_BAND
    simulated = linear_noise(Modulator(**{f"cs{stage}": cs}))
    ratio_db = 10 * math.log10(simulated / expected)
    print(f"kT/C of 20 fF in integrator {stage}: {simulated:.4e} simulated, {expected:.4e} by hand "
          f"(VREF^2), {ratio_db:+.2f} dB")
    assert abs(ratio_db) < 0.3


def test_ktc_in_band_noise_of_the_quantized_loop():
    # With 20 fF the kT/C noise lies about 14 dB over the quantisation noise, which is taken off
    cs = 20e-15
    expected = 4 * K * ROOM / cs / VREF ** 2 / OSR
    frequency = spectrum.coherent_frequency(127, POINTS)
    x = tone(10 ** (-6 / 20), 127, POINTS)
    quantisation = spectrum.analyse(spectrum.levels(Modulator().run(x).codes), frequency).noise_power
    total = np.mean([spectrum.analyse(spectrum.levels(Modulator(cs1=cs).run(x, die=die).codes),
                                      frequency).noise_power for die in range(8)])
    simulated = total - quantisation
    ratio_db = 10 * math.log10(simulated / expected)
    print(f"kT/C of 20 fF at -6 dBFS: {total:.4e} in band less {quantisation:.4e} of quantisation, "
          f"{simulated:.4e} against {expected:.4e} by hand, {ratio_db:+.2f} dB")
    assert abs(ratio_db) < 0.5


# Clock jitter

def test_jitter_of_a_full_scale_tone():
    # Linear loop, because a full-scale tone overloads the quantizer; the difference of two
    # runs with the same tone leaves only the jitter error through NTF1
    sigma, cycles = 1e-9, 127
    frequency = cycles * FS / POINTS
    x = tone(1.0, cycles, POINTS)
    powers = []
    for die in range(8):
        clean = Modulator().run(x, quantizer=False, die=die).output
        jittered = Modulator(jitter=sigma).run(x, quantizer=False, die=die).output
        powers.append(band_noise(jittered - clean))
    simulated = float(np.mean(powers))
    hand = (2 * math.pi * frequency * 1.0 * sigma) ** 2 / 2 / OSR
    ratio_db = 10 * math.log10(simulated / hand)
    print(f"jitter 1 ns on a full-scale tone at {frequency / 1e3:.1f} kHz: {simulated:.4e} simulated, "
          f"(2 pi f A sigma)^2 / 2 / OSR = {hand:.4e}, {ratio_db:+.2f} dB")
    assert hand == pytest.approx(5.93e-8, rel=1e-2)
    assert theory.jitter_noise(1.0, frequency, sigma) == pytest.approx(hand, rel=1e-12)
    assert abs(ratio_db) < 0.3


def test_slope_of_a_coherent_tone():
    x = tone(0.5, 127, 4096)
    exact = 0.5 * 2 * np.pi * 127 * FS / 4096 * np.cos(2 * np.pi * 127 * np.arange(4096) / 4096)
    from gurds.modulator import slope
    assert np.max(np.abs(slope(x) - exact)) < 1e-6 * np.max(np.abs(exact))


# OTA thermal noise

# 20 nV/sqrt(Hz) at GBW 220 MHz and beta 0.627: sigma^2 = density^2 pi/2 beta GBW
OTA_DENSITY = 20e-9
OTA_GBW = 220e6
OTA_BETA = 0.627
OTA_VARIANCE = 8.667026e-8
OTA_LIMIT_DB = 0.3


def test_sampled_ota_variance_by_hand():
    assert OTA_DENSITY ** 2 * math.pi / 2 * OTA_BETA * OTA_GBW == pytest.approx(OTA_VARIANCE, rel=1e-6)
    assert theory.sampled_ota_variance(OTA_DENSITY, OTA_GBW, OTA_BETA) == pytest.approx(OTA_VARIANCE, rel=1e-6)
    assert math.sqrt(OTA_VARIANCE) == pytest.approx(294.40e-6, rel=1e-4)


def ota_reading(stage, rms):
    """Simulated in-band power of the OTA source against the hand value, in dB."""
    expected = OTA_VARIANCE / VREF ** 2 / OSR
    if stage == 2:
        expected *= NTF2_BAND * OSR
    simulated = linear_noise(Modulator(**{f"ota_rms{stage}": rms}))
    return simulated, expected, 10 * math.log10(simulated / expected)


@pytest.mark.parametrize("stage", [1, 2])
def test_ota_noise_against_the_sampled_summing_node(stage):
    # The sampled rms goes to the integrator input with a gain of 1
    simulated, expected, ratio_db = ota_reading(stage, math.sqrt(OTA_VARIANCE))
    print(f"OTA noise of {math.sqrt(OTA_VARIANCE) * 1e6:.1f} uV rms a sample in integrator {stage}: "
          f"{simulated:.4e} simulated, {expected:.4e} by hand, {ratio_db:+.2f} dB")
    if stage == 1:
        assert expected == pytest.approx(1.083378e-8, rel=1e-6)
    assert abs(ratio_db) < OTA_LIMIT_DB


def test_noise_gain_slip_fails_the_hand_check():
    # Scale the sample by the noise gain (Cs + Ci)/Cs = 3 of integrator 1, as the old referral did
    simulated, expected, ratio_db = ota_reading(1, 3 * math.sqrt(OTA_VARIANCE))
    print(f"OTA noise times the noise gain of 3: {ratio_db:+.2f} dB from the hand value")
    assert ratio_db == pytest.approx(10 * math.log10(9), abs=OTA_LIMIT_DB)
    assert abs(ratio_db) > OTA_LIMIT_DB


# Slew rate and linear settling

SLEW = 50e6
TAU = 1e-9
PERIOD = 12e-9


def eq_3_3(step):
    """Eq. 3.3 evaluated directly, per output, in V."""
    slewing = step / SLEW - TAU
    if step <= SLEW * TAU:
        return step * math.exp(-PERIOD / TAU)
    if slewing >= PERIOD:
        return step - SLEW * PERIOD
    return (step - SLEW * slewing) * math.exp(-(PERIOD - slewing) / TAU)


def first_step_error(step_per_side, sign=1.0):
    """Error left after the first phase of integrator 1, from a loop run, in V per output."""
    # v1 starts at 0 and the linear loop feeds back 0 in the first sample, so v1 steps by 0.5 x0
    x0 = sign * step_per_side / SIDE / 0.5
    record = Modulator(slew1=SLEW, tau1=TAU, phase_time=PERIOD).run([x0, 0.0], quantizer=False)
    target = 0.5 * x0
    return (target - record.v1[1]) * SIDE * sign, record.v1[1], target


@pytest.mark.parametrize("step,branch,hand", [
    (0.03, "linear", 0.03 * math.exp(-12)),
    (0.2, "slewing then linear", 0.05 * math.exp(-9)),
    (0.7, "slewing", 0.1),
])
def test_each_branch_of_eq_3_3(step, branch, hand):
    error, settled, target = first_step_error(step)
    print(f"step {step} V per output: {branch}, error {error:.6e} V from the loop, {eq_3_3(step):.6e} V "
          f"direct, {hand:.6e} V by hand")
    assert theory.settling_error(step, SLEW, TAU, PERIOD)[1] == branch
    assert error == pytest.approx(eq_3_3(step), rel=1e-6)
    assert error == pytest.approx(hand, rel=1e-6)
    assert 0 < settled < target


def test_a_negative_step_falls_short_by_the_same_error():
    error, settled, target = first_step_error(0.2, sign=-1.0)
    assert error == pytest.approx(eq_3_3(0.2), rel=1e-6)
    assert target < settled < 0


def test_slewing_starts_at_slew_times_tau():
    boundary = SLEW * TAU
    below = theory.settling_error(boundary * (1 - 1e-6), SLEW, TAU, PERIOD)
    above = theory.settling_error(boundary * (1 + 1e-6), SLEW, TAU, PERIOD)
    print(f"boundary {boundary * 1e3:.1f} mV per output: {below[1]} below, {above[1]} above, "
          f"errors {below[0]:.6e} and {above[0]:.6e} V")
    assert below[1] == "linear" and above[1] == "slewing then linear"
    assert above[0] == pytest.approx(below[0], rel=1e-5)

    # Slewing alone fills the phase at slew (T + tau)
    end = SLEW * (PERIOD + TAU)
    assert theory.settling_error(end * (1 - 1e-6), SLEW, TAU, PERIOD)[1] == "slewing then linear"
    assert theory.settling_error(end * (1 + 1e-6), SLEW, TAU, PERIOD)[1] == "slewing"


def test_time_constant_by_hand():
    # 280 MHz at a feedback factor of 0.63
    assert theory.time_constant(280e6, 0.63) == pytest.approx(0.9022e-9, rel=1e-3)
    with pytest.raises(theory.TheoryError):
        theory.time_constant(280e6, 1.001)


# Clipping

def test_a_state_past_its_range_is_held_at_the_range():
    x = tone(10 ** (-1 / 20), 127, 4096)
    free = Modulator().run(x)
    held = Modulator(clip1=0.9, clip2=1.0).run(x)
    print(f"unclipped v1 peaks {np.max(np.abs(free.v1)):.3f}, v2 {np.max(np.abs(free.v2)):.3f}; "
          f"clipped at 0.9 and 1.0")
    assert np.max(np.abs(free.v1)) > 0.9 and np.max(np.abs(free.v2)) > 1.0
    assert np.max(np.abs(held.v1)) == 0.9 and np.max(np.abs(held.v2)) == 1.0
    assert np.sum(np.abs(held.v1) == 0.9) > 10 and np.sum(np.abs(held.v2) == 1.0) > 10


def test_a_range_that_is_never_reached_changes_nothing():
    x = tone(0.5, 127, 4096)
    assert np.array_equal(Modulator().run(x).codes, Modulator(clip1=1.5, clip2=2.0, clip_quantizer=2.0).run(x).codes)


def test_a_clipped_quantizer_input_gives_the_end_codes():
    def code(value):
        return int(Modulator(clip_quantizer=0.5).run([0.0], inject={3: [value]}).codes[0])

    # Thresholds at +-2/7 lie inside the range of 0.5, those at +-4/7 outside it
    assert [code(v) for v in (5.0, -5.0, 0.5, -0.5, 0.4, 0.2)] == [5, 2, 5, 2, 5, 4]


def test_sndr_collapses_past_the_overload_level():
    ideal_peak, ideal_curve = study.peak_level(Modulator(), levels=(-3.0, -1.0, 0.0, 1.0))
    clipped = Modulator(clip1=1.0, clip2=1.0, clip_quantizer=1.0)
    below = study.averaged_sndr(clipped, -6)
    past = study.averaged_sndr(clipped, ideal_peak + 1)
    ideal_below = study.averaged_sndr(Modulator(), -6)
    print(f"ideal loop peaks at {ideal_peak} dBFS ({', '.join(f'{v:.1f}' for v in ideal_curve)}); clipped at "
          f"+-VREF: {below:.1f} dB at -6 dBFS against {ideal_below:.1f} dB, {past:.1f} dB at {ideal_peak + 1} dBFS")
    assert ideal_peak == -1.0
    assert abs(below - ideal_below) < 0.5
    assert past < max(ideal_curve) - 20


# DAC unit mismatch

def unit_errors(seed=8, sigma=0.01, zero_mean=False):
    draws = np.random.default_rng(seed).normal(0, sigma, (2, 2, 7))
    if zero_mean:
        draws -= draws.mean(axis=(1, 2), keepdims=True)
    return draws


def dac_from_states(record):
    """DAC levels of both integrators, read back from the ideal integrator recurrences."""
    dac1 = record.input[:-1] - np.diff(record.v1) / 0.5
    dac2 = record.v1[:-1] - np.diff(record.v2) / 2.0
    return dac1, dac2


@pytest.mark.parametrize("selection", ["fixed", "dwa"])
def test_dac_error_is_the_sum_over_the_selected_units(selection):
    errors = unit_errors()
    record = Modulator(unit_errors=errors.tolist(), selection=selection).run(tone(0.5, 127, 2048))
    codes = record.codes[:-1]
    selects = fixed_selects(codes) if selection == "fixed" else dwa_selects(codes)[0]
    for stage, dac in enumerate(dac_from_states(record)):
        # Unit k of each half goes to one reference or the other, each worth (1 + error) / 7
        weights = 1 + (errors[stage, 0] + errors[stage, 1]) / 2
        direct = np.sum(np.where(selects, weights, -weights), axis=1) / 7
        ideal = np.array(LEVELS)[codes]
        largest = np.max(np.abs(dac - direct))
        print(f"{selection}, integrator {stage + 1}: DAC error up to {np.max(np.abs(dac - ideal)):.2e}, "
              f"against the direct sum {largest:.1e}")
        assert largest < 1e-12
        assert np.max(np.abs(dac - ideal)) > 1e-3


def test_unit_draws_follow_the_kit_sigma():
    modulator = Modulator(unit_area=32.0, seed=3)
    draws = np.array([modulator.unit_draws(die) for die in range(400)])
    sigma = float(np.std(draws))
    combined = float(np.std(np.array([modulator.dac_errors(die) for die in range(400)])))
    print(f"unit sigma {sigma:.5f} over 400 dies (kit 1 %/sqrt(32) = {0.01 / math.sqrt(32):.5f}), "
          f"differential {combined:.5f}")
    assert sigma == pytest.approx(0.01 / math.sqrt(32), rel=0.05)
    assert combined == pytest.approx(0.01 / math.sqrt(32) / math.sqrt(2), rel=0.05)
    assert np.array_equal(modulator.unit_draws(5), Modulator(unit_area=32.0, seed=3).unit_draws(5))
    assert not np.array_equal(modulator.unit_draws(5), modulator.unit_draws(6))


def test_unit_sigma_and_capacitance_by_hand():
    # 32 um2 square: 48 fF of area and 4 x 5.657 um of perimeter at 40 aF/um
    assert theory.unit_sigma(32) == pytest.approx(0.0017678, rel=1e-4)
    assert theory.cmim_capacitance(32) == pytest.approx(48.905e-15, rel=1e-4)


def error_slope(selection):
    """Slope of the DAC error spectrum of integrator 1 over the band, in dB per decade."""
    x = tone(10 ** (-6 / 20), 61, POINTS)
    errors = unit_errors(zero_mean=True)
    record = Modulator(unit_errors=errors.tolist(), selection=selection).run(x)
    dac1, _ = dac_from_states(record)
    error = dac1 - np.array(LEVELS)[record.codes[:-1]]
    error = np.append(error, error[0])
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(POINTS) / POINTS)
    power = np.abs(np.fft.rfft(error * window)) ** 2

    # Octaves from bin 4 to the band edge, without the signal lobe
    centres, levels = [], []
    low = 4
    while low * 2 <= BAND:
        bins = [k for k in range(low, 2 * low) if abs(k - 61) > 2]
        centres.append(math.log10(math.sqrt(low * 2 * low)))
        levels.append(10 * math.log10(np.mean(power[bins])))
        low *= 2
    return float(np.polyfit(centres, levels, 1)[0]), levels


def test_dwa_shapes_the_unit_errors_at_20_db_per_decade():
    dwa, dwa_levels = error_slope("dwa")
    fixed, fixed_levels = error_slope("fixed")
    print(f"DAC error over the band: DWA {dwa:.1f} dB/decade ({', '.join(f'{v:.1f}' for v in dwa_levels)}), "
          f"fixed {fixed:.1f} dB/decade ({', '.join(f'{v:.1f}' for v in fixed_levels)})")
    assert 15 < dwa < 25
    assert abs(fixed) < 10


def test_an_extra_sample_of_delay_makes_the_loop_unstable():
    # A DWA register on the strobe delays both DACs by one more sample
    poles = np.abs(np.roots([1, -2, 3, -1]))
    print(f"poles with one more sample of delay: {', '.join(f'{p:.3f}' for p in poles)}")
    assert max(poles) == pytest.approx(1.52, abs=0.005)


# Runs over dies

def test_dies_at_once_equal_their_own_runs():
    modulator = study.every_source()
    x = tone(10 ** (-3 / 20), 127, 2048)
    records = modulator.run_dies(x, (0, 4, 9))
    for row, die in enumerate(records.dies):
        single = modulator.run(x, die=die)
        assert np.array_equal(records.codes[row], single.codes)
        assert records.peak1[row] == pytest.approx(np.max(np.abs(single.v1)), abs=1e-12)
        assert records.peak2[row] == pytest.approx(np.max(np.abs(single.v2)), abs=1e-12)
    assert not np.array_equal(records.codes[0], records.codes[1])
    print(f"3 dies with every source on equal their own runs over {len(x)} codes")


@pytest.mark.parametrize("dies", [(), (-1,)])
def test_a_bad_die_list_fails(dies):
    with pytest.raises(ModulatorError):
        Modulator().run_dies(np.zeros(64), dies)


# Settings at and past their limits

@pytest.mark.parametrize("settings", [
    {"cs1": 0.0}, {"cs2": -1e-15}, {"cs1": math.inf}, {"temperature": -273.15}, {"temperature": math.nan},
    {"jitter": -1e-15}, {"ota_rms1": -1e-12}, {"ota_rms2": "10u"}, {"slew1": 0.0}, {"slew2": math.nan},
    {"tau1": -1e-15}, {"tau2": math.inf}, {"phase_time": 0.0}, {"clip1": 0.0}, {"clip2": -1.0},
    {"clip_quantizer": math.nan}, {"unit_area": 0.0}, {"selection": "thermometer"}, {"seed": -1},
    {"unit_errors": [[[0.0] * 7] * 2]}, {"unit_errors": [[[0.0] * 7] * 2, [[0.0] * 6 + [1.0]] * 2]},
    {"unit_errors": [[[0.0] * 7] * 2] * 2, "unit_area": 32.0}, {"unit_errors": "garbled"},
])
def test_a_setting_past_its_limit_fails(settings):
    with pytest.raises(ModulatorError):
        Modulator(**settings).run(np.zeros(8))


@pytest.mark.parametrize("settings", [
    {"cs1": 1e-18}, {"temperature": -273.14}, {"jitter": 0.0}, {"slew1": 1e-3}, {"tau1": 0.0},
    {"clip1": 1e-9}, {"unit_area": 1e-3}, {"selection": "fixed"}, {"seed": 0},
    {"unit_errors": [[[0.0] * 7] * 2, [[0.0] * 6 + [0.999]] * 2]},
])
def test_a_setting_just_inside_its_limit_runs(settings):
    Modulator(**settings).run(np.zeros(8))


def test_unit_errors_need_the_quantizer():
    with pytest.raises(ModulatorError, match="quantizer"):
        Modulator(unit_area=32.0).run(np.zeros(8), quantizer=False)


# Study helpers

@pytest.mark.parametrize("values", [[70.0, 60.0, 65.0], [60.0, 70.0, 65.0], [65.0, 70.0, 60.0]])
def test_spread_takes_the_least_in_any_order(values):
    median, fifth, three_sigma, least = study.spread(values)
    assert median == 65.0 and least == 60.0
    assert least <= three_sigma <= fifth <= median


@pytest.mark.parametrize("values", [[], [70.0, math.nan], None, [[70.0, 60.0]], ["a"]])
def test_spread_refuses_garbled_readings(values):
    with pytest.raises((ValueError, TypeError)):
        study.spread(values)


def test_design_cs_from_the_sizing():
    # 7 units of 32 um2
    assert study.design_cs() == pytest.approx(7 * 48.905e-15, rel=1e-4)


def test_a_short_yield_study_gives_its_rows():
    rows = study.yield_study(areas=(32.0,), dies=3, levels=(-3.0,), progress=print)
    assert [row[:3] for row in rows] == [(32.0, "fixed", -3.0), (32.0, "dwa", -3.0)]
    for row in rows:
        assert row[6] <= row[5] <= row[4] <= row[3]


@pytest.mark.parametrize("dies", ["0", "-5"])
def test_the_yield_command_refuses_a_count_under_one(capsys, dies):
    from gurds.__main__ import main
    assert main(["yield", "--dies", dies]) == 1
    assert "--dies" in capsys.readouterr().err


def test_peak_level_takes_the_largest_sndr_in_either_order():
    # The peak is the level of the largest SNDR, whichever order the levels come in
    ideal = Modulator()
    forward = study.peak_level(ideal, levels=(-6.0, -1.0))
    backward = study.peak_level(ideal, levels=(-1.0, -6.0))
    assert forward[0] == backward[0] == -1.0


@pytest.mark.parametrize("slew,tau", [(SLEW, TAU), (SLEW, 0.0), (math.inf, TAU)])
def test_dies_at_once_settle_as_eq_3_3_in_every_branch(slew, tau):
    # Steps from 1 mV to 1 V per output in both senses, so each branch is taken
    from gurds.modulator import SIDE as side, _settled, _settled_array
    sizes = np.concatenate((np.geomspace(1e-3, 1.0, 40), -np.geomspace(1e-3, 1.0, 40))) / side
    old = np.linspace(-0.3, 0.3, len(sizes))
    arrays = _settled_array(old, old + sizes, slew, tau, PERIOD)
    singles = np.array([_settled(a, a + b, slew, tau, PERIOD) for a, b in zip(old, sizes)])
    branches = {theory.settling_error(abs(b) * side, slew, tau, PERIOD)[1] for b in sizes}
    print(f"slew {slew:g} V/s, tau {tau:g} s: branches {sorted(branches)}, "
          f"largest difference {np.max(np.abs(arrays - singles)):.1e}")
    assert np.max(np.abs(arrays - singles)) < 1e-12
    if slew < math.inf and tau > 0:
        assert branches == {"linear", "slewing then linear", "slewing"}


@pytest.mark.parametrize("call", [
    lambda: theory.ktc_variance(0.0), lambda: theory.ktc_variance(20e-15, -273.15),
    lambda: theory.ktc_variance("20f"), lambda: theory.cmim_capacitance(0.0), lambda: theory.unit_sigma(math.nan),
    lambda: theory.sampled_ota_variance(-1e-9, 1e8, 0.5), lambda: theory.sampled_ota_variance(1e-9, 0.0, 0.5),
    lambda: theory.sampled_ota_variance(1e-9, 1e8, 0.0), lambda: theory.sampled_ota_variance(1e-9, 1e8, 1.5),
    lambda: theory.time_constant(0.0, 0.5), lambda: theory.time_constant(1e8, 0.0),
    lambda: theory.settling_error(math.nan, SLEW, TAU), lambda: theory.settling_error(0.1, 0.0, TAU),
    lambda: theory.settling_error(0.1, SLEW, -1e-15), lambda: theory.settling_error(0.1, SLEW, TAU, 0.0),
    lambda: theory.settling_error("0.1", SLEW, TAU), lambda: theory.jitter_noise(1.0, 3e5, -1e-12),
    lambda: theory.jitter_noise(None, 3e5, 1e-12), lambda: theory.jitter_noise(1.0, 3e5, 1e-12, 0),
])
def test_a_closed_form_refuses_a_bad_input(call):
    with pytest.raises(theory.TheoryError):
        call()


def test_a_closed_form_takes_inputs_just_inside_its_limits():
    assert theory.ktc_variance(1e-18, -273.14) > 0
    assert theory.sampled_ota_variance(0.0, 1e8, 1.0) == 0.0
    assert theory.time_constant(1e8, 1.0) > 0
    assert theory.settling_error(0.0, SLEW, 0.0) == (0.0, "linear")
    assert theory.jitter_noise(0.0, 0.0, 0.0) == 0.0


def test_peak_level_fails_where_no_level_holds_a_tone():
    with pytest.raises(spectrum.NoTone, match="any level"):
        study.peak_level(Modulator(), levels=(-200.0, -190.0))
