"""DWA logic against the model"""

import re
import shutil
import subprocess

import numpy as np
import pytest

from gurds import ROOT
from gurds.modulator import UNITS, ModulatorError, dwa_selects

MODULE = ROOT / "rtl/dwa.v"
TESTBENCH = ROOT / "tests/cases/dwa_tb.v"
SEED = 7301
RANDOM_CODES = 1000
SAMPLE = re.compile(r"(start|end) (\d+) (\S+) (\S+)")
RESET = re.compile(r"reset (\S+) (\S+)")


def sweep_codes():
    """Codes that take every pointer position with every code, each after a code that walks the pointer there."""
    codes, pointer = [], 0
    for start in range(UNITS):
        for code in range(UNITS + 1):
            codes += [(start - pointer) % UNITS, code]
            pointer = (start + code) % UNITS
    return np.array(codes)


def random_codes():
    return np.random.default_rng(SEED).integers(0, UNITS + 1, RANDOM_CODES)


STIMULI = {"sweep": sweep_codes, "random": random_codes}


def bits(text, width, where):
    if len(text) != width or set(text) - set("01xzXZ"):
        pytest.fail(f"{where}: {text!r} is not {width} bits")
    if set(text) - set("01"):
        pytest.fail(f"{where}: {text!r} holds an unknown bit (x or z)")
    return text


def parse(output, count):
    """Pointer and selects (unit 0 first) at the start and the end of every phase 2, and after reset."""
    samples = {"start": [], "end": []}
    reset = None
    for number, line in enumerate(output.splitlines(), 1):
        where = f"vvp output line {number}"
        if match := RESET.fullmatch(line.strip()):
            reset = (int(bits(match[1], 3, where), 2), [c == "1" for c in bits(match[2], UNITS, where)[::-1]])
        elif match := SAMPLE.fullmatch(line.strip()):
            phase = samples[match[1]]
            if int(match[2]) != len(phase):
                pytest.fail(f"{where}: {match[1]} sample {match[2]} is out of order: {line!r}")
            phase.append((int(bits(match[3], 3, where), 2), [c == "1" for c in bits(match[4], UNITS, where)[::-1]]))
    if reset is None:
        pytest.fail(f"the testbench printed no sample after reset:\n{output}")
    for phase, rows in samples.items():
        if len(rows) != count:
            pytest.fail(f"the testbench printed {len(rows)} {phase} samples, not {count}:\n{output}")
    result = {"reset": reset}
    for phase, rows in samples.items():
        result[phase] = (np.array([row[0] for row in rows]), np.array([row[1] for row in rows], dtype=bool))
    return result


def simulate(folder, codes):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH; install Icarus Verilog (Debian package iverilog)")
    folder.mkdir(parents=True)
    (folder / "codes.txt").write_text("".join(f"{(1 << int(code)) - 1:07b}\n" for code in codes))

    # Compile the testbench with the module
    command = ["iverilog", "-Wall", f"-Pdwa_tb.COUNT={len(codes)}", "-o", "dwa_tb.vvp", str(TESTBENCH), str(MODULE)]
    print(" ".join(command))
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"iverilog failed (exit {done.returncode}):\n{done.stdout}{done.stderr}")

    # Run it
    command = ["vvp", "-n", "dwa_tb.vvp"]
    print(f"{' '.join(command)} with {len(codes)} codes in {folder}")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        pytest.fail(f"vvp failed (exit {done.returncode}):\n{done.stdout}{done.stderr}")
    return parse(done.stdout, len(codes))


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """Simulation of a named stimulus, run once for the module when a test first asks for it."""
    folder = tmp_path_factory.mktemp("dwa")
    results = {}

    def simulation(name):
        if name not in results:
            codes = STIMULI[name]()
            results[name] = codes, simulate(folder / name, codes)
        return results[name]

    return simulation


def compare(selects, expected, label):
    wrong = np.flatnonzero(np.any(selects != expected, axis=1))
    print(f"{label}: {len(selects) - len(wrong)} of {len(selects)} samples match the model")
    assert not len(wrong), (f"{label}: {len(wrong)} samples differ, the first at {wrong[0]}: "
                            f"{selects[wrong[0]].astype(int)} against {expected[wrong[0]].astype(int)}")


def test_every_pointer_with_every_code(run):
    codes, result = run("sweep")
    expected, pointers = dwa_selects(codes)
    pairs = set(zip(pointers[:-1].tolist(), codes.tolist()))
    print(f"{len(codes)} codes cover {len(pairs)} pointer and code pairs")
    assert pairs == {(pointer, code) for pointer in range(UNITS) for code in range(UNITS + 1)}
    compare(result["start"][1], expected, "start of phase 2")
    compare(result["end"][1], expected, "end of phase 2")


def test_random_codes_match_the_model(run):
    codes, result = run("random")
    expected, _ = dwa_selects(codes)
    print(f"{len(codes)} codes from seed {SEED}, {np.bincount(codes, minlength=UNITS + 1).tolist()} of each code")
    compare(result["start"][1], expected, "start of phase 2")
    compare(result["end"][1], expected, "end of phase 2")


@pytest.mark.parametrize("name", STIMULI)
def test_code_selects_contiguous_units(run, name):
    codes, result = run(name)
    selects = result["start"][1]
    counts = selects.sum(axis=1)
    runs = (selects & ~np.roll(selects, 1, axis=1)).sum(axis=1)
    wrong = np.flatnonzero((counts != codes) | (runs != ((codes > 0) & (codes < UNITS))))
    print(f"{name}: {len(codes) - len(wrong)} of {len(codes)} samples select as many contiguous units as the code")
    assert not len(wrong), (f"{name}: sample {wrong[0]} with code {codes[wrong[0]]} selects "
                            f"{selects[wrong[0]].astype(int)}")


@pytest.mark.parametrize("name", STIMULI)
def test_pointer_is_the_running_sum(run, name):
    codes, result = run(name)
    expected = np.cumsum(codes) % UNITS
    for phase in ("start", "end"):
        pointers = result[phase][0]
        wrong = np.flatnonzero(pointers != expected)
        print(f"{name}, {phase} of phase 2: {len(codes) - len(wrong)} of {len(codes)} pointers match")
        assert not len(wrong), (f"{name}: pointer {pointers[wrong[0]]} after sample {wrong[0]}, "
                                f"the running sum gives {expected[wrong[0]]}")


@pytest.mark.parametrize("name", STIMULI)
def test_selects_hold_through_phase_2(run, name):
    codes, result = run(name)
    start, end = result["start"], result["end"]
    moved = np.flatnonzero(np.any(start[1] != end[1], axis=1) | (start[0] != end[0]))
    print(f"{name}: {len(codes) - len(moved)} of {len(codes)} samples hold through phase 2")
    assert not len(moved), f"{name}: sample {moved[0]} changes during phase 2"


def test_reset_clears_the_pointer_and_the_selects(run):
    codes, result = run("random")
    pointer, selects = result["reset"]
    print(f"after reset: pointer {pointer}, selects {np.array(selects, dtype=int)}")
    assert pointer == 0
    assert not any(selects)

    # Check the first code from unit 0, which parse() has already read without an unknown bit
    first = result["start"][1][0]
    print(f"first code {codes[0]}: selects {first.astype(int)}")
    assert codes[0] > 0
    assert np.array_equal(first, np.arange(UNITS) < codes[0])


def test_model_on_a_hand_sequence():
    selects, pointers = dwa_selects([3, 5, 7, 0, 6, 1])
    rows = ["1110000", "1001111", "1111111", "0000000", "0111111", "1000000"]
    assert pointers.tolist() == [0, 3, 1, 1, 1, 0, 1]
    assert ["".join(str(int(unit)) for unit in row) for row in selects] == rows


def test_model_from_another_pointer():
    selects, pointers = dwa_selects([2, 7], pointer=6)
    assert pointers.tolist() == [6, 1, 1]
    assert selects.astype(int).tolist() == [[1, 0, 0, 0, 0, 0, 1], [1] * 7]


@pytest.mark.parametrize("code", [8, -1, 2.5])
def test_model_refuses_a_bad_code(code):
    with pytest.raises(ModulatorError) as raised:
        dwa_selects([1, code, 2])
    print(raised.value)


@pytest.mark.parametrize("pointer", [7, -1])
def test_model_refuses_a_bad_pointer(pointer):
    with pytest.raises(ModulatorError) as raised:
        dwa_selects([1, 2], pointer=pointer)
    print(raised.value)
