"""Sizing reader tests"""

import tracemalloc

import pytest

from gurds import ROOT, sizing

REAL = ROOT / "designs/frontend/sizing.toml"
CASES = ROOT / "tests/cases"


def test_real_sizing_loads():
    data = sizing.load(REAL)
    assert data["kit"] == "ihp-sg13g2"
    assert data["ota"]["group"]["input"]["type"] == "nmos"


@pytest.mark.parametrize("old, new, message", [
    ("tail_ua = 45.0\n", "", "ota: missing key 'tail_ua'"),
    ("tail_ua = ", "tail_current = ", "ota.tail_current: no such key in \\[ota\\]"),
    ("[ota.group.input]\ntype = \"nmos\"\n", "[ota.group.input]\n", "ota.group.input: missing key 'type'"),
    ("cc_w_um = 11.85", "cc_w_um = \"11.85\"", "ota.cc_w_um: expected a number"),
    ("w_um = 36.0", "w_um = -36.0", "positive"),
    ("l_um = 0.5", "l_um = 0.0", "positive"),
    ("nf = 4", "nf = 4.5", "whole number"),
    ("nf = 4", "nf = 0", "whole number"),
    ("type = \"nmos\"", "type = \"nfet\"", "expected 'nmos' or 'pmos'"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "unknown kit 'nokit'"),
    ("cs_units = 7", "cs_units = 7.0", "integrator.cs_units: expected a whole number"),
    ("unit_um2 = 32.0\n", "", "integrator: missing key 'unit_um2'"),
])
def test_bad_sizing_fails(edited, tmp_path, old, new, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(edited(old, new))


@pytest.mark.parametrize("text, message", [
    ('kit = "ihp-sg13g2"\nota = 5\n', "ota: expected a table [ota], got 5"),
    ('kit = "ihp-sg13g2"\n[ota]\ngroup = "all"\n', "ota.group: expected a table [ota.group], got 'all'"),
    ('kit = "ihp-sg13g2"\n[ota.group]\ntail = 1\n', "ota.group.tail: expected a table [ota.group.tail], got 1"),
])
def test_section_that_is_not_a_table_fails(tmp_path, text, message):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError) as raised:
        sizing.load(path)
    assert str(raised.value) == message


def test_smallest_positive_length_passes(edited, tmp_path):
    path = edited("l_um = 0.5", "l_um = 0.13")
    assert sizing.load(path)["ota"]["group"]["bias_p"]["l_um"] == 0.13


def test_garbled_number_fails():
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.load(CASES / "sizing_garbled.toml")


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no such sizing file"):
        sizing.load(tmp_path / "absent.toml")


# Unknown keys

@pytest.mark.parametrize("old, new, message", [
    ("w_um = 20.0", "wdith_um = 20.0",
     "ota.group.input.wdith_um: no such key in [ota.group.input], did you mean w_um?"),
    ("cc_w_um = 11.85", "cc_width_um = 11.85", "ota.cc_width_um: no such key in [ota], did you mean cc_w_um?"),
    ("cs_units = 7", "cs_unit = 7", "integrator.cs_unit: no such key in [integrator], did you mean cs_units?"),
    ("sense_l_um = 8.2", "sense_l_um = 8.2\nsense_h_um = 8.2",
     "cmfb.sense_h_um: no such key in [cmfb], did you mean sense_w_um?"),
    ('kit = "ihp-sg13g2"', 'kit = "ihp-sg13g2"\nosr = 64', "osr: no such key in the top level of the sizing"),
    ("[ota.group.input]", "[ota.group.inputs]",
     "ota.group.inputs: no such group in [ota.group], did you mean input?"),
    ("[ota.group.sense]", "[ota.group.monitor]", "ota.group.monitor: no such group in [ota.group]"),
    ("ibias_ua = 10.0", "ibias_ua = 10.0\nvdd_v = 1.2", "ota.vdd_v: no such key in [ota]"),
])
def test_unknown_key_named_with_its_section(edited, tmp_path, old, new, message):
    with pytest.raises(sizing.SizingError) as raised:
        sizing.load(edited(old, new))
    print(raised.value)
    assert str(raised.value) == message


def test_every_key_of_the_design_is_known():
    data = sizing.load(REAL)
    assert set(data) == set(sizing.TOP_KEYS)
    assert set(data["ota"]) == {*sizing.OTA_KEYS, "group"}
    assert set(data["ota"]["group"]) == set(sizing.OTA_GROUPS)
    assert all(set(group) == set(sizing.GROUP_KEYS) for group in data["ota"]["group"].values())
    assert set(data["integrator"]) == set(sizing.INTEGRATOR_KEYS)
    assert set(data["cmfb"]) == set(sizing.CMFB_KEYS)


# Bounds, each just past and just inside its limit

def tail(nf, m):
    """The tail group with nf fingers of 2 um and m copies."""
    return f"[ota.group.tail]\ntype = \"nmos\"\nw_um = {2.0 * nf:.1f}\nl_um = 0.8\nnf = {nf}\nm = {m}\n"


# The design's own tail group, which the cases replace
TAIL = tail(18, 1)


@pytest.mark.parametrize("old, new, message", [
    (TAIL, tail(16, 5), "ota.group.tail.m: 5 copies of 16 fingers is more than the 64 fingers that the layout "
                        "draws of one device, so m can be at most 4"),
    (TAIL, tail(16, 1000000000), "ota.group.tail.m: 1000000000 copies of 16 fingers is more than the 64 fingers "
                                 "that the layout draws of one device, so m can be at most 4"),
    (TAIL, tail(65, 1), "ota.group.tail.nf: 65 fingers is more than the 64 that the layout draws of one device"),
    (TAIL, tail(1, 65), "ota.group.tail.m: 65 copies of 1 finger is more than the 64 fingers that the layout "
                        "draws of one device, so m can be at most 64"),
    ("cs_units = 7", "cs_units = 65",
     "integrator.cs_units: 65 units is outside 1 to 64 units, the size of the capacitor array"),
    ("cs_units = 7", "cs_units = 1000000000",
     "integrator.cs_units: 1000000000 units is outside 1 to 64 units, the size of the capacitor array"),
    ("ci_units = 14", "ci_units = 65",
     "integrator.ci_units: 65 units is outside 1 to 64 units, the size of the capacitor array"),
    ("unit_um2 = 32.0", "unit_um2 = 900.01", "integrator.unit_um2: 900.01 um2 is outside 4 to 900 um2, "
                                             "the area of one plate of Magic's sg13g2::cap_cmim generator"),
    ("unit_um2 = 32.0", "unit_um2 = 1e9", "integrator.unit_um2: 1e+09 um2 is outside 4 to 900 um2, "
                                          "the area of one plate of Magic's sg13g2::cap_cmim generator"),
    ("unit_um2 = 32.0", "unit_um2 = 3.99", "integrator.unit_um2: 3.99 um2 is outside 4 to 900 um2, "
                                           "the area of one plate of Magic's sg13g2::cap_cmim generator"),
    ("sense_w_um = 8.2", "sense_w_um = 30.01", "cmfb.sense_w_um: 30.01 um is outside 2 to 30 um, "
                                               "the range of Magic's sg13g2::cap_cmim generator"),
    ("sense_l_um = 8.2", "sense_l_um = 1.99", "cmfb.sense_l_um: 1.99 um is outside 2 to 30 um, "
                                              "the range of Magic's sg13g2::cap_cmim generator"),
])
def test_size_past_its_bound_refused(edited, tmp_path, old, new, message):
    with pytest.raises(sizing.SizingError) as raised:
        sizing.load(edited(old, new))
    print(raised.value)
    assert str(raised.value) == message


@pytest.mark.parametrize("old, new, section, key, value", [
    (TAIL, tail(16, 4), "tail", "m", 4),
    (TAIL, tail(64, 1), "tail", "nf", 64),
    (TAIL, tail(1, 64), "tail", "m", 64),
    ("cs_units = 7", "cs_units = 64", "integrator", "cs_units", 64),
    ("ci_units = 14", "ci_units = 64", "integrator", "ci_units", 64),
    ("ci_units = 14", "ci_units = 1", "integrator", "ci_units", 1),
    ("unit_um2 = 32.0", "unit_um2 = 900.0", "integrator", "unit_um2", 900.0),
    ("unit_um2 = 32.0", "unit_um2 = 4", "integrator", "unit_um2", 4.0),
    ("sense_w_um = 8.2", "sense_w_um = 30.0", "cmfb", "sense_w_um", 30.0),
    ("sense_l_um = 8.2", "sense_l_um = 2.0", "cmfb", "sense_l_um", 2.0),
])
def test_size_at_its_bound_passes(edited, tmp_path, old, new, section, key, value):
    data = sizing.load(edited(old, new))
    table = data["ota"]["group"][section] if section == "tail" else data[section]
    print(f"{section}.{key} = {table[key]!r}")
    assert table[key] == value and type(table[key]) is type(value)


def test_huge_copy_count_refused_before_anything_is_allocated(edited, tmp_path):
    path = edited(TAIL, tail(16, 1000000000))
    tracemalloc.start()
    with pytest.raises(sizing.SizingError, match="m can be at most 4"):
        sizing.load(path)
    peak = tracemalloc.get_traced_memory()[1]
    tracemalloc.stop()
    print(f"peak {peak / 1e6:.2f} MB while refusing m = 1000000000")
    assert peak < 10e6
