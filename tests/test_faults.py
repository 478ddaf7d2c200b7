"""Planted faults in the ota"""

import shutil
import subprocess

import pytest

from gurds import ROOT, characterize, netlist, sizing, spice

SIZING = sizing.load(ROOT / "designs/frontend/sizing.toml")
TYPICAL = next(c for c in characterize.corners() if c["name"] == "typical")
REGENERATIVE = "ERROR the first stage is regenerative because the gain at 10 Hz is not positive"


def patched_templates(folder, patch):
    copy = folder / "copy"
    shutil.copytree(ROOT / "templates", copy / "templates")
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults" / patch)],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy / "templates"


def run_ota_ac(folder, templates=ROOT / "templates"):
    cell = folder / "netlist/ota.spice"
    cell.parent.mkdir(parents=True)
    cell.write_text(netlist.render_cell("ota", SIZING, templates))
    body = (ROOT / "benches/ota_ac.sp").read_text().split("\n", 1)[1]
    deck = spice.at_corner(body, TYPICAL, cell, "ota_ac")
    return spice.parse_figures(spice.run(deck, folder / "run"), folder / "run/run.log")


def test_regenerative_first_stage_stops(tmp_path):
    templates = patched_templates(tmp_path, "regenerative_first_stage.patch")
    print("running ota_ac at typical with cross-coupled first-stage loads")
    with pytest.raises(spice.SpiceError):
        run_ota_ac(tmp_path, templates)

    log = (tmp_path / "run/run.log").read_text()
    figures = spice.parse_figures(log, tmp_path / "run/run.log")
    print(f"dc_gain_real {figures.get('dc_gain_real')}, dc_phase_deg {figures.get('dc_phase_deg')}")
    assert REGENERATIVE in log
    assert figures["dc_gain_real"] <= 0


def test_unpatched_first_stage_runs(tmp_path):
    print("running ota_ac at typical on the design")
    figures = run_ota_ac(tmp_path)
    print(f"dc_gain_db {figures['dc_gain_db']:.2f}, dc_gain_real {figures['dc_gain_real']:.1f}")
    assert figures["dc_gain_real"] > 0
    assert figures["dc_gain_db"] >= 50
