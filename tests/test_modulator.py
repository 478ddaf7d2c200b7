"""Behavioural loop against the paper"""

import math

import numpy as np
import pytest

from gurds import spectrum, study, theory
from gurds.modulator import LEVELS, Modulator, ModulatorError, tone

GAINS = [10, 100, 1e3, 1e4, 1e5, 1e6]
RATIOS = [0.25, 0.5, 2.0]


def pulse(length, at=0):
    values = np.zeros(length)
    values[at] = 1.0
    return values


# Eq. 3.9 and eq. 3.8 written out, with G alpha and beta of each integrator
def eq_3_9(a1, b1, a2, b2):
    numerator = [1, -(b1 + b2), b1 * b2]
    denominator = [1, -(b1 + b2 - a2), b1 * b2 + a1 * a2 - b1 * a2]
    return numerator, denominator


def eq_3_8(a1, b1, a2, b2):
    return [0, 0, a1 * a2], [1, -(b1 + b2 - a2), b1 * b2 + a1 * a2 - a2 * b1]


def charge_step(vo, vin, ratio, gain):
    """One period of the delaying integrator by charge balance, with the summing node at -vo/A.

    Unknowns are the summing node vx and the output vo, with Ci = 1 and Cs = ratio. In phase 1
    Cs samples vin against ground and Ci holds. In phase 2 the plate of Cs that sat at ground
    joins the summing node, and its charge -Cs vin adds to that of Ci.
    """
    held = -vo / gain - vo
    phase1 = np.linalg.solve([[1.0, -1.0], [1.0, 1.0 / gain]], [held, 0.0])
    charge = (phase1[0] - phase1[1]) - ratio * vin
    phase2 = np.linalg.solve([[1.0 + ratio, -1.0], [1.0, 1.0 / gain]], [charge, 0.0])
    return phase2[1]


def charge_integrator(inputs, ratio, gain):
    states = [0.0]
    for vin in inputs[:-1]:
        states.append(charge_step(states[-1], vin, ratio, gain))
    return np.array(states)


@pytest.mark.parametrize("node", [1, 2, 3, 4])
def test_ntf_equals_the_impulse_response_of_the_linear_loop(node):
    record = Modulator().run(np.zeros(64), inject={node: pulse(64)}, quantizer=False)
    closed = theory.impulse(theory.IDEAL[node], 64)
    error = np.max(np.abs(record.output - closed))
    print(f"node {node}: impulse {np.round(record.output[:4], 12)}, largest error {error:.1e}")
    assert error < 1e-12


def test_stf_equals_the_impulse_response_of_the_linear_loop():
    record = Modulator().run(pulse(64), quantizer=False)
    assert np.max(np.abs(record.output - theory.impulse(theory.IDEAL["stf"], 64))) < 1e-12


@pytest.mark.parametrize("stage,mismatch", [(1, 0.1), (1, -0.1), (2, 0.1), (2, -0.1)])
def test_mismatch_moves_the_ntf_as_eq_3_9_says(stage, mismatch):
    modulator = Modulator(mismatch1=mismatch) if stage == 1 else Modulator(mismatch2=mismatch)
    a1 = 0.5 * (1 - mismatch) if stage == 1 else 0.5
    a2 = 2.0 * (1 - mismatch) if stage == 2 else 2.0
    length = 200
    noise = modulator.run(np.zeros(length), inject={3: pulse(length)}, quantizer=False).output
    signal = modulator.run(pulse(length), quantizer=False).output
    expected_noise = theory.impulse(eq_3_9(a1, 1.0, a2, 1.0), length)
    expected_signal = theory.impulse(eq_3_8(a1, 1.0, a2, 1.0), length)
    error = max(np.max(np.abs(noise - expected_noise)), np.max(np.abs(signal - expected_signal)))
    moved = np.max(np.abs(noise - theory.impulse(theory.IDEAL[3], length)))
    print(f"integrator {stage}, epsilon {mismatch:+.1f}: NTF moved by {moved:.3f}, error {error:.1e}")
    assert error < 1e-12
    assert moved > 0.01


@pytest.mark.parametrize("stage,mismatch,gain", [(1, 0.1, 100), (2, -0.1, 30)])
def test_mismatch_and_gain_together_at_every_node(stage, mismatch, gain):
    modulator = Modulator(gain1=gain, gain2=gain, **{f"mismatch{stage}": mismatch})
    functions = modulator.transfer_functions()
    errors = []
    for node in theory.NODES:
        simulated = modulator.run(np.zeros(200), inject={node: pulse(200)}, quantizer=False).output
        errors.append(np.max(np.abs(simulated - theory.impulse(functions[node], 200))))
    print(f"A = {gain}, epsilon {mismatch:+.1f} in integrator {stage}: largest error at nodes 1 to 4 "
          + ", ".join(f"{error:.1e}" for error in errors))
    assert max(errors) < 1e-12


@pytest.mark.parametrize("stage", [1, 2])
@pytest.mark.parametrize("ratio", RATIOS)
@pytest.mark.parametrize("gain", GAINS)
def test_finite_gain_integrator_against_charge_balance(gain, ratio, stage):
    # The reference steps the charges and never calls gurds.theory
    x = np.random.default_rng(34).uniform(-0.3, 0.3, 300)
    record = Modulator(**{f"gain{stage}": gain, f"ratio{stage}": ratio}).run(x, quantizer=False)
    if stage == 1:
        simulated, reference = record.v1, charge_integrator(x - record.output, ratio, gain)
    else:
        simulated, reference = record.v2, charge_integrator(record.v1 - record.output, ratio, gain)

    # Some ratios make the linear loop unstable, so the error is taken against the largest state
    scale = max(1.0, np.max(np.abs(reference)))
    error = np.max(np.abs(simulated - reference)) / scale

    # Eq. 3.4 from one step of the charges
    pole = charge_step(1.0, 0.0, ratio, gain)
    step = charge_step(0.0, 1.0, ratio, gain)
    closed = theory.integrator(ratio, gain)
    print(f"integrator {stage}, A = {gain:g}, Cs/Ci = {ratio}: pole {pole:.9f}, gain {step:.9f}, "
          f"largest state error {error:.1e} of {scale:.1e}")
    assert error < 1e-12
    assert closed[0] == pytest.approx(step, abs=1e-12)
    assert closed[1] == pytest.approx(pole, abs=1e-12)


def test_charge_balance_gives_the_hand_values():
    pole = charge_step(1.0, 0.0, 0.5, 10)
    gain = charge_step(0.0, 1.0, 0.5, 10)
    print(f"charge balance at A = 10, Cs/Ci = 0.5: pole {pole:.6f}, gain {gain:.6f}")
    assert pole == pytest.approx(0.956522, abs=5e-7)
    assert gain == pytest.approx(0.434783, abs=5e-7)


def test_quantizer_levels_and_thresholds():
    assert LEVELS == pytest.approx([(2 * k - 7) / 7 for k in range(8)], abs=1e-15)

    def code(value):
        return int(Modulator().run([0.0], inject={3: [value]}).codes[0])

    # Thresholds at 0, +-2/7, +-4/7 and +-6/7 of VREF
    for k, threshold in enumerate([-6 / 7, -4 / 7, -2 / 7, 0.0, 2 / 7, 4 / 7, 6 / 7]):
        below, above = code(threshold - 1e-9), code(threshold + 1e-9)
        assert (below, above) == (k, k + 1)
    assert code(-5.0) == 0
    assert code(5.0) == 7


def test_states_and_codes_of_a_run():
    record = Modulator().run(tone(0.5, 127, 4096))
    assert record.codes.dtype == np.int8
    assert set(np.unique(record.codes)) <= set(range(8))
    assert np.array_equal(record.output, np.array(LEVELS)[record.codes])

    # Each state follows the ideal recurrences
    assert record.v1[0] == 0 and record.v2[0] == 0
    assert np.allclose(np.diff(record.v1), 0.5 * (record.input - record.output)[:-1], atol=1e-12)
    assert np.allclose(np.diff(record.v2), 2.0 * (record.v1 - record.output)[:-1], atol=1e-12)
    print(f"v1 within {record.v1.min():.3f} .. {record.v1.max():.3f}, v2 within {record.v2.min():.3f} .. "
          f"{record.v2.max():.3f} at -6 dBFS")


@pytest.mark.parametrize("record", [None, [], [[0.0, 0.1]], ["a", "b"], [0.0, math.nan], [math.inf, 0.0]])
def test_a_missing_or_garbled_input_fails(record):
    with pytest.raises(ModulatorError):
        Modulator().run(record)


def test_an_injection_at_an_unknown_node_or_of_another_length_fails():
    with pytest.raises(ModulatorError, match="node 5"):
        Modulator().run(np.zeros(8), inject={5: np.zeros(8)})
    with pytest.raises(ModulatorError, match="7 samples"):
        Modulator().run(np.zeros(8), inject={1: np.zeros(7)})
    with pytest.raises(ModulatorError, match="non-finite"):
        Modulator().run(np.zeros(8), inject={4: [0, 0, 0, math.nan, 0, 0, 0, 0]})


@pytest.mark.parametrize("settings", [{"gain1": 0}, {"gain2": -1}, {"mismatch1": 1.0}, {"mismatch2": math.nan}])
def test_a_bad_setting_fails(settings):
    with pytest.raises(ModulatorError):
        Modulator(**settings).run(np.zeros(8))


def test_ideal_snr_against_eq_2_11():
    rows = study.ideal_against_eq_2_11()
    print("level dBFS   simulated dB   eq. 2.11 dB   difference dB   single tones")
    for level, simulated, expected, singles in rows:
        spread = " ".join(f"{value - expected:+.2f}" for value in singles)
        print(f"{level:10d}   {simulated:12.2f}   {expected:11.2f}   {simulated - expected:+13.2f}   {spread}")
    assert [row[0] for row in rows] == [-40, -30, -20, -10, -6]
    for level, simulated, expected, _ in rows:
        assert abs(simulated - expected) < 1.0, f"{level} dBFS"


def predicted_snr(modulator, level):
    """SQNR from the band integral of |NTF3|^2 and the STF at each tone, averaged as the simulation is."""
    first, second = modulator.coefficients()
    ratios = [10 ** (theory.snr_db(study.amplitude(level), first, second, cycles / study.POINTS) / 10)
              for cycles in study.TONES]
    return 10 * math.log10(np.mean(ratios))


@pytest.mark.parametrize("gain", [10, 20])
def test_finite_gain_drop_against_the_ntf_integral(gain):
    ideal, finite = Modulator(), Modulator(gain1=gain, gain2=gain)
    simulated = study.averaged_snr(ideal, -6)[0] - study.averaged_snr(finite, -6)[0]
    predicted = predicted_snr(ideal, -6) - predicted_snr(finite, -6)
    print(f"A = {gain} in both integrators at -6 dBFS: SQNR drops {simulated:.2f} dB simulated, "
          f"{predicted:.2f} dB from the band integral of eq. 3.9")
    assert abs(simulated - predicted) < 1.5


def test_a_sweep_keeps_the_reason_where_no_tone_stands_out():
    curve = study.sweep(Modulator(gain1=100, gain2=100), levels=(-80, -6))
    print(curve)
    assert isinstance(curve[0], str) and curve[0].startswith("no tone at 310058.6 Hz")
    assert 70 < curve[1] < 80


def test_a_sweep_stops_on_any_other_refusal():
    with pytest.raises(spectrum.SpectrumError, match="share the factor 128"):
        study.sweep(Modulator(), levels=(-6,), cycles=128)
