"""Prediction check of the hand model"""

import math

import pytest

from gurds import ROOT, characterize, spice, verify
from gurds.verify import Comparison

ROWS = {"gurds:verify:settling"}


def judged(figure, predicted, simulated, corner="typical"):
    return Comparison(corner, figure, predicted, simulated)


# Ratio limits

@pytest.mark.parametrize("predicted, simulated, within", [
    (2.01, 1.0, False), (1.99, 1.0, True),
    (1.0, 2.01, False), (1.0, 1.99, True),
    (201.0, 100.0, False), (100.0, 201.0, False),
], ids=["above-past", "above-inside", "below-past", "below-inside", "large-above", "large-below"])
def test_ratio_limits(predicted, simulated, within):
    item = judged("gbw_mhz", predicted, simulated)
    print(f"predicted {predicted}, simulated {simulated}, ratio {item.ratio:.4f}, within {item.within}")
    assert item.within == within


@pytest.mark.parametrize("difference_db, within", [(6.05, False), (5.95, True), (-6.05, False), (-5.95, True)])
def test_gains_are_compared_as_magnitudes(difference_db, within):
    # 20 log10(2) = 6.02 dB
    item = judged("dc_gain_db", 55.0 + difference_db, 55.0)
    print(f"{difference_db:+} dB: ratio {item.ratio:.4f}")
    assert item.within == within


@pytest.mark.parametrize("predicted, simulated", [(None, 1.0), (1.0, None), (float("nan"), 1.0), ("1.0", 1.0)])
def test_a_missing_figure_has_no_ratio_and_is_not_within(predicted, simulated):
    item = judged("white_nv", predicted, simulated)
    assert item.ratio is None and not item.within


def test_a_ratio_of_a_negative_figure_is_refused():
    with pytest.raises(verify.VerifyError, match="not positive"):
        judged("settling_phase2_pct", -0.01, 0.02).ratio


# Worst ratio and verdicts

@pytest.mark.parametrize("order", ["forward", "backward"])
def test_worst_ratio_is_the_furthest_from_1_in_either_order(order):
    items = [judged("gbw_mhz", 1.5, 1.0, "typical"), judged("gbw_mhz", 1.0, 1.6, "slow_hot")]
    if order == "backward":
        items.reverse()
    found = verify.worst(items)["gbw_mhz"]
    print(f"{order}: worst at {found.corner}, ratio {found.ratio:.4f}")
    assert found.corner == "slow_hot"


@pytest.mark.parametrize("order", ["forward", "backward"])
def test_a_figure_without_a_ratio_is_the_worst(order):
    items = [judged("gbw_mhz", 1.9, 1.0, "typical"), judged("gbw_mhz", None, 1.0, "fast_cold")]
    if order == "backward":
        items.reverse()
    assert verify.worst(items)["gbw_mhz"].corner == "fast_cold"


def test_verdicts():
    items = [judged("gbw_mhz", 1.2, 1.0), judged("dc_gain_db", 50.0, 57.0),
             judged("settling_phase2_pct", 0.001, 0.01), judged("settling_phase1_pct", None, 0.01)]
    found = verify.verdicts(items, ROWS)
    print(found)
    assert found == {"gbw_mhz": "within", "dc_gain_db": "fails", "settling_phase2_pct": "listed",
                     "settling_phase1_pct": "listed"}


def test_one_corner_outside_fails_the_figure():
    items = [judged("gbw_mhz", 1.2, 1.0, "typical"), judged("gbw_mhz", 2.2, 1.0, "fast_cold")]
    assert verify.verdicts(items, set()) == {"gbw_mhz": "fails"}


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(verify.VerifyError, match="no pending list"):
        verify.pending_rows(tmp_path / "pending")


# Hand figure

def test_white_density_by_hand():
    # gm1 400 uS, gm4 300 uS, gm3 100 uS at 27 C: 8 kT (2/3) (800 uS) / (400 uS)^2 = 1.1051e-16 V^2/Hz
    op = {"m1a_gm": 400e-6, "m4a_gm": 300e-6, "m3a_gm": 100e-6}
    found = verify.white_density_nv(op, 27.0)
    by_hand = 1e9 * math.sqrt(8 * 1.380649e-23 * 300.15 * (2 / 3) * 800e-6 / 400e-6 ** 2)
    print(f"{found:.4f} nV/sqrt(Hz), by hand {by_hand:.4f}")
    assert found == pytest.approx(10.5122, rel=1e-4)
    assert found == pytest.approx(by_hand, rel=1e-12)


# The command

def run_main(tmp_path, capsys, *words):
    doc = tmp_path / "verify.md"
    status = verify.main(["--out", str(tmp_path / "out"), "--doc", str(doc), *words])
    out, err = capsys.readouterr()
    print(out + err)
    return status, out, err


def test_a_testbench_that_stops_fails_in_one_line(tmp_path, capsys, monkeypatch):
    def stops(text, folder):
        raise spice.SpiceError(f"ngspice failed in {folder} (exit 1); see run.log")
    monkeypatch.setattr(characterize, "simulate", stops)
    status, out, err = run_main(tmp_path, capsys, "--jobs", "1")
    assert status == 1 and out == ""
    assert len(err.splitlines()) == 1 and err.startswith("verify: ngspice failed in ") and "ota_ac" in err


def test_a_run_without_its_figure_fails_naming_file_and_figure(tmp_path, capsys, monkeypatch):
    def no_gain(text, folder):
        log = "cin_ff = 1.0e+01\n"
        return log, spice.parse_figures(log, folder / "run.log")
    monkeypatch.setattr(characterize, "simulate", no_gain)
    status, out, err = run_main(tmp_path, capsys, "--jobs", "1")
    assert status == 1
    assert len(err.splitlines()) == 1 and "ota_ac/run.log: no dc_gain_db" in err


def test_a_garbled_line_fails_in_one_line(tmp_path, capsys, monkeypatch):
    def garbled(text, folder):
        log = "dc_gain_db = 5.7e+01\ndc_gain_db = five\n"
        return log, spice.parse_figures(log, folder / "run.log")
    monkeypatch.setattr(characterize, "simulate", garbled)
    status, out, err = run_main(tmp_path, capsys, "--jobs", "1")
    assert status == 1
    assert len(err.splitlines()) == 1 and err.startswith("verify: ") and "run.log" in err


def test_no_jobs_is_refused(tmp_path, capsys):
    status, out, err = run_main(tmp_path, capsys, "--jobs", "0")
    assert status == 1 and "at least one job" in err


def test_the_report_names_its_command_and_every_figure():
    items = [judged(key, 1.0, 1.1, corner) for key, *_ in verify.FIGURES for corner in ("typical", "slow_hot")]
    text = verify.report(items, set(), "python -m gurds.verify")
    assert text.startswith("<!-- Generated by `python -m gurds.verify`. Do not edit. -->")
    rows, verdicts = verify.table(items), verify.summary(items, set())
    assert rows in text and verdicts in text
    for _, label, *_ in verify.FIGURES:
        assert rows.count(f"| {label} |") == 1 and verdicts.count(f"| {label} |") == 1
