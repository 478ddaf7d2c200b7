"""OTA characterisation over corners"""

import argparse
import json
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gurds import ROOT, hand, sizing, spice, transient
from gurds.netlist import environment
from gurds.outputs import OutputError, check_file, check_folder

LIMITS = ROOT / "signoff/frontend.limits.toml"
SWING_V = 0.5

# The summing nodes of ota_step float once its reset opens, and charge that the
# solver loses there stays in the output. The extracted step is therefore run
# again with tighter tolerances, and where its end moves by more than this the
# settling error of that run is not kept.
FINAL_SHIFT_MV = 0.1
TIGHT_OPTIONS = ".options reltol=1e-5 abstol=1e-14 vntol=1e-7"


class CharacterizeError(RuntimeError):
    pass


def corners(path=LIMITS):
    data = tomllib.loads(Path(path).read_text())
    found = data.get("corner")
    if not found:
        raise CharacterizeError(f"{path}: no [[corner]] tables")
    return found


def deck(template, corner, netlist, **values):
    body = environment().get_template(template).render(**values)
    return spice.at_corner(body, corner, netlist, template)


def ac_rows(log, source="the log"):
    """Frequency, gain in dB and phase in degrees of each row that print gdb ph wrote."""
    rows = []
    for number, line in enumerate(log.splitlines(), 1):
        words = line.split()
        if not words or not words[0][0].isdigit():
            continue

        # A word that begins with a digit is taken as the index of a row, so it
        # must be all digits. Headers, separators and scalar prints begin with a
        # letter or a dash and are passed over.
        if not words[0].isdigit():
            raise CharacterizeError(f"{source}:{number}: AC row '{line.strip()}' has the index "
                                    f"'{words[0]}', which is not a whole number")
        try:
            values = tuple(float(w) for w in words[1:])
        except ValueError:
            values = ()
        if len(values) != 3 or not all(math.isfinite(v) for v in values) or values[0] <= 0:
            raise CharacterizeError(f"{source}:{number}: AC row '{line.strip()}' is not a "
                                    "positive frequency with a finite gain and phase")
        rows.append(values)
    if not rows:
        raise CharacterizeError(f"{source}: no AC rows")
    return rows


def check_beta(beta):
    if isinstance(beta, bool) or not isinstance(beta, (int, float)) or not 0 < beta < math.inf:
        raise CharacterizeError(f"feedback factor {beta!r} is not a positive number")


def phase_margin(log, beta, source="the log"):
    """Phase margin of beta times the open-loop response printed by the ac control block."""
    check_beta(beta)
    rows = ac_rows(log, source)
    for (f1, g1, p1), (f2, g2, p2) in zip(rows, rows[1:]):
        l1, l2 = g1 + 20 * math.log10(beta), g2 + 20 * math.log10(beta)
        if l1 >= 0 > l2:
            x = l1 / (l1 - l2)
            crossing = f1 * (f2 / f1) ** x
            return crossing, 180.0 + p1 + x * (p2 - p1)
    raise CharacterizeError(f"the loop gain at beta {beta} never crosses 0 dB")


def gain_margin(log, beta, source="the log"):
    """Frequency where beta times the open loop first reaches -180 degrees, and
    how far its gain lies below 0 dB there."""
    check_beta(beta)
    rows = ac_rows(log, source)
    for (f1, g1, p1), (f2, g2, p2) in zip(rows, rows[1:]):
        if p1 > -180 >= p2:
            x = (p1 + 180) / (p1 - p2)
            frequency = f1 * (f2 / f1) ** x
            return frequency, -(g1 + x * (g2 - g1) + 20 * math.log10(beta))
    raise CharacterizeError(f"the loop phase at beta {beta} never reaches -180 degrees")


DEVICES = {"m0": "n", "m1a": "n", "m4a": "p", "m5a": "p", "m3a": "n", "m6a": "n", "m7a": "p",
           "msa": "n", "mpm": "p", "mng": "n", "mb1": "n", "mb2": "n", "mb3": "n", "mpd": "p", "mpc": "p"}
PARAMETERS = ("ids", "gm", "gmb", "gds", "vds", "vdss", "cgg", "cgsol", "cgdol", "cdg", "cjd", "cjs")
SIGNAL_PATH = ("m0", "m1a", "m4a", "m5a", "m3a", "m6a", "m7a")
OPERATING_POINT = "\n".join(
    f"let op_{device}_{parameter} = abs(@n.xdut.x{device}.nsg13_lv_{kind}mos[{parameter}])\n"
    f"print op_{device}_{parameter}"
    for device, kind in DEVICES.items() for parameter in PARAMETERS)


def saturation_margin(point, devices=SIGNAL_PATH):
    """Least Vds - Vdsat in mV over the devices, and the device that has it."""
    margins = []
    for device in devices:
        values = [point.get(f"{device}_{parameter}") for parameter in ("vds", "vdss")]
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CharacterizeError(f"{device}: vds or vdss is {value!r}, not a number")
        # Rounded to 1 nV, so that a margin of exactly 50 mV does not read as 49.999... mV
        margins.append((round(1e3 * (values[0] - values[1]), 6), device))
    if not margins:
        raise CharacterizeError("no devices to take a saturation margin over")
    return min(margins)


def ac_control(response, gain_name, probes=""):
    """Operating point, then the AC response in dB and degrees and its gain at 10 Hz."""
    return f"""
.control
op
{probes}
ac dec 40 10 10g
let response = {response}
let gdb = db(response)
let ph = 180/pi*cph(response)
meas ac {gain_name} find gdb at=10
print gdb ph
.endc
.end
"""


SUPPLY = """let supply_current_ua = -1e6*i(vdd)
print supply_current_ua"""
PROBES = OPERATING_POINT + """
let cin_ff = 1e15*(op_m1a_cgg + op_m1a_cgsol + op_m1a_cgdol)
print cin_ff"""

LOOP_CASES = ("phase2", "phase1", "phase1_open")


def fixture(corner, netlist, load, control, **values):
    text = deck("ota_fixture.sp.j2", corner, netlist, ota_load=load, **values)
    return text.replace(".end\n", "") + control


def simulate(text, folder):
    """Run a deck and return its log and figures."""
    log = spice.run(text, folder)
    return log, spice.parse_figures(log, Path(folder) / "run.log")


def run_corner(corner, netlist, data, folder, schematic=None):
    """Run every testbench at one corner. An extracted netlist takes its input
    and output-load gate capacitances from the schematic's result, because its devices
    are renumbered and cannot be probed by name."""
    load = spice.integrator_load(data)
    sense = spice.cmfb_load(data)["sense_ff"]
    base = folder / corner["name"]
    result = {"corner": corner["name"]}
    control = ac_control("v(outp) - v(outn)", "dc_gain_db",
                         SUPPLY + ("\n" + PROBES if schematic is None else ""))

    # Phase-2 load, which also gives the operating point
    log, figures = simulate(fixture(corner, netlist, load, control, summing_ff=load["cs_ff"],
                                    output_ff=sense + spice.WIRING_FF), base / "phase2")
    if schematic is None:
        operating_point = {k[3:]: v for k, v in figures.items() if k.startswith("op_")}
        cin = figures["cin_ff"] + spice.WIRING_FF
    else:
        operating_point = schematic[1]
        cin = schematic[0]["cin_ff"]
    beta2 = load["ci_ff"] / (load["ci_ff"] + load["cs_ff"] + cin)
    beta1 = load["ci_ff"] / (load["ci_ff"] + cin)
    result.update(supply_current_ua=figures["supply_current_ua"], dc_gain_db=figures["dc_gain_db"],
                  cin_ff=cin, beta_phase2=beta2, beta_phase1=beta1)
    crossing, margin = phase_margin(log, beta2, figures.source)
    result.update(open_crossing_phase2_mhz=crossing / 1e6, open_pm_phase2_deg=margin,
                  open_gm_phase2_db=gain_margin(log, beta2, figures.source)[1])
    result["unity_gain_mhz"] = phase_margin(log, 1.0, figures.source)[0] / 1e6

    # Open loop times beta in phase 1 with integrator 2's capacitor left off, the twin of ota_loop's phase1_open
    log, figures = simulate(fixture(corner, netlist, load, control, summing_ff=cin,
                                    output_ff=sense + spice.WIRING_FF), base / "phase1_open")
    crossing, margin = phase_margin(log, beta1, figures.source)
    frequency, gain = gain_margin(log, beta1, figures.source)
    result.update(open_crossing_phase1_open_mhz=crossing / 1e6, open_pm_phase1_open_deg=margin,
                  open_gm_phase1_open_db=gain, open_f180_phase1_open_mhz=frequency / 1e6)

    # Loop gain by double injection in each connection of the integrator
    _, figures = simulate(deck("ota_loop.sp.j2", corner, netlist, **spice.bench_values(data)), base / "loop")
    for case in LOOP_CASES:
        result.update({f"crossing_{case}_mhz": figures[f"crossing_{case}_mhz"], f"pm_{case}_deg": figures[f"pm_{case}_deg"],
                       f"gm_{case}_db": figures[f"gm_{case}_db"], f"f180_{case}_mhz": figures[f"f180_{case}_mhz"]})

    # Common-mode loop through a capacitive sense loaded by the output-load gates
    gates = 2e15 * operating_point["m7a_cgg"]
    log, figures = simulate(fixture(corner, netlist, load, ac_control("-v(sense)", "cm_dc_gain_db"),
                                    summing_ff=cin, output_ff=load["cs_ff"] + spice.WIRING_FF,
                                    cm_sense_ff=sense, cm_gate_ff=gates), base / "common_mode")
    crossing, margin = phase_margin(log, 1.0, figures.source)
    result.update(cm_dc_gain_db=figures["cm_dc_gain_db"],
                  cm_crossing_mhz=crossing / 1e6, cm_pm_deg=margin)

    # First-stage common-mode loop, broken at the load gates of the schematic
    if schematic is None:
        probe = first_stage_probe(Path(netlist).read_text(), base / "first_stage_cm.spice")
        log, figures = simulate(fixture(corner, probe, load, ac_control("-v(xdut.ng)/v(xdut.ngx)", "cm1_dc_gain_db"),
                                        summing_ff=load["cs_ff"], output_ff=0), base / "first_stage_cm")
        crossing, margin = phase_margin(log, 1.0, figures.source)
        result.update(cm1_dc_gain_db=figures["cm1_dc_gain_db"],
                      cm1_crossing_mhz=crossing / 1e6, cm1_pm_deg=margin)

    # Gain with one output at each end of the swing
    _, figures = simulate(fixture(corner, netlist, load, control, summing_ff=load["cs_ff"], output_ff=0,
                                  vod_target=SWING_V), base / "swing")
    result["gain_at_swing_db"] = figures["dc_gain_db"]

    # Clocked step in both polarities
    result.update(step_figures(corner, netlist, data, base, schematic))
    return result, operating_point


# The charge packet drives the output difference down with polarity 1 and up with -1
POLARITIES = {1: "falls", -1: "rises"}


def one_step(corner, netlist, data, folder, polarity, schematic=None):
    """Figures of ota_step in one polarity, with the ringing of the phase-1 kick read from its waveform."""
    text = deck("ota_step.sp.j2", corner, netlist, **spice.bench_values(data), step_v=0.5, polarity=polarity)
    _, figures = simulate(text, folder)
    try:
        kick = transient.step_kick(folder, figures)
    except transient.TransientError as error:
        raise CharacterizeError(str(error)) from None
    result = dict(settling_error_pct=figures["error_pct"], phase1_error_pct=figures["phase1_error_pct"],
                  kick_overshoot_mv=figures["overshoot_mv"],
                  kick_ring_mhz=None if kick.ring_hz is None else kick.ring_hz / 1e6,
                  kick_decay_ns=None if kick.decay_s is None else kick.decay_s * 1e9,
                  slew_v_per_us=slower(figures, "output"),
                  compensation_slew_v_per_us=slower(figures, "comp"), step_final_v=figures["vod_final"])
    if schematic is not None:
        _, tight = simulate(tightened(text), folder.parent / f"{folder.name}_tight")
        judge_final(result, tight.get("vod_final"))
        name = POLARITIES[polarity]
        result["step_final_shift_mv"] = 1e3 * abs(result["step_final_v"] - schematic[0][f"step_final_{name}_v"])
    return result


def larger(first, second):
    """The larger of two figures, and None when either is unresolved."""
    return None if first is None or second is None else max(first, second)


def step_figures(corner, netlist, data, base, schematic=None):
    """Each step figure in both polarities, the worse of the two, and the polarity that gave it
    ("equal" when both give the same figure).

    The settling errors, the kick and the solver shifts take the larger of the
    two, and the slew rates the lesser. The ringing of the kick is that of the
    polarity with the larger phase-1 error."""
    runs = {name: one_step(corner, netlist, data, base / f"step_{name}", polarity, schematic)
            for polarity, name in POLARITIES.items()}
    result = {}
    for key in ("settling_error_pct", "phase1_error_pct"):
        values = {name: run[key] for name, run in runs.items()}
        result[key] = larger(*values.values())
        kind = key.removesuffix("_error_pct")
        if result[key] is None:
            result[f"{kind}_polarity"] = None
        elif len(set(values.values())) == 1:
            result[f"{kind}_polarity"] = "equal"
        else:
            result[f"{kind}_polarity"] = max(values, key=lambda name: values[name])
        for name, value in values.items():
            result[f"{kind}_error_{name}_pct"] = value
    worse = runs.get(result["phase1_polarity"], runs["falls"])
    result.update(kick_overshoot_mv=max(run["kick_overshoot_mv"] for run in runs.values()),
                  kick_ring_mhz=worse["kick_ring_mhz"], kick_decay_ns=worse["kick_decay_ns"],
                  slew_v_per_us=min(run["slew_v_per_us"] for run in runs.values()),
                  compensation_slew_v_per_us=min(run["compensation_slew_v_per_us"] for run in runs.values()))
    for name, run in runs.items():
        result[f"step_final_{name}_v"] = run["step_final_v"]
    if schematic is not None:
        for key in ("step_final_shift_mv", "step_solver_shift_mv"):
            result[key] = max(run[key] for run in runs.values())
    return result


def tightened(text):
    """The same deck with tighter solver tolerances ahead of its control block."""
    if text.count("\n.control\n") != 1:
        raise CharacterizeError("the step deck has no single .control line to put the tolerances before")
    return text.replace("\n.control\n", f"\n{TIGHT_OPTIONS}\n.control\n")


# The loads' gates move to ngx, and a 0 V source with an AC drive joins ngx to
# ng, so the loop gain is -v(ng)/v(ngx) at the injection point.
LOAD_GATES = ("xm3a o1a ng ", "xm3b o1b ng ")


def first_stage_probe(text, path):
    """The schematic with a voltage injection between ng and the load gates."""
    for line in LOAD_GATES:
        if text.count(line) != 1:
            raise CharacterizeError(f"the ota netlist has no single line '{line.strip()} ...' to break the "
                                    "first-stage common-mode loop at")
        text = text.replace(line, line.replace(" ng ", " ngx "))
    if text.count(".ends ota") != 1:
        raise CharacterizeError("the ota netlist has no single '.ends ota'")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace(".ends ota", "vinj ngx ng dc 0 ac 1\n.ends ota"))
    return path


def phase2_at_input_cm(corner, netlist, data, folder, input_cm):
    """DC gain and operating point of the phase-2 run with the inputs at another common mode."""
    load = spice.integrator_load(data)
    probes = OPERATING_POINT + "\nlet input_cm_v = 0.5*(v(inp) + v(inn))\nprint input_cm_v"
    control = ac_control("v(outp) - v(outn)", "dc_gain_db", probes)
    _, figures = simulate(fixture(corner, netlist, load, control, summing_ff=load["cs_ff"], output_ff=0,
                                  input_cm=input_cm), folder)
    # Check that the template took the common mode, because a dropped variable falls back to 0.6 V
    if abs(figures["input_cm_v"] - input_cm) > 1e-3:
        raise CharacterizeError(f"{folder}: input common mode {figures['input_cm_v']} V, not {input_cm} V")
    point = {k[3:]: v for k, v in figures.items() if k.startswith("op_")}
    return {"input_cm_v": figures["input_cm_v"], "dc_gain_db": figures["dc_gain_db"]}, point


def slower(figures, name):
    """The lesser slope in V/us of the falling and the rising half of a step."""
    slopes = []
    for edge in ("fall", "rise"):
        value = figures.get(f"{name}_{edge}")
        if not isinstance(value, float) or not math.isfinite(value):
            raise CharacterizeError(f"ota_step gave no {name}_{edge} slope")
        slopes.append(abs(value) / 1e6)
    return min(slopes)


def judge_final(result, tight_final):
    """Drop the settling error of an extracted step whose end moves with the solver's tolerances."""
    for value in (result["step_final_v"], tight_final):
        if not isinstance(value, float) or not math.isfinite(value):
            raise CharacterizeError(f"step final value {value!r} is not a number")
    # Rounded to 1 nV, so that a shift of exactly 0.1 mV does not read as 0.10000000000000009 mV
    shift = round(1e3 * abs(result["step_final_v"] - tight_final), 6)
    result["step_solver_shift_mv"] = shift
    if shift > FINAL_SHIFT_MV:
        result["settling_error_pct"] = None
    return result


# An overdamped kick has no ringing to read, which is a result and not a dropped figure
NO_RING = ("kick_ring_mhz", "kick_decay_ns")


def unresolved(results):
    """Corner and figure of every result that was dropped."""
    return [(result["corner"], key) for result in results or [] for key, value in result.items()
            if value is None and key not in NO_RING]


def characterize(netlist, data, folder, extracted=None):
    """Schematic runs with their operating points, and extracted runs where a netlist is given."""
    folder = Path(folder)
    for path in (netlist, extracted):
        if path is not None and not Path(path).is_file():
            raise CharacterizeError(f"{path}: no such netlist")
    with ThreadPoolExecutor(3) as pool:
        jobs = [pool.submit(run_corner, c, netlist, data, folder / "schematic") for c in corners()]
        schematic = [job.result() for job in jobs]
        if extracted is None:
            return schematic, None
        jobs = [pool.submit(run_corner, c, extracted, data, folder / "extracted", point)
                for c, point in zip(corners(), schematic)]
        return schematic, [job.result()[0] for job in jobs]


def cell(value):
    if isinstance(value, str):
        return value
    return "unresolved" if value is None else f"{value:.4g}"


def table(results):
    keys = [k for k in results[0] if k != "corner"]
    lines = ["| figure | " + " | ".join(r["corner"] for r in results) + " |",
             "|---|" + "---|" * len(results)]
    for key in keys:
        lines.append(f"| {key} | " + " | ".join(cell(r.get(key)) for r in results) + " |")
    return "\n".join(lines)


ROWS = [
    ("Supply current (uA)", "supply_current_ua", "supply_current_ua"),
    ("DC gain (dB)", "dc_gain_db", "dc_gain_db"),
    ("DC gain shift per 1 % of one load's gds (dB)", "load_mismatch_db_per_pct", None),
    ("First stage gain (dB)", "first_stage_db", None),
    ("Second stage gain (dB)", "second_stage_db", None),
    ("GBW (MHz)", "gbw_mhz", "unity_gain_mhz"),
    ("Input capacitance with wiring (fF)", "cin_ff", "cin_ff"),
    ("Feedback factor, phase 2", None, "beta_phase2"),
    ("Feedback factor, phase 1", None, "beta_phase1"),
    ("Loop crossing, phase 2 (MHz)", "crossing_phase2_mhz", "crossing_phase2_mhz"),
    ("Phase margin, phase 2 (deg)", "pm_phase2_deg", "pm_phase2_deg"),
    ("Gain margin, phase 2 (dB)", "gm_phase2_db", "gm_phase2_db"),
    ("Loop crossing, phase 1 (MHz)", "crossing_phase1_mhz", "crossing_phase1_mhz"),
    ("Phase margin, phase 1 (deg)", "pm_phase1_deg", "pm_phase1_deg"),
    ("Gain margin, phase 1 (dB)", "gm_phase1_db", "gm_phase1_db"),
    ("Phase -180 degrees, phase 1 (MHz)", "f180_phase1_mhz", "f180_phase1_mhz"),
    ("Loop crossing, phase 1 without integrator 2 (MHz)", "crossing_phase1_open_mhz", "crossing_phase1_open_mhz"),
    ("Phase margin, phase 1 without integrator 2 (deg)", "pm_phase1_open_deg", "pm_phase1_open_deg"),
    ("Gain margin, phase 1 without integrator 2 (dB)", "gm_phase1_open_db", "gm_phase1_open_db"),
    ("Phase -180 degrees, phase 1 without integrator 2 (MHz)", "f180_phase1_open_mhz", "f180_phase1_open_mhz"),
    ("Open loop times beta, phase margin, phase 1 without integrator 2 (deg)", None, "open_pm_phase1_open_deg"),
    ("Open loop times beta, gain margin, phase 1 without integrator 2 (dB)", None, "open_gm_phase1_open_db"),
    ("First-stage common-mode loop gain (dB)", "cm1_dc_gain_db", "cm1_dc_gain_db"),
    ("First-stage common-mode loop crossing (MHz)", None, "cm1_crossing_mhz"),
    ("First-stage common-mode loop phase margin (deg)", None, "cm1_pm_deg"),
    ("Common-mode loop gain, capacitive sense (dB)", None, "cm_dc_gain_db"),
    ("Common-mode loop crossing (MHz)", None, "cm_crossing_mhz"),
    ("Common-mode loop phase margin (deg)", None, "cm_pm_deg"),
    ("Slew rate across the compensation capacitor, outp to mza (V/us)", "slew_v_per_us", "compensation_slew_v_per_us"),
    ("Steepest output slope (V/us)", None, "slew_v_per_us"),
    ("Settling error at 10 ns, phase 2, worse polarity (%)", "settling_error_pct", "settling_error_pct"),
    ("Settling error at 10 ns, phase 2, output difference falling (%)", None, "settling_error_falls_pct"),
    ("Settling error at 10 ns, phase 2, output difference rising (%)", None, "settling_error_rises_pct"),
    ("Error at 10 ns after the phase-1 kick, of the full-scale output, worse polarity (%)", None, "phase1_error_pct"),
    ("Error after the phase-1 kick, output difference falling (%)", None, "phase1_error_falls_pct"),
    ("Error after the phase-1 kick, output difference rising (%)", None, "phase1_error_rises_pct"),
    ("Phase-1 kick overshoot (mV)", None, "kick_overshoot_mv"),
    ("Phase-1 kick ringing frequency (MHz)", None, "kick_ring_mhz"),
    ("Phase-1 kick decay time (ns)", None, "kick_decay_ns"),
    ("End of the step, shift from the schematic (mV)", None, "step_final_shift_mv"),
    ("End of the step, shift with tighter tolerances (mV)", None, "step_solver_shift_mv"),
    ("Output headroom above vcm (V)", "swing_high_v", None),
    ("Output headroom below vcm (V)", "swing_low_v", None),
    ("Gain with the outputs at vcm +-0.25 V (dB)", None, "gain_at_swing_db"),
]
# Inputs of the extracted runs, taken from the schematic's, the first-stage
# common-mode loop, which breaks a schematic line, and the one figure that
# only an extracted run has
SCHEMATIC_ONLY = {"cin_ff", "beta_phase2", "beta_phase1", "cm1_dc_gain_db", "cm1_crossing_mhz", "cm1_pm_deg"}
EXTRACTED_ONLY = {"step_final_shift_mv", "step_solver_shift_mv"}
BEGIN = "<!-- figures: written by python -m gurds.characterize --doc docs/ota.md -->"
END = "<!-- end of figures -->"


def doc_table(hands, schematic, extracted, netlist, extracted_netlist):
    """The figures block of docs/ota.md: hand, schematic and, where run, extracted per corner."""
    kinds = [("hand", hands, 0), ("schematic", schematic, 1)]
    if extracted:
        kinds.append(("extracted", extracted, 1))
    heads = [f"{corner['corner']} {name}" for index, corner in enumerate(schematic)
             for name, _, _ in kinds]
    source = f"the schematic {Path(netlist).name}"
    if extracted:
        source += f" and the extracted {Path(extracted_netlist).name}"
    lines = [BEGIN, "", f"Simulated on {source} by `make characterize`.", "",
             "| Figure | " + " | ".join(heads) + " |", "|---|" + "---|" * len(heads)]
    for row in ROWS:
        cells = []
        for index in range(len(schematic)):
            for name, table_rows, column in kinds:
                key = row[1 + column]
                if key is None or key in (SCHEMATIC_ONLY if name == "extracted" else EXTRACTED_ONLY):
                    cells.append("")
                else:
                    cells.append(cell(table_rows[index][key]))
        lines.append(f"| {row[0]} | " + " | ".join(cells) + " |")
    return "\n".join(lines + ["", END])


def update_doc(path, block):
    text = Path(path).read_text()
    if BEGIN not in text or END not in text:
        raise CharacterizeError(f"{path}: the figures markers are missing")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    Path(path).write_text(head + block + tail)


COUPLED_PAIRS = (("o1a", "o1b"), ("fa", "fb"), ("outp", "outn"), ("cmfb", "outp"), ("cmfb", "outn"))
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
# Values without a suffix are in farads, as Magic writes them
SUFFIX_FF = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12}


def femtofarads(text):
    """A capacitor value in fF, or None when it is not a plain number with an optional suffix."""
    match = NUMBER.match(text)
    if match is None or text[match.end():] not in SUFFIX_FF:
        return None
    return float(match.group()) * SUFFIX_FF[text[match.end():]]


def coupling(path, pairs=COUPLED_PAIRS):
    """Summed capacitance in fF between the two nets of each pair in an extracted netlist.

    The pieces of a net in an RC extraction are named NET__SUFFIX and are counted as NET."""
    if not Path(path).is_file():
        raise CharacterizeError(f"{path}: no such netlist")
    try:
        lines = Path(path).read_text().splitlines()
    except UnicodeDecodeError:
        raise CharacterizeError(f"{path}: not a text netlist") from None

    nets = set()
    totals = {}
    previous = ""
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        kind = words[0][0].upper()

        # Read terminals of devices, resistors and capacitors
        if kind == "X":
            positional = [word for word in words[1:] if "=" not in word]
            nets.update(word.split("__")[0] for word in positional[:-1])
        elif kind == "R":
            if len(words) < 4:
                raise CharacterizeError(f"{path}:{number}: resistor line has fewer than 4 fields")
            nets.update(word.split("__")[0] for word in words[1:3])
        elif kind == "C":
            if len(words) != 4:
                raise CharacterizeError(f"{path}:{number}: capacitor line has {len(words)} fields, not 4")
            value = femtofarads(words[3])
            if value is None:
                raise CharacterizeError(f"{path}:{number}: capacitance {words[3]!r} is not a number")
            if value < 0:
                raise CharacterizeError(f"{path}:{number}: capacitance {words[3]} is negative")
            ends = frozenset(word.split("__")[0] for word in words[1:3])
            nets.update(ends)
            totals[ends] = totals.get(ends, 0.0) + value
        elif kind == "+" and previous == "C":
            # A continued capacitor line could carry a multiplier that is not read here
            raise CharacterizeError(f"{path}:{number}: capacitor line is continued")
        if kind != "+":
            previous = kind

    # Check the nets of every pair
    for net in dict.fromkeys(net for pair in pairs for net in pair):
        if net not in nets:
            raise CharacterizeError(f"{path}: net {net} is not in the extracted netlist")
    return {pair: totals.get(frozenset(pair), 0.0) for pair in pairs}


def significant(value, digits=3):
    rounded = float(f"{value:.{digits}g}")
    places = digits - 1 - math.floor(math.log10(abs(rounded))) if rounded else 0
    return f"{rounded:.{max(places, 0)}f}"


def coupling_table(found):
    lines = ["| Pair | Capacitance (fF) |", "|---|---|"]
    lines += [f"| {first} / {second} | {significant(value)} |" for (first, second), value in found.items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gurds.characterize")
    parser.add_argument("--netlist", default=ROOT / "build/netlist/ota.spice")
    parser.add_argument("--extracted", help="also run the extracted netlist of signoff extract")
    parser.add_argument("--sizing", default=ROOT / "designs/frontend/sizing.toml")
    parser.add_argument("--out", default=ROOT / "build/characterize/ota")
    parser.add_argument("--doc", help="rewrite the figures block of this document")
    args = parser.parse_args(argv)
    try:
        # Check the outputs before the runs
        check_folder(args.out, "--out")
        check_file(Path(args.out) / "ota.json", "--out")
        if args.doc:
            check_file(args.doc, "--doc")
            text = Path(args.doc).read_text()
            if BEGIN not in text or END not in text:
                raise CharacterizeError(f"{args.doc}: the figures markers are missing")

        data = sizing.load(args.sizing)
        runs, extracted = characterize(args.netlist, data, args.out, args.extracted)
        schematic = [result for result, _ in runs]
        hands = [hand.figures(point, data, result) for result, point in runs]
    except (CharacterizeError, OutputError, spice.SpiceError, sizing.SizingError, hand.HandError, KeyError,
            OSError) as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1

    Path(args.out).mkdir(parents=True, exist_ok=True)
    record = {"hand": hands, "schematic": schematic, "extracted": extracted}
    (Path(args.out) / "ota.json").write_text(json.dumps(record, indent=1))
    for name, rows in record.items():
        if rows:
            print(f"{name}:")
            print(table(rows))
    if args.extracted:
        print("coupling:")
        print(coupling_table(coupling(args.extracted)))
    if args.doc:
        update_doc(args.doc, doc_table(hands, schematic, extracted, args.netlist, args.extracted))
        print(f"figures written to {args.doc}")
    dropped = unresolved(extracted)
    for corner, key in dropped:
        print(f"characterize: {key} of the extracted netlist at {corner} is unresolved, because its step "
              f"moves more than {FINAL_SHIFT_MV} mV with tighter solver tolerances", file=sys.stderr)
    return 1 if dropped else 0


if __name__ == "__main__":
    sys.exit(main())
