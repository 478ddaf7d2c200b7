"""Command line tests"""

import hashlib
import os
import shutil
import subprocess
import sys
import time
import tomllib

import pytest

from gurds import ROOT, layout, netlist, sizing
from gurds.__main__ import MODEL_FIGURES, MOST_DIES, main, parser

CASES = ROOT / "tests/cases"
DESIGN = ROOT / "designs/frontend/sizing.toml"
NARROW = CASES / "sizing_cc_w_1p99.toml"
NARROWEST = CASES / "sizing_cc_w_2p00.toml"
SMALLEST = CASES / "sizing_cc_l_2p00.toml"
OLDER = {
    "build/netlist/ota.spice": b"* older ota netlist\n",
    "build/magic/ota.tcl": b"# older ota script\n",
    "build/gds/ota.gds": b"older ota gds\x00\x01",
    "benches/ota_ac.sp": b"older ota_ac testbench\n",
}


def files(folder):
    return {path.relative_to(folder).as_posix(): path.read_bytes()
            for path in sorted(folder.rglob("*")) if path.is_file()}


def tracked():
    """Checksums of every file that git tracks in the checkout, None for a deleted one."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    sums = {}
    for name in filter(None, listed.decode().split("\0")):
        path = ROOT / name
        sums[name] = hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else None
    assert "gurds/sizing.py" in sums, "git lists no tracked files of the checkout"
    return sums


@pytest.fixture
def checkout():
    """Checksums of the tracked files before the test."""
    return tracked()


@pytest.fixture
def older(tmp_path):
    """A build folder and a benches folder holding older views of known content."""
    folder = tmp_path / "views"
    for name, content in OLDER.items():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_bytes(content)
    return folder


def gurds(capsys, folder, *words):
    earlier = capsys.readouterr().out
    status = main([*words, "--build", str(folder / "build"), "--benches", str(folder / "benches")])
    out, err = capsys.readouterr()
    print(f"{earlier}gurds {words[0]}: exit {status}, stderr {err.strip()!r}")
    return status, out, err.splitlines()


@pytest.fixture
def no_tools(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    return empty


# Refused sizes

@pytest.mark.parametrize("step", ["all", "netlists", "benches", "layouts"])
def test_refused_size_writes_nothing(capsys, older, step):
    status, out, err = gurds(capsys, older, step, "--sizing", str(NARROW))
    assert status == 1
    assert err == ["gurds: xcca: w = 1.99 um is outside 2 to 30 um, "
                   "the range of Magic's sg13g2::cap_cmim generator"]
    assert out == ""
    assert files(older) == OLDER


def test_smallest_size_passes(capsys, tmp_path):
    status, out, err = gurds(capsys, tmp_path, "netlists", "--sizing", str(SMALLEST))
    assert (status, err) == (0, [])
    text = (tmp_path / "build/netlist/ota.spice").read_text()
    assert "xcca mza outp cap_cmim w=12.7u l=2.0u" in text
    assert files(tmp_path) == {"build/netlist/ota.spice": text.encode()}


def test_narrowest_generator_width_leaves_no_room_for_the_resistor(capsys, older):
    # 2 um is inside the generator's range, and the resistor under the cap needs more
    status, out, err = gurds(capsys, older, "netlists", "--sizing", str(NARROWEST))
    assert (status, err) == (1, ["gurds: xrza: at l = 3 um it is longer than the plate of xcca"])
    assert files(older) == OLDER


# Missing magic

@pytest.mark.parametrize("step", ["layouts", "all"])
def test_missing_magic_stops_before_writing(capsys, older, no_tools, step):
    status, out, err = gurds(capsys, older, step)
    assert status == 1
    assert err == ["gurds: magic is not on PATH, and the layouts are drawn with it"]
    assert files(older) == OLDER


@pytest.mark.parametrize("step", ["layouts", "all"])
def test_missing_klayout_stops_before_writing(capsys, older, tmp_path, monkeypatch, step):
    # Only magic on PATH, through a link in a folder of its own
    magic = shutil.which("magic")
    assert magic, "Magic is not on PATH"
    alone = tmp_path / "magic_only"
    alone.mkdir()
    (alone / "magic").symlink_to(magic)
    monkeypatch.setenv("PATH", str(alone))
    status, out, err = gurds(capsys, older, step)
    assert status == 1
    assert err == ["gurds: klayout is not on PATH, and it adds the EXTBlock that Magic leaves out"]
    assert files(older) == OLDER


def test_missing_magic_gives_no_traceback(older, no_tools):
    done = subprocess.run([sys.executable, "-m", "gurds", "all", "--build", str(older / "build"),
                           "--benches", str(older / "benches")],
                          cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    print(f"python -m gurds all without magic: exit {done.returncode}, stderr {done.stderr.strip()!r}")
    assert done.returncode == 1
    assert done.stderr == "gurds: magic is not on PATH, and the layouts are drawn with it\n"
    assert files(older) == OLDER


def test_run_magic_keeps_the_gds_without_magic(tmp_path, no_tools):
    gds = tmp_path / "ota.gds"
    gds.write_bytes(OLDER["build/gds/ota.gds"])
    script, _ = layout.write_tcl("ota", sizing.load(DESIGN), tmp_path / "ota.tcl", gds)
    with pytest.raises(layout.LayoutError, match="magic is not on PATH"):
        layout.run_magic(script, gds)
    assert gds.read_bytes() == OLDER["build/gds/ota.gds"]


# Tools

def test_missing_tool_named(capsys):
    assert main(["tools", "magic", "nosuchtool"]) == 1
    out, err = capsys.readouterr()
    print(f"stderr {err.strip()!r}")
    assert err == "gurds: nosuchtool is not on PATH\n"


def test_missing_tools_named_together(capsys):
    assert main(["tools", "nosuchtool", "magic", "othertool"]) == 1
    assert capsys.readouterr().err == "gurds: nosuchtool, othertool are not on PATH\n"


def test_signoff_tools_present(capsys):
    names = ["magic", "netgen", "ngspice", "klayout"]
    assert main(["tools", *names]) == 0
    out, err = capsys.readouterr()
    print(out.strip())
    assert err == "" and [line.split()[1] for line in out.splitlines()] == names


def test_tools_step_needs_names():
    with pytest.raises(SystemExit) as stop:
        main(["tools"])
    assert stop.value.code == 2


# Good sizing

def test_defaults_match_the_signoff_paths():
    args = parser().parse_args(["all"])
    library = tomllib.loads((ROOT / "signoff/frontend.toml").read_text())["library"]
    assert args.build / "gds/ota.gds" == ROOT / library["layout"].format(cell="ota")
    assert args.build / "netlist/ota.spice" == ROOT / library["schematic"].format(cell="ota")
    assert args.benches == ROOT / "benches" and args.sizing == DESIGN


def test_good_sizing_matches_the_defaults(capsys, tmp_path):
    assert gurds(capsys, tmp_path, "netlists")[0] == 0
    assert gurds(capsys, tmp_path, "benches")[0] == 0
    assert files(tmp_path) == {
        "benches/ota_ac.sp": (ROOT / "benches/ota_ac.sp").read_bytes(),
        "benches/ota_loop.sp": (ROOT / "benches/ota_loop.sp").read_bytes(),
        "build/netlist/ota.spice": netlist.render_cell("ota", sizing.load(DESIGN)).encode(),
    }


def test_all_with_magic_replaces_every_view(capsys, older):
    start = time.monotonic()
    status, out, err = gurds(capsys, older, "all")
    print(f"gurds all with magic took {time.monotonic() - start:.1f} s")
    assert (status, err) == (0, [])
    written = files(older)
    assert set(written) == {*OLDER, "benches/ota_loop.sp", "build/magic/ota.log"}
    assert all(written[name] != content for name, content in OLDER.items())
    assert written["benches/ota_ac.sp"] == (ROOT / "benches/ota_ac.sp").read_bytes()
    assert len(written["build/gds/ota.gds"]) > 10000


# Bad sizing files

def test_missing_sizing_fails(capsys, older):
    absent = older / "absent.toml"
    status, out, err = gurds(capsys, older, "all", "--sizing", str(absent))
    assert status == 1
    assert err == [f"gurds: {absent}: no such sizing file"]
    assert files(older) == OLDER


def test_garbled_sizing_fails(capsys, older):
    status, out, err = gurds(capsys, older, "all", "--sizing", str(CASES / "sizing_garbled.toml"))
    assert status == 1
    assert len(err) == 1 and "sizing_garbled.toml: not valid TOML" in err[0]
    assert files(older) == OLDER


TAIL = "[ota.group.tail]\ntype = \"nmos\"\nw_um = 36.0\nl_um = 0.8\nnf = 18\nm = 1\n"
TAIL_16 = "[ota.group.tail]\ntype = \"nmos\"\nw_um = 32.0\nl_um = 0.8\nnf = 16\nm = {}\n"
BAD_SIZINGS = {
    "misspelt_group_key": ("w_um = 20.0", "wdith_um = 20.0",
                           "ota.group.input.wdith_um: no such key in [ota.group.input], did you mean w_um?"),
    "misspelt_ota_key": ("cc_w_um = 11.85", "cc_width_um = 11.85",
                         "ota.cc_width_um: no such key in [ota], did you mean cc_w_um?"),
    "misspelt_integrator_key": ("cs_units = 7", "cs_unit = 7",
                                "integrator.cs_unit: no such key in [integrator], did you mean cs_units?"),
    "unknown_top_key": ('kit = "ihp-sg13g2"', 'kit = "ihp-sg13g2"\nosr = 64',
                        "osr: no such key in the top level of the sizing"),
    "huge_copy_count": (TAIL, TAIL_16.format(1000000000),
                        "ota.group.tail.m: 1000000000 copies of 16 fingers is more than the 64 fingers "
                        "that the layout draws of one device, so m can be at most 4"),
    "one_copy_too_many": (TAIL, TAIL_16.format(5),
                          "ota.group.tail.m: 5 copies of 16 fingers is more than the 64 fingers "
                          "that the layout draws of one device, so m can be at most 4"),
    "huge_cs_count": ("cs_units = 7", "cs_units = 1000000000",
                      "integrator.cs_units: 1000000000 units is outside 1 to 64 units, the size of the capacitor array"),
    "one_cs_unit_too_many": ("cs_units = 7", "cs_units = 65",
                             "integrator.cs_units: 65 units is outside 1 to 64 units, "
                             "the size of the capacitor array"),
    "huge_unit": ("unit_um2 = 32.0", "unit_um2 = 1e9",
                  "integrator.unit_um2: 1e+09 um2 is outside 4 to 900 um2, "
                  "the area of one plate of Magic's sg13g2::cap_cmim generator"),
    "unit_just_too_large": ("unit_um2 = 32.0", "unit_um2 = 900.01",
                            "integrator.unit_um2: 900.01 um2 is outside 4 to 900 um2, "
                            "the area of one plate of Magic's sg13g2::cap_cmim generator"),
}


@pytest.mark.parametrize("step", ["all", "netlists", "benches", "layouts"])
@pytest.mark.parametrize("case", BAD_SIZINGS)
def test_bad_sizing_changes_no_file(edited, capsys, older, checkout, tmp_path, case, step):
    old, new, message = BAD_SIZINGS[case]
    status, out, err = gurds(capsys, older, step, "--sizing", str(edited(old, new)))
    assert (status, out, err) == (1, "", [f"gurds: {message}"])
    assert files(older) == OLDER
    assert tracked() == checkout


def test_both_huge_capacitor_settings_change_no_file(edited, capsys, older, checkout, tmp_path):
    path = edited("unit_um2 = 32.0\ncs_units = 7", "unit_um2 = 1e9\ncs_units = 1000000000")
    status, out, err = gurds(capsys, older, "benches", "--sizing", str(path))
    assert (status, out) == (1, "")
    assert err == ["gurds: integrator.unit_um2: 1e+09 um2 is outside 4 to 900 um2, "
                   "the area of one plate of Magic's sg13g2::cap_cmim generator"]
    assert files(older) == OLDER
    assert tracked() == checkout


@pytest.mark.parametrize("old, new, written", [
    (TAIL, TAIL_16.format(4), ("build/netlist/ota.spice", "xm0 tail ibias vss vss sg13_lv_nmos "
                                                                         "w=32.0u l=0.8u ng=16 m=4")),
    ("unit_um2 = 32.0\ncs_units = 7\nci_units = 14", "unit_um2 = 900.0\ncs_units = 64\nci_units = 64",
     ("benches/ota_ac.sp", "csp sump vcm 86400.0f")),
])
def test_sizing_at_its_bounds_is_written(edited, capsys, tmp_path, old, new, written):
    path = edited(old, new)
    for step in ("netlists", "benches"):
        assert gurds(capsys, tmp_path / "views", step, "--sizing", str(path))[::2] == (0, [])
    name, line = written
    assert line in (tmp_path / "views" / name).read_text().splitlines()


# The model step

@pytest.mark.parametrize("words, message", [
    (["--gain", "0"], "gurds: --gain 0 is not a finite OTA gain of at least 1"),
    (["--gain", "-10"], "gurds: --gain -10 is not a finite OTA gain of at least 1"),
    (["--gain", "nan"], "gurds: --gain nan is not a finite OTA gain of at least 1"),
    (["--gain", "inf"], "gurds: --gain inf is not a finite OTA gain of at least 1"),
    (["--gain", "1e-9"], "gurds: --gain 1e-09 is not a finite OTA gain of at least 1"),
    (["--gain", "0.999"], "gurds: --gain 0.999 is not a finite OTA gain of at least 1"),
    (["--mismatch", "1"], "gurds: Cs/Ci mismatch is 1.0, not a number between -1 and 1"),
    (["--mismatch", "-1.5"], "gurds: Cs/Ci mismatch is -1.5, not a number between -1 and 1"),
    (["--figures", str(ROOT / "README.md")], f"gurds: --figures {ROOT / 'README.md'} is a file, not a folder"),
    (["--figures", str(ROOT / "README.md/figures")],
     f"gurds: --figures {ROOT / 'README.md/figures'} cannot be created, because {ROOT / 'README.md'} is a file"),
])
def test_model_refuses_a_bad_setting_before_it_runs(capsys, checkout, words, message):
    status = main(["model", *words])
    out, err = capsys.readouterr()
    print(f"gurds model {' '.join(words)}: exit {status}, stderr {err.strip()!r}")
    assert (status, out) == (1, "")
    assert err.splitlines() == [message]
    assert tracked() == checkout


def test_model_refuses_a_figures_file_from_the_shell(checkout):
    start = time.monotonic()
    done = subprocess.run([sys.executable, "-m", "gurds", "model", "--figures", "README.md"],
                          cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    print(f"gurds model --figures README.md: exit {done.returncode} after {time.monotonic() - start:.1f} s, "
          f"stderr {done.stderr.strip()!r}")
    assert (done.returncode, done.stdout) == (1, "")
    assert done.stderr == "gurds: --figures README.md is a file, not a folder\n"
    assert tracked() == checkout


def test_model_takes_the_least_gain_and_the_largest_mismatch(capsys, tmp_path):
    # The figures folder does not exist yet, two levels down
    folder = tmp_path / "new/figures"
    status = main(["model", "--gain", "1", "--mismatch", "0.999", "--figures", str(folder)])
    out, err = capsys.readouterr()
    print("\n".join(line for line in out.splitlines() if line.startswith(("column", "figure"))))
    assert (status, err) == (0, "")
    assert "column 2: A = 1 in integrator 1" in out
    assert "column 5: Cs/Ci +99.9 % in integrator 1" in out
    assert "column 6: Cs/Ci +99.9 % in integrator 2" in out
    assert sorted(path.name for path in folder.iterdir()) == ["sndr_level.png", "spectrum_ideal.png"]
    assert sorted(MODEL_FIGURES) == ["sndr_level.png", "spectrum_ideal.png"]


@pytest.mark.parametrize("mismatch, label", [(0.999, "+99.9 %"), (-0.1, "-10 %"), (0.12345, "+12.345 %"),
                                             (-0.999999, "-99.9999 %"), (0.0, "+0 %")])
def test_mismatch_label_keeps_the_value_given(mismatch, label):
    from gurds import study
    labels = [source.label for source in study.sources(10.0, mismatch)]
    print(labels[4:])
    assert labels[4:] == [f"Cs/Ci {label} in integrator 1", f"Cs/Ci {label} in integrator 2"]


def test_model_prints_its_tables_and_writes_its_figures(capsys, tmp_path):
    status = main(["model", "--gain", "20", "--mismatch", "-0.1", "--figures", str(tmp_path)])
    out, err = capsys.readouterr()
    print(out)
    assert status == 0 and err == ""
    assert "Ideal loop against eq. 2.11" in out
    assert "column 4: A = 20 in both" in out
    assert "column 5: Cs/Ci -10 % in integrator 1" in out

    # One row of six SNDR columns for each level from -80 to 0 dBFS
    rows = [line.split() for line in out.splitlines() if line.strip().lstrip("-").split(" ")[0].isdigit()]
    sweep = [row for row in rows if len(row) == 7]
    assert [int(row[0]) for row in sweep] == list(range(-80, 1, 2))
    for name in ("spectrum_ideal.png", "sndr_level.png"):
        data = (tmp_path / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert len(data) < 100_000


def test_benchmark_prints_every_run(capsys):
    assert main(["benchmark", "--dies", "2"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "One run of 65536 samples" in out
    assert out.count("M samples/s") == 3
    assert "every error source" in out
    assert "die-yield study of 3 unit areas, 2 selections, 2 levels and 2 dies" in out


def test_effects_prints_every_case(capsys):
    from gurds import study
    assert main(["effects"]) == 0
    out = capsys.readouterr().out
    print(out)
    lines = [line for line in out.splitlines() if "over four tones" in line or "no tone" in line]
    assert len(lines) == len(study.effect_cases())
    assert "4.4  slew rate 5 V/us" in out and "4.8  clipping at +-VREF at 0 dBFS" in out


def test_benchmark_refuses_a_count_of_dies_under_one(capsys):
    assert main(["benchmark", "--dies", "0"]) == 1
    assert "--dies 0" in capsys.readouterr().err


@pytest.mark.parametrize("step", ["yield", "benchmark"])
@pytest.mark.parametrize("dies", [1000000000, MOST_DIES + 1, 0, -5])
def test_dies_outside_their_range_are_refused_before_a_run(capsys, monkeypatch, step, dies):
    from gurds import study

    def refuse(*args, **kwargs):
        raise AssertionError("a study ran")
    monkeypatch.setattr(study, "yield_study", refuse)
    monkeypatch.setattr(study, "print_benchmark", refuse)
    status = main([step, "--dies", str(dies)])
    out, err = capsys.readouterr()
    print(f"gurds {step} --dies {dies}: exit {status}, stderr {err.strip()!r}")
    assert (status, out) == (1, "") and "Traceback" not in err
    assert err == f"gurds: --dies {dies} is outside 1 to 100000 dies\n"


@pytest.mark.parametrize("step", ["yield", "benchmark"])
def test_dies_at_the_bound_are_taken(capsys, monkeypatch, step):
    from gurds import study
    taken = []
    monkeypatch.setattr(study, "yield_study", lambda dies, **kwargs: taken.append(dies))
    monkeypatch.setattr(study, "print_benchmark", lambda dies, **kwargs: taken.append(dies))
    print(f"gurds {step} --dies {MOST_DIES}, with the study replaced")
    assert main([step, "--dies", str(MOST_DIES)]) == 0
    assert taken == [100000]
