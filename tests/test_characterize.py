"""Characterisation and hand calculation tests"""

import cmath
import copy
import math
import re

import numpy as np
import pytest
from numpy.polynomial import Polynomial
from scipy.integrate import solve_ivp

from gurds import ROOT, characterize, hand, netlist, sizing, spice, transient

# Fixed points of the hand model were worked out on the case; run-time comparisons take the design
SIZING = sizing.load(ROOT / "tests/cases/hand_sizing.toml")
DESIGN = sizing.load(ROOT / "designs/frontend/sizing.toml")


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
    # 2 x 60.38 uS / 78.69 uS x 260.0 uS / 7.715 uS = 51.7
    gain = hand.first_stage_cm_gain(operating_point())
    print(f"first-stage common-mode loop gain {gain:.2f}")
    assert gain == pytest.approx(2 * 60.38 / 78.69 * 260.0 / 7.715, rel=1e-9)
    assert gain == pytest.approx(51.72, abs=0.01)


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


@pytest.mark.parametrize("index, refused", [("12", False), ("12a", True)])
def test_ac_row_index_must_be_a_whole_number(index, refused):
    row = f"{index}  1.0e3 2.0 -3.0"
    log = f"Index   frequency       gdb             ph\n{'-' * 80}\n{row}\n"
    if refused:
        with pytest.raises(characterize.CharacterizeError, match=f"^phase2/run.log:3: AC row '{row}' "):
            characterize.ac_rows(log, "phase2/run.log")
        print(f"index {index} refused at line 3")
    else:
        rows = characterize.ac_rows(log, "phase2/run.log")
        print(f"index {index} read as {rows}, header and separator passed over")
        assert rows == [(1.0e3, 2.0, -3.0)]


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
    "m1a_gm": 422.8e-6, "m1a_gds": 16.94e-6, "m1a_cgg": 29.80e-15, "m1a_cgsol": 9.424e-15, "m1a_cgdol": 8.755e-15,
    "m1a_cdg": 7.527e-15, "m1a_cjd": 3.430e-15,
    "m4a_ids": 49.07e-6, "m4a_gds": 12.99e-6, "m4a_cgdol": 7.218e-15, "m4a_cjd": 2.958e-15,
    "m5a_gm": 527.5e-6, "m5a_gmb": 71.42e-6, "m5a_gds": 31.78e-6, "m5a_cgg": 4.539e-15, "m5a_cgsol": 7.022e-15,
    "m5a_cgdol": 6.640e-15, "m5a_cjd": 2.458e-15, "m5a_cjs": 3.978e-15,
    "m3a_ids": 29.43e-6, "m3a_gm": 260.0e-6, "m3a_gds": 7.715e-6, "m3a_cgdol": 3.640e-15, "m3a_cjd": 1.534e-15,
    "m6a_gm": 1.365e-3, "m6a_gds": 70.49e-6, "m6a_vds": 0.6000, "m6a_vdss": 0.1506, "m6a_cgg": 8.764e-15,
    "m6a_cgsol": 5.732e-15, "m6a_cgdol": 5.364e-15, "m6a_cjd": 2.201e-15,
    "m7a_ids": 106.0e-6, "m7a_gds": 12.76e-6, "m7a_vds": 0.6000, "m7a_vdss": 0.1822, "m7a_cgdol": 17.20e-15,
    "m7a_cjd": 6.987e-15,
    "msa_ids": 4.396e-6, "msa_gm": 60.38e-6, "msa_cgg": 0.4612e-15,
    "mpm_ids": 8.947e-6, "mng_gm": 78.69e-6, "mb2_ids": 12.06e-6, "mb3_ids": 5.194e-6,
}
TYPICAL_RESULT = {"corner": "typical"}
CC_F = 12.0 * 12.0 * 1.5e-15
CI_FF, CS_FF = 14 * 48.0, 7 * 48.0
SENSE_FF = 8.2 * 8.2 * 1.5
# P+ poly of 260 ohm per square over the width widened by 12 nm, and 35 ohm um at each head
RZ_OHM = 260.0 * 4.5 / 0.512 + 2 * 35.0 / 0.5
SWITCHES_OHM = 2 * 300.0


def operating_point(**changes):
    op = dict(TYPICAL_POINT)
    op.update(changes)
    return op


def resized(group, key, number):
    data = copy.deepcopy(SIZING)
    data[group][key] = number
    return data


def direct_loop_gain(op, case, frequencies, cc=CC_F, rz=RZ_OHM, sense_ff=SENSE_FF):
    """Loop gain by nodal analysis of the half circuit, the gate of m1a driven and the summing node read."""
    fa, o1, miller, out, summing, sampled = range(6)
    s = 2j * np.pi * np.asarray(frequencies)
    matrix = np.zeros((len(s), 6, 6), complex)
    drive = np.zeros((len(s), 6, 1), complex)

    def branch(a, b, admittance):
        matrix[:, a, a] += admittance
        if b is not None:
            matrix[:, b, b] += admittance
            matrix[:, a, b] -= admittance
            matrix[:, b, a] -= admittance

    # fa: the pair and its gate charge, m4a, and the source of m5a with its body
    source = op["m5a_gm"] + op["m5a_gmb"] + op["m5a_gds"]
    branch(fa, None, op["m1a_gds"] + op["m4a_gds"] + source)
    branch(fa, None, s * (op["m1a_cjd"] + op["m1a_cgdol"] + op["m4a_cjd"] + op["m4a_cgdol"]
                          + op["m5a_cgg"] + op["m5a_cgsol"] + op["m5a_cjs"]))
    drive[:, fa, 0] = -op["m1a_gm"] + s * (op["m1a_cgdol"] + op["m1a_cdg"])

    # o1: the drain of m5a, the cascoded load and the gates of m6a and msa
    matrix[:, o1, fa] -= source
    branch(o1, None, op["m3a_gds"] + op["m5a_gds"] * (op["m1a_gds"] + op["m4a_gds"]) / op["m5a_gm"])
    branch(o1, None, s * (op["m5a_cjd"] + op["m5a_cgdol"] + op["m3a_cjd"] + op["m3a_cgdol"]
                          + op["m6a_cgg"] + op["m6a_cgsol"] + op["msa_cgg"]))

    # Rz, Cc and the overlap of m6a
    branch(o1, miller, 1 / rz)
    branch(miller, out, s * cc)
    branch(o1, out, s * op["m6a_cgdol"])

    # Output: m6a, m7a, wiring and the CMFB sense
    matrix[:, out, o1] += op["m6a_gm"]
    branch(out, None, op["m6a_gds"] + op["m7a_gds"])
    branch(out, None, s * (op["m6a_cjd"] + op["m7a_cjd"] + op["m7a_cgdol"] + (20 + sense_ff) * 1e-15))

    # Ci into the summing node, with its wiring and the gate of m1a
    branch(out, summing, s * CI_FF * 1e-15)
    branch(summing, None, s * (20e-15 + op["m1a_cgg"] + op["m1a_cgsol"] + op["m1a_cgdol"]))

    # Cs behind its two switches, and the unused node tied down in phase1_open
    if case == "phase2":
        branch(summing, sampled, 1 / SWITCHES_OHM)
    elif case == "phase1":
        branch(out, sampled, 1 / SWITCHES_OHM)
    branch(sampled, None, 1.0 if case == "phase1_open" else s * CS_FF * 1e-15)
    return np.linalg.solve(matrix, drive)[:, summing, 0]


def direct_margins(op, case, **values):
    """Crossing, phase margin, -180 degree frequency and gain margin of direct_loop_gain, interpolated on a scan."""
    frequencies = np.logspace(6, 11, 25001)
    gains = direct_loop_gain(op, case, frequencies, **values)
    level, phase = np.log(np.abs(gains)), np.degrees(np.unwrap(np.angle(gains)))

    above = np.argmax(level < 0)
    x = level[above - 1] / (level[above - 1] - level[above])
    crossing = frequencies[above - 1] * (frequencies[above] / frequencies[above - 1]) ** x
    margin = 180 + phase[above - 1] + x * (phase[above] - phase[above - 1])

    turned = np.argmax(phase <= -180)
    y = (phase[turned - 1] + 180) / (phase[turned - 1] - phase[turned])
    phase_180 = frequencies[turned - 1] * (frequencies[turned] / frequencies[turned - 1]) ** y
    gain_margin = -20 / math.log(10) * (level[turned - 1] + y * (level[turned] - level[turned - 1]))
    return crossing, margin, phase_180, gain_margin


@pytest.mark.parametrize("case", ["phase2", "phase1", "phase1_open"])
def test_hand_loop_against_direct_evaluation(case):
    found = hand.loop(operating_point(), SIZING, case)
    crossing, margin, _, _ = direct_margins(operating_point(), case)
    print(f"{case}: hand {found.crossing / 1e6:.2f} MHz {found.margin:.2f} deg, "
          f"direct {crossing / 1e6:.2f} MHz {margin:.2f} deg")
    assert found.crossing == pytest.approx(crossing, rel=1e-4)
    assert found.margin == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("case", ["phase2", "phase1", "phase1_open"])
def test_hand_gain_margin_against_direct_evaluation(case):
    found = hand.loop(operating_point(), SIZING, case)
    _, _, phase_180, gain_margin = direct_margins(operating_point(), case)
    print(f"{case}: hand -180 degrees at {found.phase_180 / 1e6:.0f} MHz, {found.gain_margin:.2f} dB, "
          f"direct {phase_180 / 1e6:.0f} MHz, {gain_margin:.2f} dB")
    assert found.phase_180 == pytest.approx(phase_180, rel=1e-4)
    assert found.gain_margin == pytest.approx(gain_margin, abs=0.01)


def test_loop_gain_against_direct_evaluation_at_spot_frequencies():
    frequencies = [1e3, 2e8, 2e9, 2e10]
    found = hand.loop_gain(operating_point(), SIZING, "phase1", frequencies)
    expected = direct_loop_gain(operating_point(), "phase1", frequencies)
    print("hand / direct:", ", ".join(f"{abs(ratio):.9f}" for ratio in found / expected))
    assert found == pytest.approx(expected, rel=1e-9)


def test_compensation_cap_from_the_sizing():
    assert hand.compensation_cap_ff(SIZING) * 1e-15 == pytest.approx(CC_F)
    assert hand.compensation_cap_ff(SIZING, {"cap": "wcs"}) * 1e-15 == pytest.approx(1.1 * CC_F)
    assert hand.nulling_resistor_ohm(SIZING) == pytest.approx(RZ_OHM)
    assert hand.nulling_resistor_ohm(SIZING, {"res": "bcs"}) == pytest.approx(234.0 * 4.5 / 0.512 + 140.0)


@pytest.mark.parametrize("section", ["typ", "bcs", "wcs"])
def test_compensation_parts_against_the_kit(tmp_path, section):
    # The kit's cap_cmim adds 40 aF/um of edge, 1.9 fF on this plate, which the hand value leaves out
    deck = (f"* rz and cc\n{spice.kit_header('tt', section, section)}.temp 27\n"
            f"vr r 0 dc 0.01\nxrz r 0 0 rppd w=0.5u l=4.5u b=0 m=1\n"
            f"vc c 0 dc 0 ac 1\nxcc c 0 cap_cmim w=12.0u l=12.0u\n"
            ".control\nop\nlet rz_ohm = -0.01/i(vr)\nprint rz_ohm\nac lin 1 1meg 1meg\n"
            "let cc_ff = 1e15*abs(i(vc))/(2*pi*1e6)\nprint cc_ff\n.endc\n.end\n")
    figures = spice.parse_figures(spice.run(deck, tmp_path), tmp_path / "run.log")
    corner = {"cap": section, "res": section}
    print(f"{section}: Rz hand {hand.nulling_resistor_ohm(SIZING, corner):.1f} ohm, kit {figures['rz_ohm']:.1f} ohm; "
          f"Cc hand {hand.compensation_cap_ff(SIZING, corner):.1f} fF, kit {figures['cc_ff']:.1f} fF")
    assert hand.nulling_resistor_ohm(SIZING, corner) == pytest.approx(figures["rz_ohm"], rel=1e-3)
    assert hand.compensation_cap_ff(SIZING, corner) == pytest.approx(figures["cc_ff"], rel=0.01)


def test_hand_loop_at_one_point():
    # GBW 422.8 uS / (2 pi 216 fF) = 311.5 MHz. Rz = 2285.2 + 140 = 2425.2 ohm, so the
    # zero is 1 / (2 pi 216 fF (2425.2 - 732.6) ohm) = 435.3 MHz. C1 = 2.458 + 6.640 +
    # 1.534 + 3.640 + 8.764 + 5.732 + 0.461 = 29.23 fF, so Rz and C1 give 2245 MHz.
    # The phase-1 output has Ci of 672 fF into 20 + 47.98 fF, 20 fF, 100.86 fF, Cs
    # of 336 fF and 26.39 fF of its own, 545.0 fF, so p2 = 1.365 mS 216 fF / (2 pi
    # (29.23 x 545.0 + 29.23 x 216 + 216 x 545.0) fF^2) = 335.3 MHz. fa holds 37.90 fF
    # against 660.6 uS, 2774 MHz.
    named = hand.poles(operating_point(), SIZING, "phase1")
    print(", ".join(f"{name} {hertz / 1e6:.1f} MHz" for name, hertz in named.items()))
    assert named["gbw"] / 1e6 == pytest.approx(311.5, abs=0.1)
    assert named["zero"] / 1e6 == pytest.approx(435.3, abs=0.1)
    assert named["resistor_pole"] / 1e6 == pytest.approx(2245, abs=1)
    assert named["output_pole"] / 1e6 == pytest.approx(335.3, abs=0.2)
    assert named["folding_pole"] / 1e6 == pytest.approx(2774, abs=1)

    # The direct evaluation puts the crossing at 223.65 MHz with 78.28 degrees
    found = hand.loop(operating_point(), SIZING, "phase1")
    print(f"{found.crossing / 1e6:.2f} MHz, {found.margin:.2f} deg")
    assert found.crossing / 1e6 == pytest.approx(223.65, abs=0.02)
    assert found.margin == pytest.approx(78.28, abs=0.01)


def test_stage_gains_at_one_point():
    first, second = hand.stage_gains(operating_point())
    assert first == pytest.approx(422.8 / (7.715 + 31.78 * (16.94 + 12.99) / 527.5), rel=1e-6)
    assert second == pytest.approx(1365 / (70.49 + 12.76), rel=1e-6)


def test_stage_gains_in_db_add_up_to_the_dc_gain():
    # 422.8 uS into 9.518 uS is 32.95 dB, and 1.365 mS into 83.25 uS is 24.29 dB
    found = hand.figures(operating_point(), SIZING, TYPICAL_RESULT)
    print(f"first stage {found['first_stage_db']:.3f} dB, second stage {found['second_stage_db']:.3f} dB, "
          f"DC gain {found['dc_gain_db']:.3f} dB")
    assert found["first_stage_db"] == pytest.approx(32.952, abs=0.001)
    assert found["second_stage_db"] == pytest.approx(24.295, abs=0.001)
    assert found["first_stage_db"] + found["second_stage_db"] == pytest.approx(found["dc_gain_db"], abs=1e-9)


@pytest.mark.parametrize("first, second", [(4.0, 16.0), (16.0, 4.0)])
def test_more_load_lowers_the_margin(first, second):
    # The sense plate of 4 um holds 24 fF, that of 16 um 384 fF
    margins = {width: hand.loop(operating_point(), resized("cmfb", "sense_w_um", width), "phase1").margin
               for width in (first, second)}
    print(", ".join(f"sense {width} um: {margin:.2f} deg" for width, margin in margins.items()))
    assert (margins[first] < margins[second]) == (first > second)
    assert abs(margins[first] - margins[second]) > 3


@pytest.mark.parametrize("first, second", [(3.0, 6.0), (6.0, 3.0)])
def test_longer_resistor_moves_the_zero_down(first, second):
    found = {}
    for length in (first, second):
        data = resized("ota", "rz_l_um", length)
        found[length] = (hand.poles(operating_point(), data, "phase1")["zero"],
                         hand.loop(operating_point(), data, "phase1").margin,
                         direct_margins(operating_point(), "phase1", rz=hand.nulling_resistor_ohm(data))[1])
    for length, (zero, margin, direct) in found.items():
        print(f"Rz {length} um: zero {zero / 1e6:.0f} MHz, margin {margin:.2f} deg, direct {direct:.2f} deg")
        assert margin == pytest.approx(direct, abs=0.01)
    assert (found[first][0] < found[second][0]) == (first > second)
    assert (found[first][1] > found[second][1]) == (first > second)


# Phase loads

def test_phase_loads_at_one_point():
    # Each output holds 20 fF of wiring and the CMFB sense, and cin comes with its wiring
    cin = 67.98
    loads = hand.phase_loads(SIZING, cin)
    print(", ".join(f"{case} {load:.2f} fF" for case, load in loads.items()))
    assert loads["phase2"] == pytest.approx(CI_FF * (CS_FF + cin) / (CI_FF + CS_FF + cin) + 20 + SENSE_FF, rel=1e-9)
    assert loads["phase1"] == pytest.approx(CS_FF + CI_FF * cin / (CI_FF + cin) + 20 + SENSE_FF, rel=1e-9)
    assert loads["phase1_open"] == pytest.approx(CI_FF * cin / (CI_FF + cin) + 20 + SENSE_FF, rel=1e-9)


def test_unknown_case_fails():
    with pytest.raises(hand.HandError, match="no load case 'phase3'"):
        hand.loop(operating_point(), SIZING, "phase3")


@pytest.mark.parametrize("case, margin, gain_margin", [
    ("phase2", 88.85, 19.06), ("phase1", 78.28, 18.71), ("phase1_open", 92.71, 13.25)])
def test_margin_of_the_figures(case, margin, gain_margin):
    # The direct evaluation of each case gives these margins
    found = hand.figures(operating_point(), SIZING, TYPICAL_RESULT)
    print(f"{case}: {found[f'pm_{case}_deg']:.3f} deg, {found[f'gm_{case}_db']:.3f} dB")
    assert found[f"pm_{case}_deg"] == pytest.approx(margin, abs=0.01)
    assert found[f"gm_{case}_db"] == pytest.approx(gain_margin, abs=0.01)


# Hand margins against ota_loop at run time

# The hand model reads more of each device than characterize probes
LOOP_PARAMETERS = tuple(dict.fromkeys(characterize.PARAMETERS + ("gmb", "cdg", "cgdol", "cgsol", "cjd", "cjs")))


def simulated_loop(corner, folder):
    """ota_loop at one corner, with the operating point of its phase-1 ota."""
    cell = netlist.write_cell("ota", DESIGN, folder / "netlist")
    probes = "\n".join(
        f"let op_{device}_{parameter} = abs(@n.xdut_phase1.x{device}.nsg13_lv_{kind}mos[{parameter}])\n"
        f"print op_{device}_{parameter}"
        for device, kind in characterize.DEVICES.items() for parameter in LOOP_PARAMETERS)
    body = (ROOT / "benches/ota_loop.sp").read_text().split("\n", 1)[1]
    assert body.count("\n.control\nop\n") == 1, "ota_loop has no single operating point to probe"
    deck = spice.at_corner(body.replace("\n.control\nop\n", f"\n.control\nop\n{probes}\n"), corner, cell, "ota_loop")
    figures = spice.parse_figures(spice.run(deck, folder / "run"), folder / "run/run.log")
    return {key[3:]: number for key, number in figures.items() if key.startswith("op_")}, figures


@pytest.mark.parametrize("name", ["typical", "fast_cold"])
def test_hand_margins_against_ota_loop(tmp_path, name):
    corner = next(c for c in characterize.corners() if c["name"] == name)
    print(f"running ota_loop at {name} on the schematic")
    point, simulated = simulated_loop(corner, tmp_path)
    found = hand.figures(point, DESIGN, {"corner": name})
    for case in hand.CASES:
        print(f"{case}: margin hand {found[f'pm_{case}_deg']:.2f} deg, ota_loop {simulated[f'pm_{case}_deg']:.2f} deg; "
              f"gain margin hand {found[f'gm_{case}_db']:.2f} dB, ota_loop {simulated[f'gm_{case}_db']:.2f} dB; "
              f"crossing hand {found[f'crossing_{case}_mhz']:.1f} MHz, ota_loop {simulated[f'crossing_{case}_mhz']:.1f} MHz")
    for case in hand.CASES:
        assert found[f"pm_{case}_deg"] == pytest.approx(simulated[f"pm_{case}_deg"], abs=5)
        assert found[f"gm_{case}_db"] == pytest.approx(simulated[f"gm_{case}_db"], abs=3)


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


def test_slew_takes_the_corner_of_the_plate():
    op = operating_point(m4a_ids=47.5e-6, m3a_ids=28e-6, m7a_ids=1e-3)
    assert hand.slew_rate(op, SIZING, 265, {"cap": "bcs"}) == pytest.approx(19.5e-6 / (0.9 * CC_F) / 1e6)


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
    """Error of the closed loop of crossing / (s (1 + s / pole)), integrated as y'' + pole y' + crossing pole (y - 1) = 0."""
    done = solve_ivp(lambda t, y: [y[1], crossing * pole * (1 - y[0]) - pole * y[1]],
                     (0, seconds), [0.0, 0.0], rtol=1e-10, atol=1e-13)
    return 1 - done.y[0, -1]


def two_pole_modes(crossing, pole):
    return hand.closed_loop_modes(Polynomial([crossing]), Polynomial([0.0, 1.0, 1 / pole]))


@pytest.mark.parametrize("pole", [1.2e9, 3.9e9, 2e10])
def test_step_error_against_integration(pole):
    # Damping 0.55, 0.99 and 2.2 around a crossing of 1 Grad/s
    found = hand.step_error(two_pole_modes(1e9, pole), 3e-9)
    expected = ode_step_error(1e9, pole, 3e-9)
    print(f"pole {pole:.2g}: from the modes {found:.6g}, integrated {expected:.6g}")
    assert found == pytest.approx(expected, rel=1e-5, abs=1e-9)


def test_step_error_of_a_far_pole_is_the_single_pole_one():
    assert hand.step_error(two_pole_modes(1e9, 1e14), 5e-9) == pytest.approx(math.exp(-5), rel=1e-4)


@pytest.mark.parametrize("seconds", [1e-9, 2.5e-9, 4e-9, 6e-9])
def test_step_envelope_bounds_the_ringing(seconds):
    modes = two_pole_modes(1e9, 1.2e9)
    signed, envelope = hand.step_error(modes, seconds), hand.step_envelope(modes, seconds)
    print(f"{seconds * 1e9:.1f} ns: error {signed:.4g}, envelope {envelope:.4g}")
    assert envelope >= abs(signed)
    assert envelope == pytest.approx(2 * abs(modes[0][1]) * math.exp(modes[0][0].real * seconds), rel=1e-12)


def test_settling_at_one_point():
    # 19.64 uA / 216 fF = 90.93 V/us slews to 85.1 mV in 1.81 ns, and the last
    # 8.19 ns are linear at the phase-2 crossing of 170.0 MHz
    op = operating_point()
    load = hand.phase_loads(SIZING, 67.98)["phase2"] + 26.39
    slew = hand.slew_rate(op, SIZING, load)
    crossing = hand.loop(op, SIZING, "phase2").crossing
    modes = hand.closed_loop_modes(*hand.loop_transfer(op, SIZING, "phase2"))
    linear_v = slew * 1e6 / (2 * math.pi * crossing)
    linear_s = 10e-9 - (0.25 - linear_v) / (slew * 1e6)
    expected = 100 * linear_v / 0.25 * hand.step_envelope(modes, linear_s)
    found = hand.settling_error_pct(slew, crossing, modes)
    print(f"slew {slew:.2f} V/us, linear from {1e3 * linear_v:.1f} mV for {1e9 * linear_s:.2f} ns: {found:.4g} %")
    assert slew == pytest.approx(90.93, abs=0.01)
    assert found == pytest.approx(expected, rel=1e-9)
    assert found == hand.figures(op, SIZING, TYPICAL_RESULT)["settling_error_pct"]
    assert found == pytest.approx(0.00662, rel=0.01)


def test_no_time_left_after_slewing_is_full_error():
    modes = two_pole_modes(1e9, 1e14)
    assert hand.settling_error_pct(20.0, 170e6, modes) == 100.0


# Sensitivity to load mismatch

def test_load_mismatch_at_one_point():
    conductance = 7.715 + 31.78 * (16.94 + 12.99) / 527.5
    expected = 20 / math.log(10) * 0.01 * 7.715 / conductance
    found = hand.load_mismatch_db_per_pct(operating_point())
    print(f"{found:.4f} dB per percent of gds3")
    assert found == pytest.approx(expected, rel=1e-6)
    assert found == pytest.approx(0.0704, abs=0.0005)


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
    assert found["load_mismatch_db_per_pct"] == pytest.approx(0.0704, abs=0.0005)
    assert found["cross_coupled_mismatch_db_per_pct"] == pytest.approx(1.153, abs=0.001)


# Supply current and the figures table

def test_supply_current_at_one_point():
    expected = 10 + 2 * 42.5 + 2 * 110 + 12.06 + 5.194 + 2 * 4.396 + 8.947
    assert hand.supply_current_ua(operating_point(), SIZING) == pytest.approx(expected, rel=1e-9)


def test_rows_name_hand_and_simulated_figures():
    found = hand.figures(operating_point(), SIZING, TYPICAL_RESULT)
    for label, hand_key, _ in characterize.ROWS:
        assert hand_key is None or hand_key in found, f"{label}: hand figure {hand_key} is missing"
    print(f"{len(characterize.ROWS)} rows checked")


def test_probes_cover_the_hand_model():
    probed = {f"{device}_{parameter}" for device in characterize.DEVICES for parameter in characterize.PARAMETERS}
    missing = sorted(set(TYPICAL_POINT) - probed)
    print(f"{len(TYPICAL_POINT)} entries read, {len(missing)} not probed by characterize")
    assert not missing, f"characterize does not probe {', '.join(missing)}"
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


@pytest.mark.parametrize("result, message", [({}, "no corner"), ({"corner": "nominal"}, "no corner 'nominal'")])
def test_result_without_a_known_corner_fails(result, message):
    with pytest.raises(hand.HandError, match=message):
        hand.figures(operating_point(), SIZING, result)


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


def test_overdamped_kick_is_not_a_dropped_figure():
    result = {"corner": "typical", "settling_error_pct": 0.01, "kick_ring_mhz": None, "kick_decay_ns": None}
    assert characterize.unresolved([result]) == []
    result["settling_error_pct"] = None
    assert characterize.unresolved([result]) == [("typical", "settling_error_pct")]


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


# Figures block of the document and the command line

KINDS = {"hand": 0, "schematic": 1, "extracted": 1}


def canned(kind, corners=("typical", "slow_hot")):
    """Results of one kind, with every key that ROWS gives that kind.

    Each value reads as kind, corner and key number (3112 is the extracted
    run at the second corner, key 12), so a misplaced cell shows."""
    column = KINDS[kind]
    keys = dict.fromkeys(row[1 + column] for row in characterize.ROWS if row[1 + column])
    return [{"corner": corner, **{key: 1000 * (list(KINDS).index(kind) + 1) + 100 * number + position
                                  for position, key in enumerate(keys)}}
            for number, corner in enumerate(corners)]


def doc_cells(block):
    """The cells of each row of the figures block, by the row's label."""
    rows = {}
    for line in block.splitlines():
        if line.startswith("| "):
            cells = [text.strip() for text in line.split("|")[1:-1]]
            rows[cells[0]] = cells[1:]
    return rows


def test_doc_table_places_each_figure():
    hands, schematic, extracted = (canned(kind) for kind in KINDS)
    block = characterize.doc_table(hands, schematic, extracted, "build/netlist/ota.spice",
                                   "build/extract/ota.spice")
    print(block)
    rows = doc_cells(block)

    def cells(*keys):
        return [characterize.cell(results[number][key]) if key else ""
                for number in range(2) for results, key in zip((hands, schematic, extracted), keys)]

    assert rows["Figure"] == [f"{corner} {kind}" for corner in ("typical", "slow_hot") for kind in KINDS]
    assert rows["DC gain (dB)"] == cells("dc_gain_db", "dc_gain_db", "dc_gain_db")
    assert rows["GBW (MHz)"] == cells("gbw_mhz", "unity_gain_mhz", "unity_gain_mhz")
    assert rows["First stage gain (dB)"] == cells("first_stage_db", None, None)
    assert rows["Feedback factor, phase 2"] == cells(None, "beta_phase2", None)
    assert rows["End of the step, shift from the schematic (mV)"] == cells(None, None, "step_final_shift_mv")
    assert rows["Slew rate across the compensation capacitor, outp to mza (V/us)"] == \
        cells("slew_v_per_us", "compensation_slew_v_per_us", "compensation_slew_v_per_us")


def fake_characterize(monkeypatch, settling_error_pct=0.0159):
    """Canned results for main at one corner, with the extracted settling error given."""
    hands, schematic, extracted = (canned(kind, ("typical",)) for kind in KINDS)
    extracted[0]["settling_error_pct"] = settling_error_pct
    monkeypatch.setattr(characterize, "characterize", lambda *args: ([(schematic[0], {})], extracted))
    monkeypatch.setattr(hand, "figures", lambda point, data, result: hands[0])
    return hands[0], schematic[0], extracted[0]


def run_main(tmp_path, capsys):
    status = characterize.main(["--extracted", str(COUPLING_C), "--out", str(tmp_path),
                                "--sizing", str(ROOT / "tests/cases/hand_sizing.toml")])
    found = capsys.readouterr()
    print(f"main returned {status}, printed {len(found.out.splitlines())} lines, stderr '{found.err.strip()}'")
    return status, found


def test_main_prints_every_table(tmp_path, monkeypatch, capsys):
    results = dict(zip(KINDS, fake_characterize(monkeypatch)))
    status, found = run_main(tmp_path, capsys)
    assert status == 0
    for kind, result in results.items():
        assert f"{kind}:\n| figure | typical |\n" in found.out
        assert f"| dc_gain_db | {characterize.cell(result['dc_gain_db'])} |" in found.out
    assert "coupling:\n| Pair | Capacitance (fF) |" in found.out


@pytest.mark.parametrize("settling, status", [(0.0159, 0), (None, 1)], ids=["resolved", "unresolved"])
def test_main_ends_with_an_error_only_when_a_figure_is_unresolved(tmp_path, monkeypatch, capsys,
                                                                  settling, status):
    fake_characterize(monkeypatch, settling)
    returned, found = run_main(tmp_path, capsys)
    message = "settling_error_pct of the extracted netlist at typical is unresolved"
    assert returned == status
    assert (message in found.err) == (settling is None)


def test_step_error_against_a_single_pole(tmp_path):
    """ota_step on an ideal transconductor of 0.3 mS a side: its error is the
    waveform's own, and the tail decays with the hand time constant."""
    load = spice.integrator_load(SIZING)
    ci, cs, wiring = load["ci_ff"], load["cs_ff"], spice.WIRING_FF
    sense = spice.cmfb_load(SIZING)["sense_ff"]
    beta = ci / (ci + cs + wiring)
    output = 500 + wiring + sense + ci * (1 - beta)
    # Each side's current follows the whole input difference, twice the half circuit's
    tau_ns = output * 1e-15 / (beta * 2 * 0.3e-3) * 1e9

    corner = characterize.corners()[0]
    text = characterize.deck("ota_step.sp.j2", corner, ROOT / "tests/cases/step_slow_ota.spice",
                             **spice.bench_values(SIZING), step_v=0.5, polarity=1)
    log, figures = characterize.simulate(text, tmp_path / "step")
    times, values = transient.read_waveform(tmp_path / "step/vod.txt", "vod")
    edge = float(re.search(r"^phase2_edge\s*=\s*(\S+)", log, re.M).group(1))

    def deviation(after_ns):
        return abs(np.interp(edge + after_ns * 1e-9, times, values) - figures["vod_final"])

    # Read the error again from the waveform, then the decay from 6 to 10 ns
    error = 100 * deviation(10) / abs(figures["vod_final"] - figures["vod_hold"])
    decay = deviation(10) / deviation(6)
    print(f"error: ota_step {figures['error_pct']:.4f} %, waveform {error:.4f} %; decay from 6 to 10 ns "
          f"{decay:.4f}, hand exp(-4 / {tau_ns:.3f} ns) = {math.exp(-4 / tau_ns):.4f}")
    assert figures["error_pct"] == pytest.approx(error, rel=0.02)
    assert decay == pytest.approx(math.exp(-4 / tau_ns), rel=0.1)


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


# Both step polarities

def fake_steps(monkeypatch, falls, rises):
    """one_step returning the given figures for each polarity."""
    base = {"settling_error_pct": 0.02, "phase1_error_pct": 0.01, "kick_overshoot_mv": 20.0, "kick_ring_mhz": 90.0, "kick_decay_ns": 3.0, "slew_v_per_us": 150.0,
            "compensation_slew_v_per_us": 120.0, "step_final_v": -0.5, "step_final_shift_mv": 0.01,
            "step_solver_shift_mv": 0.02}

    def one_step(corner, netlist, data, folder, polarity, schematic=None):
        return dict(base, **(falls if polarity == 1 else rises))
    monkeypatch.setattr(characterize, "one_step", one_step)


@pytest.mark.parametrize("falls, rises, worse", [
    ({"settling_error_pct": 0.048, "phase1_error_pct": 0.01}, {"settling_error_pct": 0.101, "phase1_error_pct": 0.02}, "rises"),
    ({"settling_error_pct": 0.101, "phase1_error_pct": 0.02}, {"settling_error_pct": 0.048, "phase1_error_pct": 0.01}, "falls"),
])
def test_step_takes_the_worse_polarity_in_either_order(monkeypatch, tmp_path, falls, rises, worse):
    fake_steps(monkeypatch, falls, rises)
    result = characterize.step_figures(characterize.corners()[0], "ota.spice", SIZING, tmp_path, schematic=[{}])
    print({key: result[key] for key in ("settling_error_pct", "settling_polarity", "phase1_polarity")})
    assert result["settling_error_pct"] == 0.101 and result["phase1_error_pct"] == 0.02
    assert result["settling_polarity"] == worse and result["phase1_polarity"] == worse
    assert result["settling_error_falls_pct"] == falls["settling_error_pct"]
    assert result["settling_error_rises_pct"] == rises["settling_error_pct"]


@pytest.mark.parametrize("slews", [(150.0, 90.0), (90.0, 150.0)])
def test_step_takes_the_lesser_slew_and_larger_shift(monkeypatch, tmp_path, slews):
    fake_steps(monkeypatch, {"slew_v_per_us": slews[0], "step_solver_shift_mv": 0.01 * slews[0]},
               {"slew_v_per_us": slews[1], "step_solver_shift_mv": 0.01 * slews[1]})
    result = characterize.step_figures(characterize.corners()[0], "ota.spice", SIZING, tmp_path, schematic=[{}])
    print(result["slew_v_per_us"], result["step_solver_shift_mv"])
    assert result["slew_v_per_us"] == 90.0
    assert result["step_solver_shift_mv"] == 1.5


def test_equal_polarities_are_named_so(monkeypatch, tmp_path):
    fake_steps(monkeypatch, {"settling_error_pct": 0.03}, {"settling_error_pct": 0.03})
    result = characterize.step_figures(characterize.corners()[0], "ota.spice", SIZING, tmp_path, schematic=[{}])
    assert (result["settling_error_pct"], result["settling_polarity"]) == (0.03, "equal")


def test_unresolved_polarity_leaves_the_step_unresolved(monkeypatch, tmp_path):
    fake_steps(monkeypatch, {"settling_error_pct": 0.03}, {"settling_error_pct": None})
    result = characterize.step_figures(characterize.corners()[0], "ota.spice", SIZING, tmp_path, schematic=[{}])
    assert result["settling_error_pct"] is None and result["settling_polarity"] is None
    assert ("typical", "settling_error_pct") in characterize.unresolved([dict(result, corner="typical")])
