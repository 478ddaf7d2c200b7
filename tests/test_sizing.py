"""Sizing reader tests"""

import pytest

from gurds import ROOT, sizing

REAL = ROOT / "designs/frontend/sizing.toml"
CASES = ROOT / "tests/cases"


def edited(tmp_path, old, new):
    text = REAL.read_text()
    assert old in text
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_real_sizing_loads():
    data = sizing.load(REAL)
    assert data["kit"] == "ihp-sg13g2"
    assert data["ota"]["group"]["input"]["type"] == "nmos"


def test_missing_key_fails(tmp_path):
    path = edited(tmp_path, "tail_ua = ", "tail_current = ")
    with pytest.raises(sizing.SizingError, match="missing key 'tail_ua'"):
        sizing.load(path)


def test_missing_group_key_fails(tmp_path):
    path = edited(tmp_path, "[ota.group.input]\ntype = \"nmos\"\n", "[ota.group.input]\n")
    with pytest.raises(sizing.SizingError, match="ota.group.input: missing key 'type'"):
        sizing.load(path)


def test_garbled_number_fails():
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.load(CASES / "sizing_garbled.toml")


def test_number_as_text_fails(tmp_path):
    path = edited(tmp_path, "cc_w_um = 12.0", "cc_w_um = \"12.0\"")
    with pytest.raises(sizing.SizingError, match="ota.cc_w_um: expected a number"):
        sizing.load(path)


def test_negative_width_fails(tmp_path):
    path = edited(tmp_path, "w_um = 16.0", "w_um = -16.0")
    with pytest.raises(sizing.SizingError, match="positive"):
        sizing.load(path)


def test_fractional_finger_count_fails(tmp_path):
    path = edited(tmp_path, "nf = 4", "nf = 4.5")
    with pytest.raises(sizing.SizingError, match="whole number"):
        sizing.load(path)


def test_unknown_kit_fails(tmp_path):
    path = edited(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    with pytest.raises(sizing.SizingError, match="unknown kit 'nokit'"):
        sizing.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no such sizing file"):
        sizing.load(tmp_path / "absent.toml")


def test_zero_length_fails(tmp_path):
    path = edited(tmp_path, "l_um = 0.5", "l_um = 0.0")
    with pytest.raises(sizing.SizingError, match="positive"):
        sizing.load(path)


def test_smallest_positive_length_passes(tmp_path):
    path = edited(tmp_path, "l_um = 0.5", "l_um = 0.13")
    assert sizing.load(path)["ota"]["group"]["cascode_bias"]["l_um"] == 0.13
