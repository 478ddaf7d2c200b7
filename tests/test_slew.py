"""Slew testbench and its reader"""

import math

import numpy as np
import pytest

from gurds import ROOT, characterize, netlist, sizing, slew, spice

SIZING = sizing.load(ROOT / "designs/frontend/sizing.toml")
CORNERS = {corner["name"]: corner for corner in characterize.corners()}
LIMITED = ROOT / "tests/cases/slew_limited_ota.spice"
# Current limit of slew_limited_ota, per output
LIMIT_A = 20e-6
STEPS = {"step_on": 5e-9, "step_off": 105e-9}
STOP = 205e-9


def output_load_ff():
    """Capacitance that each output of a transconductor without input capacitance charges while it slews."""
    load = spice.integrator_load(SIZING)
    summing = load["cs_ff"] + spice.WIRING_FF
    series = load["ci_ff"] * summing / (load["ci_ff"] + summing)
    return spice.cmfb_load(SIZING)["sense_ff"] + spice.WIRING_FF + series


def test_current_limit_against_the_hand_slew_rate(tmp_path):
    hand = LIMIT_A / (output_load_ff() * 1e-15) / 1e6
    print(f"running ota_slew at typical on a transconductor clipped at {LIMIT_A * 1e6:g} uA, "
          f"hand slew rate {hand:.3f} V/us into {output_load_ff():.2f} fF")
    found = slew.run(CORNERS["typical"], LIMITED, SIZING, tmp_path / "slew")
    for (name, edge), value in found.items():
        print(f"{name} {edge} {value:.3f} V/us")
    for name in ("outp", "outn"):
        assert found[name, "fall"] == pytest.approx(-hand, rel=0.05)
        assert found[name, "rise"] == pytest.approx(hand, rel=0.05)
    for edge, sense in (("fall", -1), ("rise", 1)):
        assert found["vod", edge] == pytest.approx(2 * sense * hand, rel=0.05)


@pytest.mark.parametrize("corner", CORNERS)
def test_real_ota_reads_every_edge(tmp_path, corner):
    cell = netlist.write_cell("ota", SIZING, tmp_path / "netlist")
    print(f"running ota_slew at {corner} on {cell.name}")
    found = slew.run(CORNERS[corner], cell, SIZING, tmp_path / "slew")
    print(", ".join(f"{output} {edge} {value:.1f}" for (output, edge), value in found.items()) + " V/us")
    assert len(found) == 6
    for (output, edge), value in found.items():
        assert math.isfinite(value)
        assert (value > 0) == (edge == "rise")


# Reader on synthetic records

def ramp_then_settle(sense=1, rate=100e6, span=0.4, tau=1e-9, start=5e-9, stop=60e-9, step=10e-12):
    """An edge at rate V/s from start over span volts, then a single-pole approach to span + rate * tau."""
    time = np.arange(0, stop + step / 2, step)
    ramp = np.clip(time - start, 0, span / rate) * rate
    after = np.clip(time - start - span / rate, 0, None)
    value = ramp + rate * tau * (1 - np.exp(-after / tau))
    return time, 0.6 + sense * value


def write_record(path, time, outp, outn):
    rows = "".join(f" {t:.8e}  {p:.8e}  {n:.8e}  {p - n:.8e} \n" for t, p, n in zip(time, outp, outn))
    path.write_text(" time            v(outp)         v(outn)         vod            \n" + rows)
    return path


def test_ramp_reads_its_rate():
    time, value = ramp_then_settle()
    found = slew.edge_slope(time, value, 1, 5e-9)
    print(f"ramp of 100 V/us read as {found:.4f} V/us")
    assert found == pytest.approx(100, rel=1e-3)


def test_kick_against_the_edge_is_passed_over():
    time, value = ramp_then_settle(sense=-1)
    kick = 0.2 * (1 - np.exp(-np.clip(time - 5e-9, 0, None) / 0.2e-9))
    found = slew.edge_slope(time, value + kick, -1, 5e-9)
    print(f"falling ramp of 100 V/us behind a 0.2 V kick read as {found:.4f} V/us")
    assert found == pytest.approx(-100, rel=0.01)


def test_file_round_trip(tmp_path):
    time, on = ramp_then_settle(start=STEPS["step_on"], stop=STOP)
    off = ramp_then_settle(start=STEPS["step_off"], stop=STOP)[1]
    outn = 0.6 + on - off
    found = slew.slopes(write_record(tmp_path / "slew.txt", time, 1.2 - outn, outn), STEPS, STOP)
    print(", ".join(f"{output} {edge} {value:.3f}" for (output, edge), value in found.items()))
    for (output, edge), value in found.items():
        rate = 200 if output == "vod" else 100
        assert value == pytest.approx(rate if edge == "rise" else -rate, rel=1e-3)


def test_missing_record_fails(tmp_path):
    with pytest.raises(slew.SlewError, match="no waveform file") as raised:
        slew.slopes(tmp_path / "slew.txt", STEPS, STOP)
    print(raised.value)
    assert "slew.txt" in str(raised.value) and "slew rate" in str(raised.value)


@pytest.mark.parametrize("row", [" 2.1e-7  0.3  nan  0.1 \n", " 2.1e-7  0.3  0.9 \n", " 2.1e-7  volts  0.9  0.1 \n"])
def test_garbled_row_fails(tmp_path, row):
    time, value = ramp_then_settle(stop=STOP)
    path = write_record(tmp_path / "slew.txt", time, 1.2 - value, value)
    path.write_text(path.read_text() + row)
    with pytest.raises(slew.SlewError, match="is not a time and 3 finite values") as raised:
        slew.slopes(path, STEPS, STOP)
    print(raised.value)
    assert len(str(raised.value).splitlines()) == 1 and "slew rate" in str(raised.value)


def test_record_that_ends_in_the_segment_fails(tmp_path):
    time, value = ramp_then_settle(stop=7e-9)
    with pytest.raises(slew.SlewError, match="before the slewing segment ends") as raised:
        slew.edge_slope(time, value, 1, 5e-9, source=tmp_path / "slew.txt", figure="outn rise slew rate")
    print(raised.value)
    assert "slew.txt: outn rise slew rate" in str(raised.value)


def test_record_that_ends_before_the_stop_fails(tmp_path):
    time, value = ramp_then_settle(stop=150e-9)
    path = write_record(tmp_path / "slew.txt", time, 1.2 - value, value)
    with pytest.raises(slew.SlewError, match="before the bench's stop") as raised:
        slew.slopes(path, STEPS, STOP)
    print(raised.value)


@pytest.mark.parametrize("case", ["flat", "against"])
def test_edge_without_a_slewing_segment_fails(tmp_path, case):
    time, value = ramp_then_settle()
    if case == "flat":
        value = np.full_like(time, 0.6)
    with pytest.raises(slew.SlewError, match="no slewing segment") as raised:
        slew.edge_slope(time, value, -1, 5e-9, source=tmp_path / "slew.txt", figure="outp fall slew rate")
    print(raised.value)
    assert "slew.txt: outp fall slew rate" in str(raised.value)


def test_edge_too_short_to_resolve_fails():
    time, value = ramp_then_settle(span=0.02, tau=0.01e-9, step=0.1e-9)
    with pytest.raises(slew.SlewError, match="no slewing segment to read"):
        slew.edge_slope(time, value, 1, 5e-9)
