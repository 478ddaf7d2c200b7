"""Characterisation and hand calculation tests"""

import cmath
import math
import re

import numpy as np
import pytest

from gurds import ROOT, characterize, hand, sizing, spice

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


def test_no_crossing_fails():
    with pytest.raises(characterize.CharacterizeError, match="never crosses"):
        characterize.phase_margin(ac_log(1000, 1e5, 2e8), 1e-4)


def test_garbled_log_fails():
    with pytest.raises(characterize.CharacterizeError, match="no AC rows"):
        characterize.phase_margin("Index frequency gdb ph\n0 1.0e1 x y\n", 0.6)


def operating_point(**changes):
    op = {"m1a_gm": 415e-6, "m1a_gds": 37e-6, "m2a_gm": 393e-6, "m2a_gds": 32e-6,
          "m3a_gds": 4e-6, "m4a_gds": 4e-6, "m3a_cgg": 3.6e-15, "m6a_gm": 1.85e-3,
          "m6a_gds": 45e-6, "m6a_cgg": 45e-15, "m7a_gds": 54e-6, "mza_gds": 94e-6,
          "mzc_gds": 462e-6, "m0_ids": 43e-6, "m7a_ids": 136e-6}
    op.update(changes)
    return op


def direct_loop(op, beta, load_ff):
    """The same loop as hand.loop, evaluated as a complex transfer function."""
    cc = hand.miller_cap_ff(SIZING) * 1e-15
    c1 = op["m6a_cgg"] + 2 * op["m3a_cgg"] + 10e-15
    cl = load_ff * 1e-15
    rz = 1 / (op["mza_gds"] + op["mzc_gds"])
    gm6 = op["m6a_gm"]
    gbw = op["m1a_gm"] / (2 * math.pi * cc)
    p2 = gm6 / (2 * math.pi * (cl + c1 + cl * c1 / cc))
    p3 = 1 / (2 * math.pi * rz * c1)
    z = 1 / (2 * math.pi * cc * (rz - 1 / gm6))

    def loop_gain(f):
        s = 1j * f
        return beta * gbw / s * (1 + s / z) / ((1 + s / p2) * (1 + s / p3))

    crossing = next(f for f in np.logspace(6, 11, 200000) if abs(loop_gain(f)) < 1)
    return crossing, 180 + math.degrees(cmath.phase(loop_gain(crossing)))


@pytest.mark.parametrize("rz_conductance", [556e-6, 3e-3])
def test_hand_loop_against_direct_evaluation(rz_conductance):
    # 556 uS puts the zero in the left half plane, 3 mS in the right one
    op = operating_point(mzc_gds=rz_conductance - 94e-6)
    crossing, margin, _, _ = hand.loop(op, SIZING, 0.93, 406)
    expected_crossing, expected_margin = direct_loop(op, 0.93, 406)
    print(f"hand {margin:.2f} deg, direct {expected_margin:.2f} deg")
    assert crossing == pytest.approx(expected_crossing, rel=1e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)


def test_hand_loop_at_one_point():
    # Typical corner of docs/ota.md: 270 MHz and 75.8 degrees at the phase-1 factor
    crossing, margin, gbw, p2 = hand.loop(operating_point(), SIZING, 0.9255, 406.1)
    assert gbw / 1e6 == pytest.approx(305.8, abs=0.5)
    assert crossing / 1e6 == pytest.approx(270, abs=3)
    assert margin == pytest.approx(75.8, abs=0.5)


def test_slew_takes_the_first_stage_when_it_is_slower():
    op = operating_point(m0_ids=43e-6, m7a_ids=136e-6)
    assert hand.slew_rate(op, SIZING, 267) == pytest.approx(43e-6 / 216e-15 / 1e6)


def test_slew_takes_the_sinks_when_they_are_slower():
    op = operating_point(m0_ids=136e-6, m7a_ids=43e-6)
    assert hand.slew_rate(op, SIZING, 267) == pytest.approx(43e-6 / 483e-15 / 1e6)


def test_stage_gains_at_one_point():
    first, second = hand.stage_gains(operating_point())
    assert first == pytest.approx(415 / (4 + 4 + 37 * 32 / 393), rel=1e-6)
    assert second == pytest.approx(1850 / (45 + 54), rel=1e-6)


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


@pytest.mark.parametrize("extracted, schematic, kept", [
    (-0.49889, -0.49880, True),
    (-0.49880, -0.49889, True),
    (-0.49891, -0.49880, False),
    (-0.49880, -0.49891, False),
])
def test_step_end_shift_decides_the_settling_figure(extracted, schematic, kept):
    result = characterize.judge_final({"corner": "typical", "step_final_v": extracted,
                                       "settling_error_pct": 0.01}, schematic)
    print(f"shift {result['step_final_shift_mv']:.3f} mV, kept {kept}")
    assert (result["settling_error_pct"] == 0.01) == kept
    assert characterize.unresolved([result]) == ([] if kept else [("typical", "settling_error_pct")])


@pytest.mark.parametrize("extracted, schematic", [(None, -0.5), (-0.5, float("nan")), ("-0.5", -0.5)])
def test_missing_or_garbled_step_end_fails(extracted, schematic):
    with pytest.raises(characterize.CharacterizeError, match="not a number"):
        characterize.judge_final({"step_final_v": extracted, "settling_error_pct": 0.01}, schematic)


@pytest.mark.parametrize("fall, rise", [(-1.9e8, 2.1e8), (-2.1e8, 1.9e8)])
def test_slew_takes_the_slower_half(fall, rise):
    assert characterize.slower({"miller_fall": fall, "miller_rise": rise}, "miller") == pytest.approx(190)


@pytest.mark.parametrize("figures", [{"miller_fall": -1.9e8}, {"miller_fall": -1.9e8, "miller_rise": float("nan")}])
def test_missing_slew_half_fails(figures):
    with pytest.raises(characterize.CharacterizeError, match="no miller_rise slope"):
        characterize.slower(figures, "miller")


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
    figures = spice.parse_figures(spice.run(text, tmp_path / "step"))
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
    assert found == pytest.approx({("o1a", "o1b"): 1.5, ("za", "zb"): 0.0, ("outp", "outn"): 3.0,
                                   ("cmfb", "outp"): 1.5, ("cmfb", "outn"): 0.0}, rel=1e-9)


def test_coupling_merges_rc_pieces_and_skips_caps_inside_a_net():
    # Cw3 joins two pieces of o1a, so it must not reach o1a / o1b
    found = characterize.coupling(COUPLING_RC)
    print(f"rc form: {found}")
    assert found == pytest.approx({("o1a", "o1b"): 1.0, ("za", "zb"): 0.25, ("outp", "outn"): 1.0,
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
    with pytest.raises(characterize.CharacterizeError, match="net za is not in"):
        characterize.coupling(path)
    print("netlist without za refused")


def test_coupling_table_rounds_to_three_figures():
    text = characterize.coupling_table({("o1a", "o1b"): 1.45242, ("outp", "outn"): 1234.5,
                                        ("cmfb", "outn"): 0.0, ("za", "zb"): 0.99951})
    print(text.splitlines()[2])
    assert text.splitlines()[2:] == ["| o1a / o1b | 1.45 |", "| outp / outn | 1230 |",
                                     "| cmfb / outn | 0 |", "| za / zb | 1.00 |"]
