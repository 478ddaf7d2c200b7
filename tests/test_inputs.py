"""Bad inputs and unwritable outputs of the commands"""

import os
import stat

import numpy as np
import pytest

from gurds import budget, gmid, layout, outputs, study, transient
from gurds.__main__ import main

EDGE = 20e-9
FINAL = 0.2


@pytest.fixture
def owner_access(monkeypatch, tmp_path):
    """os.access that reads the owner's mode bits under tmp_path, as it does for an owner who is not root.

    Root passes every permission check, so a chmod alone would test nothing when the tests run as root."""
    access = os.access
    bits = {os.R_OK: stat.S_IRUSR, os.W_OK: stat.S_IWUSR, os.X_OK: stat.S_IXUSR}

    def by_mode(path, mode, *args, **kwargs):
        if not os.path.abspath(path).startswith(str(tmp_path)):
            return access(path, mode, *args, **kwargs)
        found = os.stat(path).st_mode
        return all(found & bit for flag, bit in bits.items() if mode & flag)

    monkeypatch.setattr(os, "access", by_mode)


def refuse_to_run(monkeypatch, module, *names):
    """Replace the long steps with ones that fail the test if they are reached."""
    for name in names:
        def refuse(*args, name=name, **kwargs):
            raise AssertionError(f"{module.__name__}.{name} ran")
        monkeypatch.setattr(module, name, refuse)


def read_only(path, folder=False):
    if folder:
        path.mkdir(parents=True, exist_ok=True)
    else:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("older\n")
    path.chmod(0o555 if folder else 0o444)
    return path


def one_line(capsys, prefix):
    out, err = capsys.readouterr()
    print(f"stderr {err.strip()!r}")
    assert "Traceback" not in err
    assert len(err.splitlines()) == 1 and err.startswith(prefix)
    return err.rstrip("\n")


# The shared checks

@pytest.mark.parametrize("case", ["writable", "new below", "under a file", "file for a folder",
                                  "read-only folder", "read-only below"])
def test_check_folder(tmp_path, owner_access, case):
    path = tmp_path / "out"
    expected = None
    if case == "new below":
        path = tmp_path / "new/deeper/out"
    elif case == "under a file":
        (tmp_path / "file").write_text("")
        path = tmp_path / "file/out"
        expected = f"--out {path} cannot be created, because {tmp_path / 'file'} is a file"
    elif case == "file for a folder":
        path.write_text("")
        expected = f"--out {path} is a file, not a folder"
    elif case == "read-only folder":
        read_only(path, folder=True)
        expected = f"--out {path} is not writable"
    elif case == "read-only below":
        read_only(path, folder=True)
        path = path / "tables"
        expected = f"--out {path} cannot be created, because {path.parent} is not writable"
    print(f"checking {case}: {path}")
    if expected is None:
        assert outputs.check_folder(path, "--out") == path
        assert not (tmp_path / "new").exists()
        return
    with pytest.raises(outputs.OutputError) as raised:
        outputs.check_folder(path, "--out")
    print(raised.value)
    assert str(raised.value) == expected


@pytest.mark.parametrize("case", ["new", "writable", "read-only", "folder for a file", "read-only folder"])
def test_check_file(tmp_path, owner_access, case):
    path = tmp_path / "out/table.npz"
    expected = None
    if case == "writable":
        path.parent.mkdir()
        path.write_text("older\n")
    elif case == "read-only":
        read_only(path)
        expected = f"--out {path.parent} holds table.npz, which is read-only"
    elif case == "folder for a file":
        path.mkdir(parents=True)
        expected = f"--out {path.parent} holds table.npz, which is a folder, not a file"
    elif case == "read-only folder":
        read_only(path.parent, folder=True)
        expected = f"--out {path.parent} is not writable"
    print(f"checking {case}: {path}")
    if expected is None:
        assert outputs.check_file(path, "--out") == path
        return
    with pytest.raises(outputs.OutputError) as raised:
        outputs.check_file(path, "--out")
    print(raised.value)
    assert str(raised.value) == expected


def test_a_denied_write_is_refused_whatever_the_mode(tmp_path, monkeypatch):
    # A write-protected mount refuses root as well, through os.access alone
    folder = tmp_path / "mounted"
    folder.mkdir()
    access = os.access
    monkeypatch.setattr(os, "access", lambda path, mode, *args, **kwargs:
                        False if os.path.abspath(path) == str(folder) and mode & os.W_OK
                        else access(path, mode, *args, **kwargs))
    with pytest.raises(outputs.OutputError, match="is not writable"):
        outputs.check_file(folder / "table.npz", "--out")


# python -m gurds.gmid

def unwritable(tmp_path, option, case):
    """The folder given to the option, and the message that refuses it."""
    folder = tmp_path / option.strip("-")
    files = {"--out": "sg13_lv_pmos_fast_cold.npz", "--figures": "ft.png",
             "--excerpt": "gmid_sg13_lv_nmos_slow_hot.csv"}
    if case == "under a file":
        (tmp_path / "file").write_text("")
        folder = tmp_path / "file" / option.strip("-")
        return folder, f"{option} {folder} cannot be created, because {tmp_path / 'file'} is a file"
    if case == "read-only folder":
        read_only(folder, folder=True)
        return folder, f"{option} {folder} is not writable"
    read_only(folder / files[option])
    return folder, f"{option} {folder} holds {files[option]}, which is read-only"


@pytest.mark.parametrize("case", ["under a file", "read-only folder", "read-only file"])
@pytest.mark.parametrize("option", ["--out", "--figures", "--excerpt"])
def test_gmid_refuses_an_unwritable_output_before_sweeping(tmp_path, capsys, monkeypatch, owner_access, option,
                                                           case):
    refuse_to_run(monkeypatch, gmid, "sweep_all", "figures", "write_excerpt", "report_checks")
    folder, message = unwritable(tmp_path, option, case)
    words = [option, str(folder)] + (["--out", str(tmp_path / "tables")] if option != "--out" else [])
    print(f"python -m gurds.gmid {' '.join(words)} with {case}")
    assert gmid.main(words) == 1
    assert one_line(capsys, "gmid: ") == f"gmid: {message}"
    assert not (tmp_path / "tables").exists()


# gurds budget

@pytest.mark.parametrize("case", ["under a file", "read-only folder", "read-only file"])
def test_budget_refuses_an_unwritable_requirements_file_before_running(tmp_path, capsys, monkeypatch, owner_access,
                                                                       case):
    refuse_to_run(monkeypatch, budget, "run", "measure_ideal")
    folder = tmp_path / "frontend"
    if case == "under a file":
        folder.write_text("")
        message = f"the requirements folder {folder} is a file, not a folder"
    elif case == "read-only folder":
        read_only(folder, folder=True)
        message = f"the requirements folder {folder} is not writable"
    else:
        read_only(folder / "requirements.toml")
        message = f"the requirements folder {folder} holds requirements.toml, which is read-only"
    monkeypatch.setattr(budget, "REQUIREMENTS", folder / "requirements.toml")
    print(f"gurds budget with {case} at {folder}")
    assert main(["budget"]) == 1
    assert one_line(capsys, "gurds: ") == f"gurds: {message}"


# gurds views and model figures

@pytest.mark.parametrize("step, option, name", [
    ("netlists", "--build", "netlist/ota.spice"),
    ("benches", "--benches", "ota_loop.sp"),
    ("layouts", "--build", "magic/ota.tcl"),
    ("layouts", "--build", "gds/ota.gds"),
    ("layouts", "--build", "magic/ota.log"),
])
def test_views_refuse_an_unwritable_file_before_writing(tmp_path, capsys, monkeypatch, owner_access, step, option,
                                                        name):
    refuse_to_run(monkeypatch, layout, "finish", "run_magic")
    views = {"--build": tmp_path / "build", "--benches": tmp_path / "benches"}
    target = read_only(views[option] / name)
    print(f"gurds {step} with {target} read-only")
    assert main([step, "--build", str(views["--build"]), "--benches", str(views["--benches"])]) == 1
    assert one_line(capsys, "gurds: ") == f"gurds: {option} {target.parent} holds {target.name}, which is read-only"
    assert sorted(path.name for path in tmp_path.rglob("*") if path.is_file()) == [target.name]


def test_views_refuse_a_build_folder_under_a_file(tmp_path, capsys, monkeypatch):
    refuse_to_run(monkeypatch, layout, "finish", "run_magic")
    (tmp_path / "file").write_text("")
    build = tmp_path / "file/build"
    print(f"gurds all with --build {build}")
    assert main(["all", "--build", str(build), "--benches", str(tmp_path / "benches")]) == 1
    assert one_line(capsys, "gurds: ") == (f"gurds: --build {build / 'netlist'} cannot be created, because "
                                           f"{tmp_path / 'file'} is a file")
    assert not (tmp_path / "benches").exists()


@pytest.mark.parametrize("name", ["spectrum_ideal.png", "sndr_level.png"])
def test_model_refuses_a_read_only_figure_before_it_runs(tmp_path, capsys, monkeypatch, owner_access, name):
    refuse_to_run(monkeypatch, study, "report", "figures")
    read_only(tmp_path / name)
    print(f"gurds model --figures {tmp_path} with {name} read-only")
    assert main(["model", "--figures", str(tmp_path)]) == 1
    assert one_line(capsys, "gurds: ") == f"gurds: --figures {tmp_path} holds {name}, which is read-only"


# The phase-1 kick of a step run

def write_step_run(folder, stop):
    """vod.txt of an overdamped 50 mV kick at EDGE, decaying with 5 ns, recorded up to stop."""
    time = np.arange(0, stop, 0.1e-9)
    vod = np.where(time < EDGE, FINAL, FINAL + 0.05 * np.exp(-(time - EDGE) / 5e-9))
    folder.mkdir(parents=True, exist_ok=True)
    rows = "".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(time, vod))
    (folder / "vod.txt").write_text(" time            vod            \n" + rows)
    return {"phase1_edge": EDGE, "phase1_vod_final": FINAL, "overshoot_mv": 50.0}


@pytest.mark.parametrize("after_ns", [60, 99])
def test_step_kick_refuses_a_record_that_ends_too_soon(tmp_path, after_ns):
    figures = write_step_run(tmp_path, EDGE + after_ns * 1e-9)
    print(f"reading a kick recorded {after_ns} ns past the edge")
    with pytest.raises(transient.TransientError) as raised:
        transient.step_kick(tmp_path, figures)
    print(raised.value)
    assert "the record runs from 0 s to" in str(raised.value)
    assert f"not over {EDGE:.4g} s to {EDGE + 100e-9:.4g} s" in str(raised.value)


def test_step_kick_reads_a_record_that_runs_long_enough(tmp_path):
    figures = write_step_run(tmp_path, EDGE + 150e-9)
    found = transient.step_kick(tmp_path, figures)
    print(f"kick {1e3 * found.overshoot:.3f} mV: {found.reason}")
    assert 1e3 * found.overshoot == pytest.approx(50.0, rel=1e-6)
    assert found.ring_hz is None and "overdamped" in found.reason


# Characterisation, crossings and layout outputs

def blocked_folder(tmp_path):
    """A folder path under a regular file, which even root cannot create."""
    (tmp_path / "plain").write_text("a file\n")
    return tmp_path / "plain" / "out"


@pytest.mark.parametrize("case", ["out under a file", "read-only doc"])
def test_characterize_checks_its_outputs_first(tmp_path, owner_access, monkeypatch, capsys, case):
    from gurds import characterize
    refuse_to_run(monkeypatch, characterize, "characterize")
    doc = tmp_path / "ota.md"
    doc.write_text(f"{characterize.BEGIN}\n{characterize.END}\n")
    words = ["--out", str(tmp_path / "out"), "--doc", str(doc)]
    if case == "out under a file":
        words[1] = str(blocked_folder(tmp_path))
    else:
        doc.chmod(0o444)
    assert characterize.main(words) == 1
    one_line(capsys, "characterize: ")


def test_characterize_refuses_a_doc_without_markers(tmp_path, monkeypatch, capsys):
    from gurds import characterize
    refuse_to_run(monkeypatch, characterize, "characterize")
    doc = tmp_path / "ota.md"
    doc.write_text("no markers\n")
    assert characterize.main(["--out", str(tmp_path / "out"), "--doc", str(doc)]) == 1
    assert "figures markers are missing" in one_line(capsys, "characterize: ")


@pytest.mark.parametrize("case", ["out under a file", "read-only doc", "read-only record"])
def test_crossings_check_their_outputs_first(tmp_path, owner_access, monkeypatch, capsys, case):
    from gurds import crossings
    refuse_to_run(monkeypatch, crossings, "run")
    out, doc = tmp_path / "out", tmp_path / "crossings.md"
    if case == "out under a file":
        out = blocked_folder(tmp_path)
    elif case == "read-only doc":
        read_only(doc)
    else:
        read_only(out / "crossings.json")
    assert crossings.main(["--out", str(out), "--doc", str(doc)]) == 1
    one_line(capsys, "crossings: ")


def test_layout_command_checks_its_outputs_first(owner_access, monkeypatch, capsys):
    gds = layout.ROOT / "build/gds/ota.gds"
    refuse_to_run(monkeypatch, layout, "build")
    real = os.access

    def denied(path, mode, *args, **kwargs):
        if os.path.abspath(path) == str(gds) and mode & os.W_OK:
            return False
        return real(path, mode, *args, **kwargs)
    monkeypatch.setattr(os, "access", denied)
    monkeypatch.setattr(os.path, "exists", lambda path, exists=os.path.exists: exists(path) or
                        os.path.abspath(path) == str(gds))
    assert layout.main(["ota"]) == 1
    assert "read-only" in one_line(capsys, "layout: ")
