"""Crossing runner tests, without ngspice"""

import copy
import json
import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from gurds import ROOT, characterize, crossings, netlist

LIMITS = crossings.spec_limits()
TABLE = {corner["name"]: corner for corner in crossings.CROSSINGS}
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


def healthy():
    """A crossing whose every figure lies well inside its limit."""
    run = {"dc_gain_db": 56.0, "pm_phase1_deg": 75.0, "pm_phase2_deg": 82.0, "pm_phase1_open_deg": 85.0,
           "gm_phase2_db": 18.0, "gm_phase1_db": 17.0, "gm_phase1_open_db": 12.0,
           "settling_error_pct": 0.01, "settling_error_falls_pct": 0.01, "settling_error_rises_pct": 0.009,
           "settling_polarity": "falls", "supply_current_ua": 320.0}
    return {"crossing": "sf", "corner": dict(TABLE["sf"]), "error": None,
            "schematic": dict(run), "extracted": dict(run),
            "input_cm": {"0.55": {"dc_gain_db": 55.0}, "0.65": {"dc_gain_db": 54.0}},
            "saturation": {"0.60": {"margin_mv": 120.0, "device": "m5a"},
                           "0.55": {"margin_mv": 110.0, "device": "m1a"},
                           "0.65": {"margin_mv": 90.0, "device": "m1a"}}}


def changed(figures=None, **fields):
    """healthy() assessed, with figures set by path (such as "extracted/dc_gain_db") and top-level fields."""
    record = healthy()
    record.update(fields)
    for path, value in (figures or {}).items():
        *parents, last = path.split("/")
        target = record
        for parent in parents:
            target = target[parent]
        target[last] = value
    return crossings.assess(record, LIMITS)


def grade_of(record, figure):
    return next(item for item in record["checks"] if item["figure"] == figure)


# Table of crossings

def test_table_names_and_sections():
    assert len(TABLE) == len(crossings.CROSSINGS) == 7
    sections = set()
    for name in ("cornerMOSlv.lib", "cornerCAP.lib", "cornerRES.lib"):
        sections |= set(re.findall(r"^\.lib\s+(\S+)\s*$", (MODELS / name).read_text(), re.IGNORECASE | re.MULTILINE))
    for corner in crossings.CROSSINGS:
        print(f"{corner['name']}: mos_{corner['process']} cap_{corner['cap']} res_{corner['res']}")
        assert {f"mos_{corner['process']}", f"cap_{corner['cap']}", f"res_{corner['res']}"} <= sections
        assert 1.08 <= corner["vdd"] <= 1.32 and -40 <= corner["temp"] <= 85


def test_signoff_corners_agree_with_the_table():
    data = tomllib.loads((ROOT / "signoff/frontend.toml").read_text())
    found = [corner for corner in data.get("corner", []) if corner["name"] in TABLE]
    if not found:
        print("signoff/frontend.toml has no [[corner]] entry named after a crossing")
    for corner in found:
        expected = TABLE[corner["name"]]
        print(f"{corner['name']}: checked against the table")
        # A corner without cap or res takes the typical passives of the kit
        assert (corner["process"], corner["vdd"], corner["temp"], corner.get("cap", "typ"), corner.get("res", "typ")) == \
            (expected["process"], expected["vdd"], expected["temp"], expected["cap"], expected["res"])


def test_fixture_takes_the_input_common_mode():
    text = netlist.environment().get_template("ota_fixture.sp.j2").render(
        ota_load={"ci_ff": 672, "cs_ff": 336}, summing_ff=336, output_ff=0, input_cm=0.55)
    assert ".param vicm=0.55 " in text


# Saturation margin

@pytest.mark.parametrize("first, second, device", [(0.30, 0.25, "m5a"), (0.25, 0.30, "m1a")])
def test_least_margin_and_its_device(first, second, device):
    point = {"m1a_vds": first, "m1a_vdss": 0.10, "m5a_vds": second, "m5a_vdss": 0.10}
    margin, where = characterize.saturation_margin(point, ("m1a", "m5a"))
    print(f"least margin {margin} mV at {where}")
    assert (margin, where) == (pytest.approx(150.0), device)


@pytest.mark.parametrize("vds, grade", [(0.35, "margin"), (0.34999, "fails")])
def test_margin_at_and_under_50_mv(vds, grade):
    margin, _ = characterize.saturation_margin({"m1a_vds": vds, "m1a_vdss": 0.30}, ("m1a",))
    print(f"vds {vds} V: {margin} mV, {grade}")
    assert crossings.grade(margin, *crossings.SATURATION_MARGIN, "mV") == grade
    assert (margin == 50.0) == (grade == "margin")


def test_signal_path_is_probed():
    assert set(characterize.SIGNAL_PATH) <= set(characterize.DEVICES)


@pytest.mark.parametrize("point", [
    {"m1a_vds": 0.3},
    {"m1a_vds": 0.3, "m1a_vdss": None},
    {"m1a_vds": "0.3", "m1a_vdss": 0.1},
    {"m1a_vds": float("nan"), "m1a_vdss": 0.1},
])
def test_missing_or_garbled_operating_point_fails(point):
    with pytest.raises(characterize.CharacterizeError, match="not a number"):
        characterize.saturation_margin(point, ("m1a",))


# Judge

@pytest.mark.parametrize("value, kind, limit, unit, expected", [
    (49.99, "min", 50, "dB", "fails"),
    (50.0, "min", 50, "dB", "margin"),
    (51.58, "min", 50, "dB", "margin"),
    (51.59, "min", 50, "dB", "met"),
    (59.99, "min", 60, "deg", "fails"),
    (60.0, "min", 60, "deg", "margin"),
    (71.99, "min", 60, "deg", "margin"),
    (72.0, "min", 60, "deg", "met"),
    (0.1001, "max", 0.1, "%", "fails"),
    (0.1, "max", 0.1, "%", "margin"),
    (0.0801, "max", 0.1, "%", "margin"),
    (0.08, "max", 0.1, "%", "met"),
    (49.99, "min", 50, "mV", "fails"),
    (59.99, "min", 50, "mV", "margin"),
    (60.0, "min", 50, "mV", "met"),
])
def test_grade_at_each_limit(value, kind, limit, unit, expected):
    assert crossings.grade(value, kind, limit, unit) == expected


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), "56.8", True])
def test_garbled_figure_is_unresolved(value):
    assert crossings.grade(value, "min", 50, "dB") == "unresolved"


@pytest.mark.parametrize("figures, check, where", [
    ({"schematic/dc_gain_db": 49.9}, "dc_gain", "schematic"),
    ({"extracted/dc_gain_db": 49.9}, "dc_gain", "extracted"),
    ({"input_cm/0.55/dc_gain_db": 49.9}, "dc_gain_input_cm", "0.55 V input"),
    ({"input_cm/0.65/dc_gain_db": 49.9}, "dc_gain_input_cm", "0.65 V input"),
    ({"extracted/pm_phase1_deg": 59.9}, "phase_margin", "extracted phase 1"),
    ({"extracted/pm_phase2_deg": 59.9}, "phase_margin", "extracted phase 2"),
    ({"schematic/pm_phase1_deg": 59.9}, "phase_margin", "schematic phase 1"),
    ({"schematic/settling_error_falls_pct": 0.11}, "settling_error", "schematic, output difference falls"),
    ({"extracted/settling_error_falls_pct": 0.11}, "settling_error", "extracted, output difference falls"),
    ({"extracted/settling_error_rises_pct": 0.11}, "settling_error", "extracted, output difference rises"),
    ({"saturation/0.55/margin_mv": 49.9}, "saturation_margin", "m1a at 0.55 V input"),
    ({"saturation/0.60/margin_mv": 49.9}, "saturation_margin", "m5a at 0.60 V input"),
])
def test_worst_figure_fails_the_crossing(figures, check, where):
    record = changed(figures)
    print(record["verdict"])
    assert grade_of(record, check)["where"] == where
    assert grade_of(record, check)["grade"] == "fails"
    assert record["status"] == "fails" and record["verdict"].startswith("fails: ")
    assert not record["unresolved"]


@pytest.mark.parametrize("figures, check", [
    ({"extracted/dc_gain_db": 51.5}, "dc_gain"),
    ({"extracted/pm_phase2_deg": 71.0}, "phase_margin"),
    ({"schematic/settling_error_rises_pct": 0.09}, "settling_error"),
    ({"saturation/0.65/margin_mv": 55.0}, "saturation_margin"),
])
def test_figure_near_its_limit_lacks_margin(figures, check):
    record = changed(figures)
    print(record["verdict"])
    assert grade_of(record, check)["grade"] == "margin"
    assert record["status"] == "margin"
    assert record["verdict"].startswith("less than 20 % margin: ")


def test_healthy_crossing_is_met():
    record = changed()
    assert (record["status"], record["verdict"], record["target_verdict"]) == ("met", "met", "met")


@pytest.mark.parametrize("value", [None, float("nan"), "0.01"])
@pytest.mark.parametrize("path", ["schematic/settling_error_falls_pct", "extracted/settling_error_rises_pct",
                                  "extracted/pm_phase1_deg",
                                  "input_cm/0.65/dc_gain_db", "saturation/0.55/margin_mv",
                                  "extracted/supply_current_ua"])
def test_missing_or_garbled_figure_fails(path, value):
    record = changed({path: value})
    print(record["verdict"])
    assert record["status"] == "fails" and record["unresolved"]
    assert "unresolved" in record["verdict"]


def test_missing_run_fails():
    record = healthy()
    record["extracted"] = None
    del record["input_cm"]["0.65"]
    crossings.assess(record, LIMITS)
    assert record["status"] == "fails" and record["unresolved"]


def test_run_error_fails_with_good_figures():
    record = changed(error="ngspice failed")
    assert record["status"] == "fails" and record["unresolved"]
    assert record["verdict"] == "fails: a run stopped with an error"


@pytest.mark.parametrize("schematic, extracted, verdict", [
    (64.9, 70.0, "misses: loop phase margin 64.9 deg (schematic phase 1)"),
    (70.0, 64.9, "misses: loop phase margin 64.9 deg (extracted phase 1)"),
    (65.0, 66.0, "met"),
])
def test_loop_phase_target(schematic, extracted, verdict):
    record = changed({"schematic/pm_phase1_deg": schematic, "extracted/pm_phase1_deg": extracted})
    assert record["target_verdict"] == verdict
    assert record["status"] == "margin"


@pytest.mark.parametrize("figures, verdict", [
    ({"schematic/gm_phase1_open_db": 9.99, "extracted/gm_phase1_open_db": 11.0},
     "misses: loop gain margin 9.99 dB (schematic phase 1 without integrator 2)"),
    ({"schematic/gm_phase1_open_db": 11.0, "extracted/gm_phase1_open_db": 9.99},
     "misses: loop gain margin 9.99 dB (extracted phase 1 without integrator 2)"),
    ({"extracted/gm_phase2_db": 9.5, "extracted/gm_phase1_db": 9.9},
     "misses: loop gain margin 9.5 dB (extracted phase 2)"),
    ({"extracted/gm_phase2_db": 9.9, "extracted/gm_phase1_db": 9.5},
     "misses: loop gain margin 9.5 dB (extracted phase 1)"),
    ({"extracted/gm_phase1_open_db": 10.0}, "met"),
])
def test_loop_gain_target(figures, verdict):
    assert changed(figures)["target_verdict"] == verdict


def test_open_case_phase_target():
    record = changed({"extracted/pm_phase1_open_deg": 64.0})
    assert record["target_verdict"] == "misses: loop phase margin 64 deg (extracted phase 1 without integrator 2)"


@pytest.mark.parametrize("polarity", ["falls", "rises"])
@pytest.mark.parametrize("error, verdict", [
    (0.0501, "misses: settling error 0.0501 % (extracted, output difference {})"),
    (0.05, "met"),
])
def test_settling_target(error, verdict, polarity):
    record = changed({f"extracted/settling_error_{polarity}_pct": error})
    print(record["target_verdict"])
    assert record["target_verdict"] == verdict.format(polarity)


@pytest.mark.parametrize("falls, rises, where", [
    (0.04, 0.03, "extracted, output difference falls"),
    (0.03, 0.04, "extracted, output difference rises"),
])
def test_worse_polarity_is_taken_in_either_order(falls, rises, where):
    record = changed({"extracted/settling_error_falls_pct": falls, "extracted/settling_error_rises_pct": rises})
    item = grade_of(record, "settling_error")
    print(item["where"], item["value"])
    assert (item["where"], item["value"]) == (where, 0.04)


def test_phase2_margin_enters_the_target():
    assert changed({"extracted/pm_phase2_deg": 62.0})["target_verdict"] == \
        "misses: loop phase margin 62 deg (extracted phase 2)"


def test_limits_come_from_the_specification(tmp_path):
    assert LIMITS == {"dc_gain": ("min", 50), "phase_margin": ("min", 60), "settling_error": ("max", 0.1)}
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "dc_gain"\nmax = 50\n')
    with pytest.raises(crossings.CrossingError, match="dc_gain must have a min"):
        crossings.spec_limits(path)


# Runner and report

def test_no_jobs_is_refused(tmp_path):
    with pytest.raises(crossings.CrossingError, match="at least one job"):
        crossings.run(tmp_path / "a.spice", tmp_path / "b.spice", {}, tmp_path, 0)


def test_missing_netlist_is_refused(tmp_path):
    (tmp_path / "a.spice").write_text("* netlist\n")
    with pytest.raises(crossings.CrossingError, match="b.spice: no such netlist"):
        crossings.run(tmp_path / "a.spice", tmp_path / "b.spice", {}, tmp_path, 2)


def fake_records(*changes):
    records = []
    for name, change in zip(TABLE, changes):
        record = healthy()
        record["crossing"], record["corner"] = name, dict(TABLE[name])
        change(record)
        records.append(record)
    return records


def unchanged(record):
    pass


def low_gain(record):
    record["extracted"]["dc_gain_db"] = 39.7


def no_step(record):
    record["extracted"].update(settling_error_pct=None, settling_error_falls_pct=None, settling_polarity=None)


def stopped(record):
    record.update(error="ngspice failed", extracted=None, input_cm={}, saturation={})


def test_report_has_a_row_per_crossing():
    records = [crossings.assess(record, LIMITS) for record in fake_records(unchanged, low_gain, stopped)]
    text = crossings.report(records, LIMITS, "python -m gurds.crossings --jobs 2",
                            ROOT / "build/netlist/ota.spice", ROOT / "build/extracted/ota.spice")
    lines = text.splitlines()
    print(lines[0])
    assert lines[0].startswith("<!-- Generated by `make crossings` with python -m gurds.crossings --jobs 2 ")
    assert "build/netlist/ota.spice" in lines[0] and "build/extracted/ota.spice" in lines[0]
    rows = [line for line in lines if line.startswith("| ") and not line.startswith("| Crossing")]
    assert [row.split(" | ")[0][2:] for row in rows] == ["slow_cold_low", "fast_hot_low", "sf"]
    assert rows[0].endswith("| met | met |")
    assert "| 56 / 39.7 |" in rows[1] and "fails: DC gain 39.7 dB (extracted)" in rows[1]
    assert "| 90 (m1a at 0.65 V input) |" in rows[0]
    assert "unresolved" in rows[2] and "fails: a run stopped with an error" in rows[2]
    assert "Of the 3 crossings, 2 fail, 0 keep" in text


def run_main(tmp_path, monkeypatch, records):
    def fake_run(netlist, extracted, data, out, jobs):
        print(f"fake run with {jobs} jobs")
        return copy.deepcopy(records)

    monkeypatch.setattr(crossings, "run", fake_run)
    doc = tmp_path / "crossings.md"
    status = crossings.main(["--out", str(tmp_path / "out"), "--doc", str(doc), "--jobs", "3"])
    dump = json.loads((tmp_path / "out/crossings.json").read_text())
    return status, doc.read_text(), dump


def test_failing_limit_still_exits_zero(tmp_path, monkeypatch, capsys):
    status, text, dump = run_main(tmp_path, monkeypatch, fake_records(unchanged, low_gain))
    output = capsys.readouterr().out
    assert status == 0
    assert "crossings: of the 2 crossings, 1 fail, 0 keep less than 20 % of margin" in output
    assert "--jobs 3" in text.splitlines()[0]
    assert [record["status"] for record in dump["crossings"]] == ["met", "fails"]


@pytest.mark.parametrize("change", [stopped, no_step])
def test_stopped_run_or_unresolved_figure_exits_nonzero(tmp_path, monkeypatch, change):
    status, text, dump = run_main(tmp_path, monkeypatch, fake_records(unchanged, change))
    assert status == 1
    assert "fast_hot_low" in text and dump["crossings"][1]["unresolved"]
    assert not math.isnan(dump["crossings"][0]["checks"][0]["value"])
