"""Prediction check of the hand model"""

import argparse
import math
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from gurds import ROOT, characterize, flicker, hand, netlist, noise, sizing, slew, spice
from gurds.outputs import OutputError, check_file, check_folder

PENDING = ROOT / "signoff/pending"
DOC = ROOT / "docs/verify.md"
LOW, HIGH = 0.5, 2.0
AIM = 1.25
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
GAMMA = 2 / 3

# Figure, label, unit, whether it is compared as a gain in dB, and the pending row that lists it while it is open
FIGURES = (
    ("dc_gain_db", "DC gain", "dB", True, "gurds:verify:dc_gain"),
    ("gbw_mhz", "GBW, phase-2 connection", "MHz", False, "gurds:verify:gbw"),
    ("slew_v_per_us", "Slew rate of each output, 20 % to 80 %", "V/us", False, "gurds:verify:slew_rate"),
    ("white_nv", "Input-referred white noise, 1 MHz to 10 MHz", "nV/sqrt(Hz)", False, "gurds:verify:noise"),
    ("flicker_nv", "Input-referred flicker noise at 10 kHz", "nV/sqrt(Hz)", False, "gurds:verify:noise"),
    ("settling_phase2_pct", "Settling error at 10 ns, phase 2", "%", False, "gurds:verify:settling"),
    ("settling_phase1_pct", "Error at 10 ns after the phase-1 kick", "%", False, "gurds:verify:settling"),
)


class VerifyError(RuntimeError):
    pass


@dataclass
class Comparison:
    corner: str
    figure: str
    predicted: float | None
    simulated: float | None

    @property
    def ratio(self):
        """Predicted over simulated, gains compared as magnitudes; None where either is missing."""
        if not (number(self.predicted) and number(self.simulated)):
            return None
        predicted, simulated = self.predicted, self.simulated
        if unit_of(self.figure)[1]:
            predicted, simulated = 10 ** (predicted / 20), 10 ** (simulated / 20)
        if simulated <= 0 or predicted <= 0:
            raise VerifyError(f"{self.figure} at {self.corner}: {self.predicted!r} against {self.simulated!r} "
                              "has no ratio, because one of them is not positive")
        return predicted / simulated

    @property
    def within(self):
        ratio = self.ratio
        return ratio is not None and LOW <= ratio <= HIGH


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def unit_of(figure):
    for key, _, unit, gain, _ in FIGURES:
        if key == figure:
            return unit, gain
    raise VerifyError(f"no figure {figure!r}")


def spread(ratio):
    """How far a ratio lies from 1, the same for r and 1/r."""
    return max(ratio, 1 / ratio)


def worst(comparisons):
    """The comparison of each figure whose ratio lies furthest from 1; one without a ratio comes first."""
    found = {}
    for item in comparisons:
        best = found.get(item.figure)
        if best is None or best.ratio is not None and (item.ratio is None or spread(item.ratio) > spread(best.ratio)):
            found[item.figure] = item
    return found


def pending_rows(path=PENDING):
    """The keys of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"{path}: no pending list")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


def verdicts(comparisons, rows):
    """Each figure's verdict: 'within', 'listed' (outside or unresolved, with its pending row open) or 'fails'."""
    result = {}
    for figure, item in worst(comparisons).items():
        row = next(entry[4] for entry in FIGURES if entry[0] == figure)
        if all(other.within for other in comparisons if other.figure == figure):
            result[figure] = "within"
        else:
            result[figure] = "listed" if row in rows else "fails"
    return result


# Predictions

def white_density_nv(op, temperature_c):
    """Differential input-referred thermal density of the folded cascode in nV/sqrt(Hz).

    Each half adds the channel noise of its input device m1a, its source m4a and its load m3a
    at the folding node and the first-stage output, 4 kT gamma (gm1 + gm4 + gm3), referred
    through gm1. The cascode and the second stage are left out."""
    gm1, gm4, gm3 = (hand.value(op, f"{device}_gm") for device in ("m1a", "m4a", "m3a"))
    kelvin = temperature_c + KELVIN
    density = 2 * 4 * BOLTZMANN * kelvin * GAMMA * (gm1 + gm4 + gm3) / gm1 ** 2
    return 1e9 * math.sqrt(density)


def predictions(op, data, corner, folder):
    """The hand figures of one corner from its operating point, None where there is no prediction yet."""
    figures = hand.figures(op, data, {"corner": corner["name"]})
    return {
        "dc_gain_db": figures["dc_gain_db"],
        "gbw_mhz": figures["gbw_mhz"],
        "slew_v_per_us": figures["slew_v_per_us"],
        "white_nv": white_density_nv(op, corner["temp"]),
        "flicker_nv": flicker.density_nv(op, data, corner, Path(folder) / "flicker"),
        "settling_phase2_pct": figures["settling_error_pct"],
        "settling_phase1_pct": None,
    }


# Simulations

def simulations(corner, cell, data, folder):
    """The simulated figures of one corner, and its operating point."""
    load = spice.integrator_load(data)
    sense = spice.cmfb_load(data)["sense_ff"]
    control = characterize.ac_control("v(outp) - v(outn)", "dc_gain_db", characterize.PROBES)
    log, figures = characterize.simulate(
        characterize.fixture(corner, cell, load, control, summing_ff=load["cs_ff"], output_ff=sense + spice.WIRING_FF),
        folder / "ota_ac")
    for name in ("dc_gain_db", "cin_ff"):
        if not number(figures.get(name)):
            raise VerifyError(f"{folder / 'ota_ac/run.log'}: no {name}")
    op = {key[3:]: value for key, value in figures.items() if key.startswith("op_")}
    simulated = {"dc_gain_db": figures["dc_gain_db"],
                 "gbw_mhz": characterize.phase_margin(log, 1.0, figures.source)[0] / 1e6}

    # Slew rate: the slowest of both outputs on both edges
    slopes = slew.run(corner, cell, data, folder / "ota_slew")
    simulated["slew_v_per_us"] = min(abs(value) for (name, _), value in slopes.items() if name in ("outp", "outn"))

    # Input-referred noise in the phase-2 connection
    simulated.update(noise.run(corner, cell, data, folder / "ota_noise"))

    # Step of both phases in both polarities, the worse of each
    steps = characterize.step_figures(corner, cell, data, folder)
    simulated["settling_phase2_pct"] = steps["settling_error_pct"]
    simulated["settling_phase1_pct"] = steps["phase1_error_pct"]
    return simulated, op


def run_corner(corner, cell, data, folder):
    simulated, op = simulations(corner, cell, data, Path(folder) / corner["name"])
    predicted = predictions(op, data, corner, Path(folder) / corner["name"])
    return [Comparison(corner["name"], key, predicted[key], simulated[key]) for key, *_ in FIGURES]


def run(data, folder, jobs=3, corners=None):
    folder = Path(folder)
    cell = netlist.write_cell("ota", data, folder / "netlist")
    corners = corners or characterize.corners()
    with ThreadPoolExecutor(jobs) as pool:
        work = [pool.submit(run_corner, corner, cell, data, folder) for corner in corners]
        return [item for job in work for item in job.result()]


# Report

def cell(value, digits=4):
    return f"{value:.{digits}g}" if number(value) else "none"


def table(comparisons):
    corners = list(dict.fromkeys(item.corner for item in comparisons))
    heads = [f"{corner} {kind}" for corner in corners for kind in ("predicted", "simulated", "ratio")]
    lines = ["| Figure | Unit | " + " | ".join(heads) + " |", "|---|---|" + "---|" * len(heads)]
    for key, label, unit, _, _ in FIGURES:
        cells = []
        for corner in corners:
            item = next((entry for entry in comparisons if entry.corner == corner and entry.figure == key), None)
            if item is None:
                cells += ["none"] * 3
            else:
                cells += [cell(item.predicted), cell(item.simulated), cell(item.ratio, 3)]
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def summary(comparisons, rows):
    found = worst(comparisons)
    judged = verdicts(comparisons, rows)
    lines = ["| Figure | Worst ratio | At | Against the aim of 1.25 | Verdict |", "|---|---|---|---|---|"]
    for key, label, _, _, row in FIGURES:
        item = found.get(key)
        if item is None:
            continue
        aim = "no ratio" if item.ratio is None else ("within" if spread(item.ratio) <= AIM else "outside")
        verdict = {"within": "within 0.5 to 2", "listed": f"open, listed as {row}", "fails": "fails"}[judged[key]]
        lines.append(f"| {label} | {cell(item.ratio, 3)} | {item.corner} | {aim} | {verdict} |")
    return "\n".join(lines)


def report(comparisons, rows, command):
    return "\n".join([
        f"<!-- Generated by `{command}`. Do not edit. -->",
        "",
        "# Prediction check",
        "",
        "gurds.verify renders the ota's schematic testbenches from templates/ at typical, slow_hot and fast_cold, "
        "runs them in ngspice, and holds each figure that gurds.hand predicts from the operating point of the "
        "same run against its simulation. The ratio is predicted over simulated, with gains compared as "
        "magnitudes. A figure fails when its ratio lies outside 0.5 to 2 at any corner, or when it has no "
        "prediction or no simulation, unless its row of signoff/pending is still open, and the command then "
        "ends with an error naming it. The settling errors are the worse of the two step polarities of ota_step.",
        "",
        "| Figure | Hand prediction | Testbench |",
        "|---|---|---|",
        "| DC gain | product of the stage gains | ota_ac, gain at 10 Hz |",
        "| GBW | gm1 over Cc with the loads of the phase-2 connection | ota_ac, unity-gain frequency |",
        "| Slew rate | the slower of the first stage into Cc and the output stage into its load and Cc | "
        "ota_slew, slope of each output from 20 % to 80 % of its slewing segment, both edges, the least |",
        "| White noise | 8 kT (2/3) (gm1 + gm4 + gm3) / gm1^2, both halves | ota_noise, rms density from 1 MHz to 10 MHz |",
        "| Flicker noise | the same sum of m1, m4 and m3 with the kit's flicker density of each device at its own "
        "size and bias, from a .noise run of that device (gurds.flicker) | ota_noise, density at 10 kHz |",
        "| Settling, phase 2 | slewing, then the two modes of the closed loop | ota_step, worse polarity |",
        "| Settling, phase 1 | none yet | ota_step, phase-1 kick, worse polarity |",
        "",
        table(comparisons),
        "",
        summary(comparisons, rows),
        "",
    ])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m gurds.verify")
    parser.add_argument("--sizing", default=ROOT / "designs/frontend/sizing.toml")
    parser.add_argument("--out", default=ROOT / "build/verify")
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--jobs", type=int, default=3, help="corners run at a time")
    args = parser.parse_args(argv)
    command = " ".join(["python -m gurds.verify", *map(shlex.quote, argv)])

    try:
        # Check the inputs and outputs before the runs
        if args.jobs < 1:
            raise VerifyError(f"--jobs {args.jobs}: at least one job is needed")
        check_folder(args.out, "--out")
        check_file(args.doc, "--doc")
        rows = pending_rows(args.pending)
        data = sizing.load(args.sizing)

        comparisons = run(data, args.out, args.jobs)
        text = report(comparisons, rows, command)
    except (VerifyError, OutputError, sizing.SizingError, spice.SpiceError, characterize.CharacterizeError,
            hand.HandError, netlist.NetlistError, slew.SlewError, noise.NoiseError, flicker.FlickerError, KeyError,
            OSError) as error:
        print(f"verify: {error}", file=sys.stderr)
        return 1

    print(table(comparisons))
    print()
    print(summary(comparisons, rows))
    Path(args.doc).write_text(text)
    print(f"verify: report written to {args.doc}")

    failing = [key for key, verdict in verdicts(comparisons, rows).items() if verdict == "fails"]
    for key in failing:
        item = worst(comparisons)[key]
        print(f"verify: {key} at {item.corner}: predicted {cell(item.predicted)}, simulated {cell(item.simulated)}, "
              f"ratio {cell(item.ratio, 3)}, outside {LOW} to {HIGH}", file=sys.stderr)
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
