"""Batch ngspice tests"""

import pytest

from gurds import spice


def test_figures_are_read():
    log = "noise\ndc_gain_db          =  5.681e+01\n  gbw_mhz = 255.0\nv(outp) = 0.6\n"
    assert spice.parse_figures(log) == {"dc_gain_db": 56.81, "gbw_mhz": 255.0}


def test_a_good_deck_runs(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"
    assert spice.parse_figures(spice.run(deck, tmp_path / "run"))["vb"] == pytest.approx(0.75)
    assert "set num_threads=1" in (tmp_path / "run/.spiceinit").read_text().splitlines()


def test_a_failing_deck_raises(tmp_path):
    deck = "broken\nv1 a 0 1\nr1 a 0 nosuchvalue\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / "run")


def test_a_deck_that_quits_with_an_error_raises(tmp_path):
    deck = "stop\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho ERROR stop here\nquit 1\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="exit 1"):
        spice.run(deck, tmp_path / "run")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="spiceinit is missing"):
        spice.run("empty\n.end\n", tmp_path / "run")
