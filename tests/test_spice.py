"""Batch ngspice tests"""

import shutil

import pytest

from gurds import spice

SOURCE = "run/run.log"


def test_figures_are_read():
    log = ("noise\ndc_gain_db          =  5.681e+01\n  gbw_mhz = 255.0\nv(outp) = 0.6\n"
           "drop = -.5\nrise                =  8.758644e+08 at=  5.425000e-09\n"
           "delay = 1.5e-09 targ= 3.5e-09 trig= 2e-09\n"
           "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    assert spice.parse_figures(log, SOURCE) == {"dc_gain_db": 56.81, "gbw_mhz": 255.0, "drop": -0.5,
                                                "rise": 8.758644e8, "delay": 1.5e-9}


@pytest.mark.parametrize("value", ["5.6.81e+01", "-", "5.681e+", "nan", "-nan", "inf", "1e999", "56.81 dB",
                                   "", "5.681e+01 at=", "5.681e+01 at= x"])
def test_garbled_figure_fails_with_its_file_and_line(value):
    log = f"noise\ngbw_mhz = 255.0\ndc_gain_db = {value}\n"
    with pytest.raises(spice.SpiceError) as raised:
        spice.parse_figures(log, SOURCE)
    print(raised.value)
    assert str(raised.value).startswith(f"{SOURCE}:3: dc_gain_db is '{value}', not a finite number")


def test_figure_printed_twice_with_two_values_fails_naming_both_lines():
    log = "noise\nvod_final = -4.988591e-01\ngbw_mhz = 255.0\nvod_final = -4.98770e-01\n"
    with pytest.raises(spice.SpiceError) as raised:
        spice.parse_figures(log, SOURCE)
    print(raised.value)
    assert str(raised.value) == f"{SOURCE}: vod_final is -4.988591e-01 on line 2 and -4.98770e-01 on line 4"


@pytest.mark.parametrize("first, second", [
    ("-4.988591e-01", "-4.98859e-01"),
    ("-6.248997e+08 at=  5.855000e-09", "-6.24900e+08"),
    ("1.655354e-11", "1.655354e-11"),
    ("0", "0.0"),
    ("1.0", "1.0000099"),
])
def test_figure_printed_again_to_six_digits_passes(first, second):
    # Pairs that ngspice prints by .meas and again by print, and the limit of 1e-5
    log = f"vod_final = {first}\nvod_hold = 0.25\nvod_final = {second}\n"
    figures = spice.parse_figures(log, SOURCE)
    assert figures["vod_final"] == float(second) and figures["vod_hold"] == 0.25


@pytest.mark.parametrize("first, second", [("1.0", "1.0000101"), ("0", "1e-30"), ("-1.0", "1.0")])
def test_figure_printed_again_past_six_digits_fails(first, second):
    log = f"vod_final = {first}\nvod_final = {second}\n"
    with pytest.raises(spice.SpiceError, match=f"^{SOURCE}: vod_final is {first} on line 1 and {second} on line 2$"):
        spice.parse_figures(log, SOURCE)


def test_missing_figure_names_its_log():
    figures = spice.parse_figures("gbw_mhz = 255.0\n", SOURCE)
    with pytest.raises(spice.SpiceError, match=f"{SOURCE}: ngspice printed no figure dc_gain_db"):
        figures["dc_gain_db"]
    assert figures.get("dc_gain_db") is None


def test_a_good_deck_runs(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"
    log = spice.run(deck, tmp_path / "run")
    assert spice.parse_figures(log, tmp_path / "run/run.log")["vb"] == pytest.approx(0.75)
    assert "set num_threads=1" in (tmp_path / "run/.spiceinit").read_text().splitlines()


def test_a_failing_deck_raises(tmp_path):
    deck = "broken\nv1 a 0 1\nr1 a 0 nosuchvalue\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(deck, tmp_path / "run")

    # Check that ngspice itself read the deck and refused the resistor
    log = (tmp_path / "run/run.log").read_text()
    print(log)
    assert "Circuit: broken" in log
    assert "unknown parameter (nosuchvalue)" in log


def test_a_deck_that_quits_with_an_error_raises(tmp_path):
    deck = "stop\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho ERROR stop here\nquit 1\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="exit 1"):
        spice.run(deck, tmp_path / "run")


def test_a_nonzero_exit_fails_after_its_figures(tmp_path):
    # The log holds a figure and no error word, so only the exit code tells
    deck = "stop\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\nprint vb\nquit 3\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="exit 3"):
        spice.run(deck, tmp_path / "run")
    log = (tmp_path / "run/run.log").read_text()
    assert spice.parse_figures(log, tmp_path / "run/run.log")["vb"] == pytest.approx(0.75)
    assert "error" not in log.lower()


def test_missing_ngspice_fails_before_the_older_run_is_deleted(tmp_path, monkeypatch):
    older = tmp_path / "run/run.log"
    older.parent.mkdir()
    older.write_text("older run\n")
    assert shutil.which("ngspice") is not None
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spice.SpiceError, match="^ngspice is not on PATH$"):
        spice.run("empty\n.end\n", tmp_path / "run")
    assert older.read_text() == "older run\n"


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="spiceinit is missing"):
        spice.run("empty\n.end\n", tmp_path / "run")


class RecordError(RuntimeError):
    pass


@pytest.mark.parametrize("text, message", [
    (None, "no record, so no figure"),
    ("time v\n1e-9 0.5\n", "the header is not 'time vod', so no figure"),
    ("time vod\n1e-9 0.5", "the last row is cut short, so no figure"),
    ("time vod\n1e-9 volts\n", "row '1e-9 volts' is not a time and a value, so no figure"),
    ("time vod\n1e-9 nan\n", "row '1e-9 nan' is not a time and a value, so no figure"),
])
def test_wrdata_reader_refuses_in_one_line(tmp_path, text, message):
    path = tmp_path / "vod.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RecordError) as raised:
        spice.read_wrdata(path, ("time", "vod"), RecordError, "no record", ", so no figure", "a time and a value")
    print(raised.value)
    assert str(raised.value).endswith(message) and "\n" not in str(raised.value)


def test_wrdata_reader_reads_rows(tmp_path):
    path = tmp_path / "vod.txt"
    path.write_text(" time            vod            \n 1.0e-09  5.0e-01 \n 2.0e-09  nan \n")
    assert spice.read_wrdata(path, ("time", "vod"), RecordError, "no record", finite=False)[0] == [1e-9, 0.5]
