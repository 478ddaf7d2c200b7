"""Characterisation and hand calculation tests"""

import cmath
import math
import re

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from gurds import ROOT, characterize, hand, netlist, sizing, spice

SIZING = sizing.load(ROOT / "designs/frontend/sizing.toml")


def ac_log(gain, p1, p2, points=400):
    """An ngspice-style print of gain in dB and phase in degrees for two poles."""
    lines = ["Index   frequency       gdb             ph"]
    for index, f in enumerate(np.logspace(1, 10, points)):
        value = gain / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
        lines.append(f"{index}\t{f:.6e}\t{20 * math.log10(abs(value)):.6e}\t{math.degrees(cmath.phase(value)):.6e}")
    return "\n".join(lines)


def exact_two_pole(gain, p1, p2, beta):
    crossing = next(f for f in np.logspace(1, 10, 200000)
                    if beta * gain / abs((1 + 1j * f / p1) * (1 + 1j * f / p2)) < 1)
    return crossing, 180 - math.degrees(math.atan(crossing / p1) + math.atan(crossing / p2))


@pytest.mark.parametrize("beta", [0.6, 0.9, 1.0])
def test_phase_margin_of_two_poles(beta):
    log = ac_log(1000, 1e5, 2e8)
    crossing, margin = characterize.phase_margin(log, beta)
    expected_crossing, expected_margin = exact_two_pole(1000, 1e5, 2e8, beta)
    print(f"beta {beta}: {crossing / 1e6:.1f} MHz {margin:.2f} deg, exact {expected_margin:.2f} deg")
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_larger_beta_gives_less_margin():
    log = ac_log(1000, 1e5, 2e8)
    assert characterize.phase_margin(log, 0.9)[1] < characterize.phase_margin(log, 0.6)[1]


def three_pole_log(gain, poles, points=800):
    lines = ["Index   frequency       gdb             ph"]
    previous = 0.0
    for index, f in enumerate(np.logspace(1, 10, points)):
        value = gain
        for pole in poles:
            value /= 1 + 1j * f / pole
        phase = math.degrees(cmath.phase(value))
        # Unwrap as cph does
        while phase > previous + 180:
            phase -= 360
        previous = phase
        lines.append(f"{index}\t{f:.6e}\t{20 * math.log10(abs(value)):.6e}\t{phase:.6e}")
    return "\n".join(lines)


def exact_gain_margin(gain, poles, beta):
    for f in np.logspace(6, 10, 400000):
        value = gain * beta
        for pole in poles:
            value /= 1 + 1j * f / pole
        if math.degrees(np.unwrap([0, cmath.phase(value)])[-1]) <= -180 or \
                sum(math.degrees(math.atan(f / pole)) for pole in poles) >= 180:
            return f, -20 * math.log10(abs(value))
    raise AssertionError("no -180 degree point")


@pytest.mark.parametrize("beta", [0.6, 0.93])
def test_gain_margin_of_three_poles(beta):
    poles = (1e5, 3e8, 1e9)
    frequency, margin = characterize.gain_margin(three_pole_log(1000, poles), beta)
    expected_frequency, expected_margin = exact_gain_margin(1000, poles, beta)
    print(f"beta {beta}: -180 degrees at {frequency / 1e6:.1f} MHz, gain margin {margin:.2f} dB, "
          f"exact {expected_margin:.2f} dB")
    assert frequency == pytest.approx(expected_frequency, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.1)


def test_larger_beta_gives_less_gain_margin():
    log = three_pole_log(1000, (1e5, 3e8, 1e9))
    assert characterize.gain_margin(log, 0.93)[1] < characterize.gain_margin(log, 0.6)[1]


def test_phase_that_never_reaches_180_fails():
    with pytest.raises(characterize.CharacterizeError, match="never reaches -180"):
        characterize.gain_margin(ac_log(1000, 1e5, 2e8), 0.9)


def test_garbled_log_has_no_gain_margin():
    with pytest.raises(characterize.CharacterizeError, match="the log:2: AC row '0 1.0e1 x y'"):
        characterize.gain_margin("Index frequency gdb ph\n0 1.0e1 x y\n", 0.6)


def test_first_stage_probe_breaks_the_load_gates(tmp_path):
    text = netlist.render_cell("ota", SIZING)
    probe = characterize.first_stage_probe(text, tmp_path / "probe.spice").read_text()
    print("load gates moved to ngx, with vinj between ngx and ng")
    assert "xm3a o1a ngx " in probe and "xm3b o1b ngx " in probe
    assert "vinj ngx ng dc 0 ac 1\n.ends ota" in probe
    assert probe.count(" ngx ") == 3 and "xmng ng ng " in probe


@pytest.mark.parametrize("change", [("xm3a o1a ng ", "xm3a o1a g1 "), ("xm3b o1b ng ", "")])
def test_first_stage_probe_without_its_line_fails(tmp_path, change):
    text = netlist.render_cell("ota", SIZING).replace(*change)
    with pytest.raises(characterize.CharacterizeError, match="no single line"):
        characterize.first_stage_probe(text, tmp_path / "probe.spice")


def test_first_stage_probe_with_a_doubled_line_fails(tmp_path):
    text = netlist.render_cell("ota", SIZING)
    line = next(line for line in text.splitlines() if line.startswith("xm3a o1a ng "))
    with pytest.raises(characterize.CharacterizeError, match="no single line"):
        characterize.first_stage_probe(text + line + "\n", tmp_path / "probe.spice")


def test_first_stage_cm_gain_against_a_hand_value():
    # 2 x 57.84 uS / 77.55 uS x 256.6 uS / 7.926 uS = 48.3
    gain = hand.first_stage_cm_gain(operating_point())
    print(f"first-stage common-mode loop gain {gain:.2f}")
    assert gain == pytest.approx(2 * 57.84 / 77.55 * 256.6 / 7.926, rel=1e-9)
    assert gain == pytest.approx(48.29, abs=0.01)


def test_first_stage_cm_gain_without_its_sense_fails():
    point = operating_point()
    del point["msa_gm"]
    with pytest.raises(hand.HandError, match="msa_gm"):
        hand.first_stage_cm_gain(point)


def test_no_crossing_fails():
    with pytest.raises(characterize.CharacterizeError, match="never crosses"):
        characterize.phase_margin(ac_log(1000, 1e5, 2e8), 1e-4)


def test_garbled_log_fails():
    with pytest.raises(characterize.CharacterizeError, match="the log:2: AC row '0 1.0e1 x y'"):
        characterize.phase_margin("Index frequency gdb ph\n0 1.0e1 x y\n", 0.6)


def test_log_without_rows_fails():
    with pytest.raises(characterize.CharacterizeError, match="^phase2/run.log: no AC rows$"):
        characterize.phase_margin("Index frequency gdb ph\nno rows\n", 0.6, "phase2/run.log")


def at_crossing(log, beta, change):
    """The log with one field of the row just before the crossing changed."""
    lines = log.splitlines()
    number = next(i for i, line in enumerate(lines[1:], 1)
                  if float(line.split()[2]) + 20 * math.log10(beta) < 0) - 1
    words = lines[number].split()
    words[change[0]] = change[1]
    lines[number] = "\t".join(words)
    return "\n".join(lines), number + 1


@pytest.mark.parametrize("change", [(3, "nan"), (3, "-nan"), (2, "nan"), (1, "inf"), (1, "0"), (3, "-5.1e+0x")])
def test_unreadable_row_at_the_crossing_fails(change):
    log, number = at_crossing(ac_log(1000, 1e5, 2e8), 0.6, change)
    with pytest.raises(characterize.CharacterizeError, match=f"the log:{number}: AC row"):
        characterize.phase_margin(log, 0.6)


def test_short_row_fails():
    log = ac_log(1000, 1e5, 2e8) + "\n400\t1.0e10\t-20.0"
    with pytest.raises(characterize.CharacterizeError, match="the log:402: AC row"):
        characterize.phase_margin(log, 0.6)


@pytest.mark.parametrize("beta", [0, -0.6, float("nan"), float("inf"), None, True])
def test_feedback_factor_must_be_positive(beta):
    with pytest.raises(characterize.CharacterizeError, match="not a positive number"):
        characterize.phase_margin(ac_log(1000, 1e5, 2e8), beta)
    with pytest.raises(characterize.CharacterizeError, match="not a positive number"):
        characterize.gain_margin(ac_log(1000, 1e5, 2e8), beta)


# Entries of the typical operating point that the hand model reads
TYPICAL_POINT = {
    "m1a_gm": 421.0e-6, "m1a_gds": 16.32e-6, "m1a_cgg": 29.38e-15,
    "m4a_ids": 47.49e-6, "m4a_gds": 14.61e-6, "m4a_cgg": 59.59e-15,
    "m5a_gm": 439.9e-6, "m5a_gds": 11.87e-6, "m5a_cgg": 13.23e-15,
    "m3a_ids": 28.01e-6, "m3a_gds": 7.926e-6,
    "m6a_gm": 1.394e-3, "m6a_gds": 62.52e-6, "m6a_cgg": 20.32e-15,
    "m6a_vds": 0.6000, "m6a_vdss": 0.1505,
    "m7a_ids": 107.8e-6, "m7a_gds": 12.96e-6, "m7a_vds": 0.5999, "m7a_vdss": 0.1832,
    "msa_ids": 4.230e-6, "msa_cgg": 1.000e-15, "msa_gm": 57.84e-6, "mpm_ids": 8.617e-6,
    "mng_gm": 77.55e-6, "m3a_gm": 256.6e-6,
    "mb2_ids": 11.76e-6, "mb3_ids": 4.983e-6,
}
TYPICAL_RESULT = {"corner": "typical", "cin_ff": 49.38, "beta_phase2": 0.6355, "beta_phase1": 0.9315}
CC_F = 12.7 * 12.7 * 1.5e-15
CI_FF, CS_FF = 14 * 48.0, 7 * 48.0


def operating_point(**changes):
    op = dict(TYPICAL_POINT)
    op.update(changes)
    return op


def direct_loop(op, beta, load_ff):
    """The loop of hand.loop written out as a complex transfer function and scanned for its crossing."""
    c1 = op["m6a_cgg"] + op["msa_cgg"] + 10e-15
    cf = op["m1a_cgg"] + op["m4a_cgg"] + op["m5a_cgg"]
    cl = load_ff * 1e-15
    gbw = op["m1a_gm"] / (2 * math.pi * CC_F)
    p2 = op["m6a_gm"] * CC_F / (2 * math.pi * c1 * (cl + CC_F))
    pf = op["m5a_gm"] / (2 * math.pi * cf)

    def loop_gain(f):
        s = 1j * f
        return beta * gbw / s / ((1 + s / p2) * (1 + s / pf))

    crossing = next(f for f in np.logspace(6, 11, 200000) if abs(loop_gain(f)) < 1)
    return crossing, 180 + math.degrees(cmath.phase(loop_gain(crossing)))


@pytest.mark.parametrize("beta, load_ff", [(0.9315, 402.0), (0.6355, 264.9)])
def test_hand_loop_against_direct_evaluation(beta, load_ff):
    crossing, margin, _, _ = hand.loop(operating_point(), SIZING, beta, load_ff)
    expected_crossing, expected_margin = direct_loop(operating_point(), beta, load_ff)
    print(f"beta {beta}: hand {crossing / 1e6:.2f} MHz {margin:.2f} deg, "
          f"direct {expected_crossing / 1e6:.2f} MHz {expected_margin:.2f} deg")
    assert crossing == pytest.approx(expected_crossing, rel=1e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)


def test_compensation_cap_from_the_sizing():
    assert hand.compensation_cap_ff(SIZING) * 1e-15 == pytest.approx(CC_F)


def test_hand_loop_at_one_point():
    # GBW 277.0 MHz, p2 2661 MHz and pf 685.0 MHz at the phase-1 load
    crossing, margin, gbw, p2 = hand.loop(operating_point(), SIZING, 0.9315, 402.0)
    print(f"gbw {gbw / 1e6:.1f} MHz, p2 {p2 / 1e6:.0f} MHz, {crossing / 1e6:.1f} MHz, {margin:.2f} deg")
    assert gbw / 1e6 == pytest.approx(277.0, abs=0.2)
    assert p2 / 1e6 == pytest.approx(2661, abs=2)
    assert crossing / 1e6 == pytest.approx(242.2, abs=0.3)
    assert margin == pytest.approx(65.32, abs=0.05)


def test_stage_gains_at_one_point():
    first, second = hand.stage_gains(operating_point())
    assert first == pytest.approx(421.0 / (7.926 + 11.87 * (16.32 + 14.61) / 439.9), rel=1e-6)
    assert second == pytest.approx(1394 / (62.52 + 12.96), rel=1e-6)


# Phase loads and feedback factors

def test_phase_loads_at_one_point():
    # 20 fF of wiring on each summing node and output
    phase2, phase1 = hand.phase_loads(SIZING, 49.38)
    assert phase2 == pytest.approx(CI_FF * (CS_FF + 49.38) / (CI_FF + CS_FF + 49.38) + 20, rel=1e-9)
    assert phase1 == pytest.approx(CS_FF + 20 + CI_FF * 49.38 / (CI_FF + 49.38), rel=1e-9)


@pytest.mark.parametrize("phase, margin", [(1, 65.32), (2, 73.13)])
def test_margin_of_the_figures(phase, margin):
    # The direct evaluation at 402.0 fF and beta 0.9315, and at 264.9 fF and
    # beta 0.6355, gives these margins. A 20 fF change of load moves them by 0.15 degrees.
    found = hand.figures(operating_point(), SIZING, TYPICAL_RESULT)[f"pm_phase{phase}_deg"]
    print(f"phase {phase}: {found:.3f} deg")
    assert found == pytest.approx(margin, abs=0.05)


# Slew

def test_slew_takes_the_spare_source_current_when_it_is_smaller():
    op = operating_point(m4a_ids=47.5e-6, m3a_ids=28e-6, m7a_ids=1e-3)
    assert hand.slew_rate(op, SIZING, 265) == pytest.approx(19.5e-6 / CC_F / 1e6)


def test_slew_takes_the_load_current_when_it_is_smaller():
    op = operating_point(m4a_ids=47.5e-6, m3a_ids=19.5e-6, m7a_ids=1e-3)
    assert hand.slew_rate(op, SIZING, 265) == pytest.approx(19.5e-6 / CC_F / 1e6)
    op = operating_point(m4a_ids=47.5e-6, m3a_ids=19.0e-6, m7a_ids=1e-3)
    assert hand.slew_rate(op, SIZING, 265) == pytest.approx(19.0e-6 / CC_F / 1e6)


def test_slew_takes_the_output_when_it_is_slower():
    op = operating_point(m4a_ids=47.5e-6, m3a_ids=28e-6, m7a_ids=9e-6)
    assert hand.slew_rate(op, SIZING, 265) == pytest.approx(9e-6 / (265e-15 + CC_F) / 1e6)


@pytest.mark.parametrize("source, refused", [(28.0e-6, True), (28.01e-6, False)])
def test_source_no_larger_than_the_load_fails(source, refused):
    op = operating_point(m4a_ids=source, m3a_ids=28.0e-6)
    if refused:
        with pytest.raises(hand.HandError, match="no more than the load"):
            hand.slew_rate(op, SIZING, 265)
    else:
        assert hand.slew_rate(op, SIZING, 265) > 0


# Settling

def ode_step_error(crossing, pole, seconds):
    """Error of the same closed loop, integrated as y'' + pole y' + crossing pole (y - 1) = 0."""
    done = solve_ivp(lambda t, y: [y[1], crossing * pole * (1 - y[0]) - pole * y[1]],
                     (0, seconds), [0.0, 0.0], rtol=1e-10, atol=1e-13)
    return 1 - done.y[0, -1]


@pytest.mark.parametrize("pole", [1.2e9, 4e9, 2e10])
def test_step_error_against_integration(pole):
    # Damping 0.55, exactly 1 and 2.2 around a crossing of 1 Grad/s
    found = hand.step_error(1e9, pole, 3e-9)
    expected = ode_step_error(1e9, pole, 3e-9)
    print(f"pole {pole:.2g}: closed form {found:.6g}, integrated {expected:.6g}")
    assert found == pytest.approx(expected, rel=1e-5, abs=1e-9)


def test_step_error_of_a_far_pole_is_the_single_pole_one():
    assert hand.step_error(1e9, 1e14, 5e-9) == pytest.approx(math.exp(-5), rel=1e-4)


def settling_window():
    """Slew rate, poles, crossing and the linear part of the typical step, worked out as the hand model does."""
    slew = hand.slew_rate(operating_point(), SIZING, 264.9)
    gbw, p2, _ = hand.poles(operating_point(), SIZING, 264.9)
    crossing = 2 * math.pi * 0.6355 * gbw
    linear_v = slew * 1e6 / crossing
    return slew, gbw, p2, crossing, linear_v, 10e-9 - (0.25 - linear_v) / (slew * 1e6)


def test_settling_at_one_point():
    # 80.5 V/us slews to 75 mV in 2.2 ns, and the last 7.8 ns are linear
    slew, gbw, p2, crossing, linear_v, linear_s = settling_window()
    expected = 100 * linear_v / 0.25 * hand.step_error(crossing, 2 * math.pi * p2, linear_s)
    found = hand.settling_error_pct(slew, gbw, p2, 0.6355)
    print(f"slew {slew:.1f} V/us, linear from {1e3 * linear_v:.1f} mV for {1e9 * linear_s:.2f} ns: {found:.3g} %")
    assert found == pytest.approx(expected, rel=1e-9)
    assert found == pytest.approx(0.0034, rel=0.05)


def test_no_time_left_after_slewing_is_full_error():
    assert hand.settling_error_pct(20.0, 277e6, 3.4e9, 0.6355) == 100.0


# Sensitivity to load mismatch

def test_load_mismatch_at_one_point():
    conductance = 7.926 + 11.87 * (16.32 + 14.61) / 439.9
    expected = 20 / math.log(10) * 0.01 * 7.926 / conductance
    found = hand.load_mismatch_db_per_pct(operating_point())
    print(f"{found:.4f} dB per percent of gds3")
    assert found == pytest.approx(expected, rel=1e-6)
    assert found == pytest.approx(0.0786, abs=0.0005)


def test_load_mismatch_against_a_changed_load():
    op = operating_point()
    before = 20 * math.log10(hand.stage_gains(op)[0])
    after = 20 * math.log10(hand.stage_gains(operating_point(m3a_gds=1.001 * op["m3a_gds"]))[0])
    # A tenth of a percent keeps the change linear
    assert (before - after) * 10 == pytest.approx(hand.load_mismatch_db_per_pct(op), rel=1e-3)


def test_cross_coupled_mismatch_of_the_previous_design():
    found = hand.cross_coupled_mismatch_db_per_pct()
    print(f"cross-coupled loads: {found:.3f} dB per percent")
    assert found == pytest.approx(20 / math.log(10) * 0.01 * 146 / 11, rel=1e-9)
    assert found > 10 * hand.load_mismatch_db_per_pct(operating_point())


def test_figures_carry_both_mismatch_figures():
    found = hand.figures(operating_point(), SIZING, TYPICAL_RESULT)
    assert found["load_mismatch_db_per_pct"] == pytest.approx(0.0786, abs=0.0005)
    assert found["cross_coupled_mismatch_db_per_pct"] == pytest.approx(1.153, abs=0.001)


# Supply current and the figures table

def test_supply_current_at_one_point():
    expected = 10 + 2 * 42.5 + 2 * 110 + 11.76 + 4.983 + 2 * 4.230 + 8.617
    assert hand.supply_current_ua(operating_point(), SIZING) == pytest.approx(expected, rel=1e-9)


def test_rows_name_hand_and_simulated_figures():
    found = hand.figures(operating_point(), SIZING, TYPICAL_RESULT)
    for label, hand_key, _ in characterize.ROWS:
        assert hand_key is None or hand_key in found, f"{label}: hand figure {hand_key} is missing"
    print(f"{len(characterize.ROWS)} rows checked")


def test_probes_cover_the_hand_model():
    probed = {f"{device}_{parameter}" for device in characterize.DEVICES for parameter in characterize.PARAMETERS}
    assert set(TYPICAL_POINT) <= probed
    assert characterize.SIGNAL_PATH == ("m0", "m1a", "m4a", "m5a", "m3a", "m6a", "m7a")


@pytest.mark.parametrize("key", sorted(TYPICAL_POINT))
def test_missing_operating_point_entry_fails(key):
    op = operating_point()
    del op[key]
    with pytest.raises(hand.HandError, match=f"has no {key}"):
        hand.figures(op, SIZING, TYPICAL_RESULT)


@pytest.mark.parametrize("garbled", [float("nan"), "4e-6", None, True])
def test_garbled_operating_point_entry_fails(garbled):
    with pytest.raises(hand.HandError, match="m5a_gm is .* not a number"):
        hand.figures(operating_point(m5a_gm=garbled), SIZING, TYPICAL_RESULT)


@pytest.mark.parametrize("key", ["cin_ff", "beta_phase2", "beta_phase1"])
def test_missing_simulated_input_fails(key):
    simulated = {k: v for k, v in TYPICAL_RESULT.items() if k != key}
    with pytest.raises(hand.HandError, match=f"has no {key}"):
        hand.figures(operating_point(), SIZING, simulated)


def test_corners_come_from_the_limits():
    assert [c["name"] for c in characterize.corners()] == ["typical", "slow_hot", "fast_cold"]


def test_missing_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(characterize.CharacterizeError, match="no \\[\\[corner\\]\\]"):
        characterize.corners(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(characterize.CharacterizeError, match="no such netlist"):
        characterize.characterize(tmp_path / "absent.spice", SIZING, tmp_path)


def test_doc_without_markers_fails(tmp_path):
    path = tmp_path / "doc.md"
    path.write_text("# no figures here\n")
    with pytest.raises(characterize.CharacterizeError, match="markers"):
        characterize.update_doc(path, "block")


@pytest.mark.parametrize("extracted, tight, kept", [
    (-0.49889, -0.49880, True),
    (-0.49880, -0.49889, True),
    (-0.4989, -0.4990, True),
    (-0.4990, -0.4989, True),
    (-0.498899, -0.4990, False),
    (-0.4990, -0.498899, False),
    (-0.49891, -0.49880, False),
    (-0.49880, -0.49891, False),
])
def test_step_end_shift_decides_the_settling_figure(extracted, tight, kept):
    result = characterize.judge_final({"corner": "typical", "step_final_v": extracted,
                                       "settling_error_pct": 0.01}, tight)
    print(f"shift {result['step_solver_shift_mv']:.3f} mV, kept {kept}")
    assert (result["settling_error_pct"] == 0.01) == kept
    assert characterize.unresolved([result]) == ([] if kept else [("typical", "settling_error_pct")])


@pytest.mark.parametrize("extracted, tight", [(None, -0.5), (-0.5, float("nan")), ("-0.5", -0.5), (-0.5, None)])
def test_missing_or_garbled_step_end_fails(extracted, tight):
    with pytest.raises(characterize.CharacterizeError, match="not a number"):
        characterize.judge_final({"step_final_v": extracted, "settling_error_pct": 0.01}, tight)


def test_tightened_deck_puts_the_tolerances_before_control():
    deck = "* step\nvdd vdd 0 1.2\n.control\ntran 10p 110n\n.endc\n.end\n"
    tight = characterize.tightened(deck)
    print(tight.splitlines()[2])
    assert tight == deck.replace("\n.control\n", f"\n{characterize.TIGHT_OPTIONS}\n.control\n")


@pytest.mark.parametrize("deck", ["* step\nvdd vdd 0 1.2\n.end\n", "* step\n.control\n.endc\n.control\n.endc\n"])
def test_tightened_deck_needs_one_control_block(deck):
    with pytest.raises(characterize.CharacterizeError, match="no single .control"):
        characterize.tightened(deck)


@pytest.mark.parametrize("fall, rise", [(-1.9e8, 2.1e8), (-2.1e8, 1.9e8)])
def test_slew_takes_the_slower_half(fall, rise):
    assert characterize.slower({"comp_fall": fall, "comp_rise": rise}, "comp") == pytest.approx(190)


@pytest.mark.parametrize("figures", [{"comp_fall": -1.9e8}, {"comp_fall": -1.9e8, "comp_rise": float("nan")}])
def test_missing_slew_half_fails(figures):
    with pytest.raises(characterize.CharacterizeError, match="no comp_rise slope"):
        characterize.slower(figures, "comp")


def test_unresolved_figure_is_printed_as_such():
    rows = [{"corner": "typical", "settling_error_pct": None}]
    assert "unresolved" in characterize.table(rows)


def test_step_error_against_a_single_pole(tmp_path):
    """ota_step on an ideal transconductor of 1 mS a side and 3 pF reads the error of its exponential."""
    load = spice.integrator_load(SIZING)
    ci, cs, wiring = load["ci_ff"], load["cs_ff"], spice.WIRING_FF
    beta = ci / (ci + cs + wiring)
    output = 3000 + wiring + ci * (1 - beta)
    tau_ns = output * 1e-15 / (beta * 2e-3) * 1e9

    # Ci kicks the output the wrong way at the edge, and t0 sits halfway up that kick
    step, final = 1.0, 1.0 * cs / ci
    hold = 3000 + wiring
    kick = step * cs / (cs + wiring + ci * hold / (ci + hold)) * ci / (ci + hold)
    expected = 100 * (final + kick) / (final + kick / 2) * math.exp(-10 / tau_ns)

    corner = characterize.corners()[0]
    text = characterize.deck("ota_step.sp.j2", corner, ROOT / "tests/cases/ideal_ota.spice",
                             ota_load=load, wiring_ff=wiring, step_v=0.5)
    _, figures = characterize.simulate(text, tmp_path / "step")
    print(f"tau {tau_ns:.3f} ns: hand {expected:.4f} %, ota_step {figures['error_pct']:.4f} %")
    assert figures["error_pct"] == pytest.approx(expected, rel=0.05)


COUPLING_C = ROOT / "tests/cases/coupling_c.spice"
COUPLING_RC = ROOT / "tests/cases/coupling_rc.spice"


def coupling_case(tmp_path, name, text):
    """The c-form case with the line of one capacitor replaced, and that line's number."""
    lines = COUPLING_C.read_text().splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith(name + " "))
    lines[index] = text
    path = tmp_path / "ota.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, index + 1


def test_coupling_sums_both_terminal_orders():
    found = characterize.coupling(COUPLING_C)
    print(f"c form: {found}")
    assert found == pytest.approx({("o1a", "o1b"): 1.5, ("fa", "fb"): 0.0, ("outp", "outn"): 3.0,
                                   ("cmfb", "outp"): 1.5, ("cmfb", "outn"): 0.0}, rel=1e-9)


def test_coupling_merges_rc_pieces_and_skips_caps_inside_a_net():
    # Cw3 joins two pieces of o1a, so it must not reach o1a / o1b
    found = characterize.coupling(COUPLING_RC)
    print(f"rc form: {found}")
    assert found == pytest.approx({("o1a", "o1b"): 1.0, ("fa", "fb"): 0.25, ("outp", "outn"): 1.0,
                                   ("cmfb", "outp"): 0.75, ("cmfb", "outn"): 2.0}, rel=1e-9)


@pytest.mark.parametrize("value, expected_ff", [
    ("1.5f", 1.5), ("0.25p", 250.0), ("2e-6n", 2.0), ("4e-9u", 4.0), ("3e-12m", 3.0), ("7.5e-16", 0.75)])
def test_coupling_reads_suffixes(tmp_path, value, expected_ff):
    # Cw3 adds its own 0.5 fF to outp / outn
    path, _ = coupling_case(tmp_path, "Cw2", f"Cw2 outp outn {value}")
    found = characterize.coupling(path)[("outp", "outn")]
    print(f"{value}: {found - 0.5:.4g} fF, by hand {expected_ff} fF")
    assert found == pytest.approx(expected_ff + 0.5, rel=1e-9)


@pytest.mark.parametrize("text, message", [
    ("Cw2 outp outn 5.6.81e-15", "not a number"),
    ("Cw2 outp outn nan", "not a number"),
    ("Cw2 outp outn inf", "not a number"),
    ("Cw2 outp outn -", "not a number"),
    ("Cw2 outp outn 1.5x", "not a number"),
    ("Cw2 outp outn ", "3 fields"),
    ("Cw2 outp", "2 fields"),
    ("Cw2 outp outn 1e-15 2e-15", "5 fields"),
    ("Cw2 outp outn -2.5e-15", "negative"),
])
def test_coupling_garbled_capacitor_fails(tmp_path, text, message):
    path, number = coupling_case(tmp_path, "Cw2", text)
    with pytest.raises(characterize.CharacterizeError, match=f"{re.escape(f'{path}:{number}:')}.*{message}"):
        characterize.coupling(path)
    print(f"{text.strip()!r} refused at line {number}")


def test_coupling_continued_capacitor_fails(tmp_path):
    path, number = coupling_case(tmp_path, "Cw2", "Cw2 outp outn 2.5e-15\n+ m=2")
    with pytest.raises(characterize.CharacterizeError, match=f"{re.escape(f'{path}:{number + 1}:')}.*continued"):
        characterize.coupling(path)
    print(f"continued capacitor refused at line {number + 1}")


def test_coupling_missing_netlist_fails(tmp_path):
    with pytest.raises(characterize.CharacterizeError, match="absent.spice: no such netlist"):
        characterize.coupling(tmp_path / "absent.spice")
    print("missing extracted netlist refused")


def test_coupling_missing_net_fails(tmp_path):
    path = tmp_path / "ota.spice"
    lines = COUPLING_C.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith(("X2 ", "X3 "))) + "\n")
    with pytest.raises(characterize.CharacterizeError, match="net fa is not in"):
        characterize.coupling(path)
    print("netlist without fa refused")


def test_coupling_table_rounds_to_three_figures():
    text = characterize.coupling_table({("o1a", "o1b"): 1.45242, ("outp", "outn"): 1234.5,
                                        ("cmfb", "outn"): 0.0, ("fa", "fb"): 0.99951})
    print(text.splitlines()[2])
    assert text.splitlines()[2:] == ["| o1a / o1b | 1.45 |", "| outp / outn | 1230 |",
                                     "| cmfb / outn | 0 |", "| fa / fb | 1.00 |"]
