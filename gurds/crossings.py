"""OTA at the crossings of the specification"""

import argparse
import json
import math
import shlex
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gurds import ROOT, characterize, sizing, spice
from gurds.outputs import OutputError, check_file, check_folder

# Combinations of the specification's ranges that its three corners miss.
# The passives move together: cap and res name sections of cornerCAP.lib and cornerRES.lib.
CROSSINGS = (
    {"name": "slow_cold_low", "process": "ss", "vdd": 1.08, "temp": -40, "cap": "wcs", "res": "wcs"},
    {"name": "fast_hot_low", "process": "ff", "vdd": 1.08, "temp": 85, "cap": "bcs", "res": "bcs"},
    {"name": "sf", "process": "sf", "vdd": 1.2, "temp": 27, "cap": "typ", "res": "typ"},
    {"name": "fs", "process": "fs", "vdd": 1.2, "temp": 27, "cap": "typ", "res": "typ"},
    {"name": "tt_bcs", "process": "tt", "vdd": 1.2, "temp": 27, "cap": "bcs", "res": "bcs"},
    {"name": "ss_bcs", "process": "ss", "vdd": 1.08, "temp": 85, "cap": "bcs", "res": "bcs"},
    {"name": "ff_wcs", "process": "ff", "vdd": 1.32, "temp": -40, "cap": "wcs", "res": "wcs"},
)
INPUT_CM_V = 0.6
SHIFTED_INPUT_CM_V = (0.55, 0.65)

# Rows of the specification that the short testbenches stand in for, and their kind of limit
SPEC_ROWS = {"dc_gain": "min", "phase_margin": "min", "settling_error": "max"}
SATURATION_MARGIN = ("min", 50.0)
LOOP_PHASE_TARGET = ("min", 65.0)
LOOP_GAIN_TARGET = ("min", 10.0)
LOOP_CASES = {"phase2": "phase 2", "phase1": "phase 1", "phase1_open": "phase 1 without integrator 2"}
SETTLING_TARGET = ("max", 0.05)
MARGIN = 0.2

# Figure, label, unit, and the row that holds its limit or the limit itself
CHECKS = (
    ("dc_gain", "DC gain", "dB", "dc_gain"),
    ("dc_gain_input_cm", "DC gain", "dB", "dc_gain"),
    ("phase_margin", "phase margin", "deg", "phase_margin"),
    ("settling_error", "settling error", "%", "settling_error"),
    ("saturation_margin", "saturation margin", "mV", SATURATION_MARGIN),
)
TARGETS = (
    ("loop_phase_margin", "loop phase margin", "deg", LOOP_PHASE_TARGET),
    ("loop_gain_margin", "loop gain margin", "dB", LOOP_GAIN_TARGET),
    ("settling_error", "settling error", "%", SETTLING_TARGET),
)


class CrossingError(RuntimeError):
    pass


def input_cm_key(input_cm):
    return f"{input_cm:.2f}"


def spec_limits(path=characterize.LIMITS):
    """Kind and value of the limit of each row of SPEC_ROWS, from the limits file."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    limits = {}
    for name, kind in SPEC_ROWS.items():
        row = rows.get(name)
        if row is None:
            raise CrossingError(f"{path}: no [[spec]] row {name}")
        bounds = [bound for bound in ("min", "max") if bound in row]
        if bounds != [kind] or not number(row[kind]):
            raise CrossingError(f"{path}: row {name} must have a {kind} and no other limit")
        limits[name] = (kind, row[kind])
    return limits


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def grade(value, kind, limit, unit):
    """'fails', 'margin' (less than MARGIN of the limit inside it), 'met', or 'unresolved'."""
    if not number(value):
        return "unresolved"

    # Compare gains as magnitudes
    if unit == "dB":
        value, limit = 10 ** (value / 20), 10 ** (limit / 20)
    if limit <= 0:
        raise CrossingError(f"a limit of {limit} has no relative margin")

    if kind == "min":
        if value < limit:
            return "fails"
        return "margin" if value < (1 + MARGIN) * limit else "met"
    if kind == "max":
        if value > limit:
            return "fails"
        return "margin" if value > (1 - MARGIN) * limit else "met"
    raise CrossingError(f"unknown kind of limit {kind!r}")


def worst(candidates, kind):
    """The (where, value) pair that lies worst against a limit of this kind.
    Any value that is not a number is returned first, so that it cannot pass."""
    if not candidates:
        return ("no figure", None)
    for candidate in candidates:
        if not number(candidate[1]):
            return candidate
    pick = min if kind == "min" else max
    return pick(candidates, key=lambda candidate: candidate[1])


def check(name, label, unit, kind, limit, candidates):
    where, value = worst(candidates, kind)
    return {"figure": name, "label": label, "unit": unit, "kind": kind, "limit": limit,
            "where": where, "value": value, "grade": grade(value, kind, limit, unit)}


def candidates(record):
    """Every figure that a crossing is judged on, as (where, value) pairs."""
    schematic = record.get("schematic") or {}
    extracted = record.get("extracted") or {}
    runs = (("schematic", schematic), ("extracted", extracted))
    shifted = record.get("input_cm") or {}
    saturation = record.get("saturation") or {}

    margins = []
    for input_cm in (INPUT_CM_V, *SHIFTED_INPUT_CM_V):
        entry = saturation.get(input_cm_key(input_cm)) or {}
        margins.append((f"{entry.get('device', 'no device')} at {input_cm_key(input_cm)} V input", entry.get("margin_mv")))

    return {
        "dc_gain": [(name, run.get("dc_gain_db")) for name, run in runs],
        "dc_gain_input_cm": [(f"{input_cm_key(cm)} V input", (shifted.get(input_cm_key(cm)) or {}).get("dc_gain_db"))
                             for cm in SHIFTED_INPUT_CM_V],
        "phase_margin": [(f"{name} phase {phase}", run.get(f"pm_phase{phase}_deg"))
                         for name, run in runs for phase in (1, 2)],
        "loop_phase_margin": [(f"{name} {label}", run.get(f"pm_{case}_deg"))
                              for name, run in runs for case, label in LOOP_CASES.items()],
        "loop_gain_margin": [(f"{name} {label}", run.get(f"gm_{case}_db"))
                             for name, run in runs for case, label in LOOP_CASES.items()],
        "settling_error": [(f"{name}, output difference {polarity}", run.get(f"settling_error_{polarity}_pct"))
                           for name, run in runs for polarity in characterize.POLARITIES.values()],
        "saturation_margin": margins,
        "supply_current": [("extracted", extracted.get("supply_current_ua"))],
    }


def judge(record, limits):
    """Checks against the specification and against the design targets of one crossing."""
    found = candidates(record)

    def held(table):
        checks = []
        for figure, label, unit, limit in table:
            kind, value = limits[limit] if isinstance(limit, str) else limit
            checks.append(check(figure, label, unit, kind, value, found[figure]))
        return checks

    # The supply current has no limit here, but it must still be read
    checks = held(CHECKS)
    where, value = found["supply_current"][0]
    checks.append({"figure": "supply_current", "label": "supply current", "unit": "uA", "kind": None,
                   "limit": None, "where": where, "value": value,
                   "grade": "reported" if number(value) else "unresolved"})
    return checks, held(TARGETS)


def describe(item):
    if not number(item["value"]):
        return f"{item['label']} unresolved ({item['where']})"
    return f"{item['label']} {item['value']:.4g} {item['unit']} ({item['where']})"


def assess(record, limits):
    """Add the checks, the status and the verdict texts to a crossing's record."""
    checks, targets = judge(record, limits)
    failing = [item for item in checks if item["grade"] in ("fails", "unresolved")]
    low = [item for item in checks if item["grade"] == "margin"]
    missed = [item for item in targets if item["grade"] in ("fails", "unresolved")]

    parts = []
    if record.get("error"):
        parts.append("fails: a run stopped with an error")
    elif failing:
        parts.append("fails: " + ", ".join(describe(item) for item in failing))
    if low:
        parts.append("less than 20 % margin: " + ", ".join(describe(item) for item in low))

    status = "fails" if record.get("error") or failing else "margin" if low else "met"
    record.update(checks=checks, targets=targets, status=status,
                  unresolved=bool(record.get("error")) or any(item["grade"] == "unresolved" for item in checks),
                  verdict="; ".join(parts) or "met",
                  target_verdict="misses: " + ", ".join(describe(item) for item in missed) if missed else "met")
    return record


def run_crossing(corner, netlist, extracted, data, out):
    """Schematic and extracted runs at one crossing, then the schematic at the shifted input common modes."""
    name = corner["name"]
    folder = Path(out) / name
    record = {"crossing": name, "corner": dict(corner), "schematic": None, "extracted": None,
              "input_cm": {}, "operating_point": {}, "saturation": {}, "error": None}
    try:
        print(f"crossings: {name} schematic", flush=True)
        schematic = characterize.run_corner(corner, netlist, data, folder / "schematic")
        record["schematic"] = schematic[0]
        record["operating_point"][input_cm_key(INPUT_CM_V)] = schematic[1]

        print(f"crossings: {name} extracted", flush=True)
        record["extracted"] = characterize.run_corner(corner, extracted, data, folder / "extracted", schematic)[0]

        for input_cm in SHIFTED_INPUT_CM_V:
            print(f"crossings: {name} schematic at {input_cm} V input", flush=True)
            figures, point = characterize.phase2_at_input_cm(corner, netlist, data,
                                                             folder / f"input_cm_{input_cm_key(input_cm)}", input_cm)
            record["input_cm"][input_cm_key(input_cm)] = figures
            record["operating_point"][input_cm_key(input_cm)] = point

        for input_cm, point in record["operating_point"].items():
            margin, device = characterize.saturation_margin(point)
            record["saturation"][input_cm] = {"margin_mv": margin, "device": device}
    except KeyError as error:
        record["error"] = f"missing figure {error}"
    except (characterize.CharacterizeError, spice.SpiceError) as error:
        record["error"] = str(error)
    if record["error"]:
        print(f"crossings: {name}: {record['error']}", file=sys.stderr, flush=True)
    return record


def run(netlist, extracted, data, out, jobs, crossings=CROSSINGS):
    """Every crossing, one worker each, with at most jobs ngspice runs at a time."""
    if jobs < 1:
        raise CrossingError(f"--jobs {jobs}: at least one job is needed")
    for path in (netlist, extracted):
        if not Path(path).is_file():
            raise CrossingError(f"{path}: no such netlist")
    with ThreadPoolExecutor(jobs) as pool:
        work = [pool.submit(run_crossing, corner, netlist, extracted, data, out) for corner in crossings]
        return [job.result() for job in work]


def cell(value):
    return f"{value:.4g}" if number(value) else "unresolved"


def pair(first, second):
    return f"{cell(first)} / {cell(second)}"


def row(record):
    corner = record["corner"]
    schematic = record.get("schematic") or {}
    extracted = record.get("extracted") or {}
    shifted = record.get("input_cm") or {}
    least = next(item for item in record["checks"] if item["figure"] == "saturation_margin")
    margin = f"{cell(least['value'])} ({least['where']})" if number(least["value"]) else "unresolved"
    cells = [record["crossing"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", corner["cap"],
             pair(schematic.get("dc_gain_db"), extracted.get("dc_gain_db")),
             pair(*[(shifted.get(input_cm_key(cm)) or {}).get("dc_gain_db") for cm in SHIFTED_INPUT_CM_V]),
             margin,
             " / ".join(cell(extracted.get(f"pm_{case}_deg")) for case in LOOP_CASES),
             " / ".join(cell(extracted.get(f"gm_{case}_db")) for case in LOOP_CASES),
             pair(schematic.get("settling_error_pct"), extracted.get("settling_error_pct"))
             + f" ({extracted.get('settling_polarity') or 'unresolved'})",
             cell(extracted.get("supply_current_ua")),
             record["verdict"], record["target_verdict"]]
    return "| " + " | ".join(cells) + " |"


HEADS = ("Crossing", "Process", "vdd (V)", "Temperature (C)", "Passives",
         "DC gain, schematic / extracted (dB)",
         f"DC gain at {' V / '.join(f'{cm}' for cm in SHIFTED_INPUT_CM_V)} V input (dB)",
         "Least saturation margin (mV)",
         "Phase margin, phase 2 / phase 1 / phase 1 without integrator 2, extracted (deg)",
         "Gain margin, the same cases, extracted (dB)",
         "Settling error, schematic / extracted, worse polarity (%)", "Supply current (uA)", "Verdict", "Design targets")


def summary(records):
    failing = sum(record["status"] == "fails" for record in records)
    low = sum(record["status"] == "margin" for record in records)
    missed = sum(record["target_verdict"] != "met" for record in records)
    return (f"of the {len(records)} crossings, {failing} fail, {low} keep less than 20 % of margin, "
            f"and {missed} miss a design target")


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def report(records, limits, command, netlist, extracted):
    """docs/crossings.md from the assessed records."""
    gain, margin, settling = (limits[name][1] for name in ("dc_gain", "phase_margin", "settling_error"))
    phase, loop_gain, step = LOOP_PHASE_TARGET[1], LOOP_GAIN_TARGET[1], SETTLING_TARGET[1]
    devices = ", ".join(characterize.SIGNAL_PATH)
    lines = [
        f"<!-- Generated by `make crossings` with {command} on the schematic {relative(netlist)} "
        f"and the extracted {relative(extracted)}. Do not edit. -->",
        "",
        "# OTA at the crossings of the specification",
        "",
        "The three corners of the specification leave out some combinations of its process, supply, "
        "temperature and passives ranges. The ota is simulated at each of these crossings by `make crossings`, "
        f"first on the schematic and then on the netlist that `signoff extract` writes from the layout, "
        f"with the input common mode at {INPUT_CM_V} V. The testbenches are those of `make characterize`: "
        "ota_fixture with the phase-2 load and the phase-1 load without integrator 2, ota_loop with its "
        "three cases, the common-mode loop, the run at the ends of the output swing, and ota_step in both polarities. The schematic is also run with the phase-2 load at input common "
        f"modes of {' V and '.join(f'{cm}' for cm in SHIFTED_INPUT_CM_V)} V, for the DC gain and the "
        f"operating point. The saturation margin is the least Vds - Vdsat of the signal path ({devices}) "
        "over the three input common modes.",
        "",
        f"Every figure is held against its limit, and the worse of schematic and extracted, and of the "
        f"phases and cases, is taken. The phase margin is read by the double injection of ota_loop. The DC gain must be at least {gain:g} dB at every input common mode, the phase "
        f"margin at least {margin:g} degrees, the settling error of ota_step at most {settling:g} %, and the "
        f"saturation margin at least {SATURATION_MARGIN[1]:g} mV. A crossing keeps less than 20 % of margin "
        "when a figure lies within 20 % of its limit, and gains are compared as magnitudes for this. A figure "
        "that could not be read fails. The design targets of the ota, a loop phase margin of at least "
        f"{phase:g} degrees and a gain margin of at least {loop_gain:g} dB in every case, and a settling "
        f"error of at most {step:g} %, are not rows of the specification and do not enter the verdict. The supply current is that of the extracted ota alone and is only "
        "reported.",
        "",
        "| " + " | ".join(HEADS) + " |",
        "|" + "---|" * len(HEADS),
        *[row(record) for record in records],
        "",
        f"{summary(records)[0].upper()}{summary(records)[1:]}.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m gurds.crossings")
    parser.add_argument("--netlist", default=ROOT / "build/netlist/ota.spice")
    parser.add_argument("--extracted", default=ROOT / "build/extracted/ota.spice")
    parser.add_argument("--sizing", default=ROOT / "designs/frontend/sizing.toml")
    parser.add_argument("--out", default=ROOT / "build/crossings")
    parser.add_argument("--doc", default=ROOT / "docs/crossings.md")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    command = " ".join(["python -m gurds.crossings", *map(shlex.quote, argv)])

    try:
        # Check the outputs before the runs
        check_folder(args.out, "--out")
        check_file(Path(args.out) / "crossings.json", "--out")
        check_file(args.doc, "--doc")

        limits = spec_limits()
        data = sizing.load(args.sizing)
        records = run(args.netlist, args.extracted, data, args.out, args.jobs)
        for record in records:
            assess(record, limits)
    except (CrossingError, OutputError, sizing.SizingError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    # Write the record and the report before judging the exit code
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    dump = {"command": command, "netlist": relative(args.netlist), "extracted": relative(args.extracted),
            "limits": limits, "crossings": records}
    (out / "crossings.json").write_text(json.dumps(dump, indent=1))
    Path(args.doc).write_text(report(records, limits, command, args.netlist, args.extracted))
    for record in records:
        print(f"crossings: {record['crossing']}: {record['verdict']}; design targets {record['target_verdict']}")
    print(f"crossings: report written to {relative(args.doc)} and {relative(out / 'crossings.json')}")

    broken = [record["crossing"] for record in records if record["unresolved"]]
    print(f"crossings: {summary(records)}")
    if broken:
        print(f"crossings: a run stopped or a figure is unresolved at {', '.join(broken)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
