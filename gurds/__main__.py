"""GURDS command line"""

import argparse
import sys

from gurds import ROOT, layout, netlist, sizing, spice

DEFAULT_SIZING = ROOT / "designs/frontend/sizing.toml"
CELLS = ("ota",)


def build_netlists(data):
    for cell in CELLS:
        print(f"netlist {netlist.write_cell(cell, data, ROOT / 'build/netlist')}")


def build_benches(data):
    for path in spice.write_benches(data):
        print(f"bench {path}")


def build_layouts(data):
    for cell in CELLS:
        print(f"layout {layout.build(cell, data)}")


STEPS = {"netlists": build_netlists, "benches": build_benches, "layouts": build_layouts}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gurds")
    parser.add_argument("step", choices=[*STEPS, "all"])
    parser.add_argument("--sizing", default=DEFAULT_SIZING)
    args = parser.parse_args(argv)

    try:
        data = sizing.load(args.sizing)
        steps = list(STEPS) if args.step == "all" else [args.step]
        for step in steps:
            STEPS[step](data)
    except (sizing.SizingError, netlist.NetlistError, spice.SpiceError, layout.LayoutError) as error:
        print(f"gurds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
