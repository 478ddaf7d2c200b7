"""GURDS command line"""

import argparse
import math
import shutil
import sys
from pathlib import Path

from gurds import ROOT, layout, modulator, netlist, sizing, spectrum, spice
from gurds.outputs import OutputError, check_file, check_folder

DEFAULT_SIZING = ROOT / "designs/frontend/sizing.toml"
DEFAULT_BUILD = ROOT / "build"
DEFAULT_BENCHES = ROOT / "benches"
CELLS = ("ota",)
STEPS = ("netlists", "benches", "layouts")
MOST_DIES = 100000
MODEL_FIGURES = ("spectrum_ideal.png", "sndr_level.png")


class ToolError(RuntimeError):
    pass


class SettingError(ValueError):
    pass


def check_tools(names):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        verb = "is" if len(missing) == 1 else "are"
        raise ToolError(f"{', '.join(missing)} {verb} not on PATH")
    for name in names:
        print(f"tool {name} {shutil.which(name)}")


def prepare(data, build, benches):
    """Every view of every cell as (step, path, text), rendered and checked in memory."""
    views = []
    for cell in CELLS:
        views.append(("netlists", build / "netlist" / f"{cell}.spice", netlist.render_cell(cell, data)))
    for name in spice.BENCHES:
        views.append(("benches", benches / f"{name}.sp", spice.render_bench(name, data)))
    for cell in CELLS:
        gds = (build / "gds" / f"{cell}.gds").resolve()
        views.append(("layouts", build / "magic" / f"{cell}.tcl", layout.render_tcl(cell, data, gds)))
    return views


def outputs(views, steps, build):
    """(path, option) of every file that the steps write, the Magic logs and GDS files included."""
    options = {"netlists": "--build", "benches": "--benches", "layouts": "--build"}
    found = [(path, options[step]) for step, path, _ in views if step in steps]
    if "layouts" in steps:
        for cell in CELLS:
            found += [(build / "magic" / f"{cell}.log", "--build"), (build / "gds" / f"{cell}.gds", "--build")]
    return found


def write(views, steps, build, data):
    labels = {"netlists": "netlist", "benches": "bench", "layouts": "script"}
    for step, path, text in views:
        if step in steps:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            print(f"{labels[step]} {path}")
    if "layouts" in steps:
        for cell in CELLS:
            script, gds = build / "magic" / f"{cell}.tcl", build / "gds" / f"{cell}.gds"
            print(f"layout {layout.finish(cell, data, script, gds)}")


def parser():
    parser = argparse.ArgumentParser(prog="gurds")
    parser.add_argument("step", choices=[*STEPS, "all", "tools", "model", "effects", "yield", "benchmark", "budget",
                                         "verify"])
    parser.add_argument("names", nargs="*", help="tools to look for on PATH, for the tools step")
    parser.add_argument("--sizing", type=Path, default=DEFAULT_SIZING)
    parser.add_argument("--build", type=Path, default=DEFAULT_BUILD,
                        help="folder of netlist/, magic/ and gds/ (default build)")
    parser.add_argument("--benches", type=Path, default=DEFAULT_BENCHES)
    parser.add_argument("--gain", type=float, default=10.0,
                        help="OTA DC gain of the model's finite-gain runs (default 10, the paper's 20 dB)")
    parser.add_argument("--mismatch", type=float, default=0.1,
                        help="Cs/Ci error epsilon of the model's mismatch runs (default 0.1)")
    parser.add_argument("--figures", type=Path, help="folder for the model's figures")
    parser.add_argument("--dies", type=int, default=2000, help="seeded dies of the yield study, in the yield and benchmark steps (default 2000)")
    parser.add_argument("--sndr", type=float, default=68.0,
                        help="SNDR target of the budget step in dB (default 68, the sndr_peak row)")
    return parser


def model(args):
    from gurds import study

    # Check the settings and the figures folder before the long runs
    if not (math.isfinite(args.gain) and args.gain >= 1):
        raise SettingError(f"--gain {args.gain:g} is not a finite OTA gain of at least 1")
    for settings in ({"gain1": args.gain}, {"mismatch1": args.mismatch}):
        modulator.Modulator(**settings).coefficients()
    if args.figures:
        check_folder(args.figures, "--figures")
        for name in MODEL_FIGURES:
            check_file(args.figures / name, "--figures")
    chosen, curves = study.report(args.gain, args.mismatch)
    if args.figures:
        for path in study.figures(args.figures, chosen, curves):
            print(f"figure {path}")


def main(argv=None):
    command = parser()
    args = command.parse_args(argv)
    if args.step == "tools" and not args.names:
        command.error("the tools step needs the names of the tools to look for")
    if args.step != "tools" and args.names:
        command.error(f"the {args.step} step takes no names")

    try:
        if args.step == "tools":
            check_tools(args.names)
            return 0
        if args.step == "model":
            model(args)
            return 0
        if args.step == "verify":
            from gurds import verify
            return verify.main(["--sizing", str(args.sizing)])
        if args.step == "budget":
            from gurds import budget
            return budget.command(args.sndr)
        if args.step == "effects":
            from gurds import study
            print(f"Error sources of the paper's section 4, {study.POINTS} samples, SNDR over tones of "
                  f"{study.TONES} cycles, SFDR and THD at {study.EFFECT_TONE} cycles")
            study.effects()
            return 0
        if args.step in ("yield", "benchmark") and not 1 <= args.dies <= MOST_DIES:
            raise SettingError(f"--dies {args.dies} is outside 1 to {MOST_DIES} dies")
        if args.step == "yield":
            from gurds import study
            print(f"SNDR over {args.dies} seeded dies, {study.POINTS} samples, {study.YIELD_TONE} cycles, "
                  f"kT/C of Cs = {study.design_cs() * 1e12:.3f} pF at {study.SLOW_HOT_C:g} C")
            study.yield_study(dies=args.dies)
            return 0
        if args.step == "benchmark":
            from gurds import study
            study.print_benchmark(dies=args.dies)
            return 0
        steps = STEPS if args.step == "all" else (args.step,)

        # Render and check every view, and every file to be written, before anything is written or deleted
        data = sizing.load(args.sizing)
        views = prepare(data, args.build, args.benches)
        for path, option in outputs(views, steps, args.build):
            check_file(path, option)
        if "layouts" in steps:
            layout.magic_setup()

        write(views, steps, args.build, data)
    except (ToolError, SettingError, OutputError, modulator.ModulatorError, spectrum.SpectrumError, sizing.SizingError,
            netlist.NetlistError, spice.SpiceError, layout.LayoutError, OSError) as error:
        print(f"gurds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
