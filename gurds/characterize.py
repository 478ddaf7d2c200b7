"""OTA characterisation over corners"""

import argparse
import json
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gurds import ROOT, sizing, spice
from gurds.netlist import environment

LIMITS = ROOT / "signoff/frontend.limits.toml"
WIRING_FF = 20.0
SWING_V = 0.5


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
    body = body.replace("{vdd}", str(corner["vdd"]))
    process = corner["process"]
    cap = corner.get("cap", "typ")
    header = (f"* {template} at {corner['name']}\n" + spice.kit_header(process, cap)
              + f".include {Path(netlist).resolve()}\n.temp {corner['temp']}\n")
    return header + body


def phase_margin(log, beta):
    """Phase margin of beta times the open-loop response printed by the ac control block."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].isdigit():
            try:
                rows.append(tuple(float(w) for w in words[1:]))
            except ValueError:
                continue
    if not rows:
        raise CharacterizeError("no AC rows in the log")
    for (f1, g1, p1), (f2, g2, p2) in zip(rows, rows[1:]):
        l1, l2 = g1 + 20 * math.log10(beta), g2 + 20 * math.log10(beta)
        if l1 >= 0 > l2:
            x = l1 / (l1 - l2)
            crossing = f1 * (f2 / f1) ** x
            phase = p1 + x * (p2 - p1)
            return crossing, 180.0 + phase
    raise CharacterizeError(f"the loop gain at beta {beta} never crosses 0 dB")


AC_CONTROL = """
.control
op
let supply_current_ua = -1e6*i(vdd)
print supply_current_ua
let cin_ff = 1e15*abs(@n.xdut.xm1a.nsg13_lv_nmos[cgg])
print cin_ff
ac dec 40 10 10g
let adiff = v(outp) - v(outn)
let gdb = db(adiff)
let ph = 180/pi*cph(adiff)
meas ac dc_gain_db find gdb at=10
print gdb ph
.endc
.end
"""


def run_corner(corner, netlist, data, folder):
    load = spice.integrator_load(data)
    base = folder / corner["name"]
    result = {"corner": corner["name"]}

    # Input capacitance sets both feedback factors
    text = deck("ota_fixture.sp.j2", corner, netlist, ota_load=load,
                summing_ff=load["cs_ff"], output_ff=0).replace(".end\n", "") + AC_CONTROL
    log = spice.run(text, base / "phase2")
    figures = spice.parse_figures(log)
    cin = figures["cin_ff"] + WIRING_FF
    beta2 = load["ci_ff"] / (load["ci_ff"] + load["cs_ff"] + cin)
    beta1 = load["ci_ff"] / (load["ci_ff"] + cin)
    result.update(supply_current_ua=figures["supply_current_ua"], dc_gain_db=figures["dc_gain_db"],
                  cin_ff=cin, beta_phase2=beta2, beta_phase1=beta1)
    crossing, margin = phase_margin(log, beta2)
    result.update(crossing_phase2_mhz=crossing / 1e6, pm_phase2_deg=margin)
    crossing, margin = phase_margin(log, 1.0)
    result.update(unity_gain_mhz=crossing / 1e6)

    text = deck("ota_fixture.sp.j2", corner, netlist, ota_load=load,
                summing_ff=cin, output_ff=load["cs_ff"] + WIRING_FF).replace(".end\n", "") + AC_CONTROL
    log = spice.run(text, base / "phase1")
    crossing, margin = phase_margin(log, beta1)
    result.update(crossing_phase1_mhz=crossing / 1e6, pm_phase1_deg=margin)

    # Gain at both ends of the output swing
    for sign, name in ((1, "swing_high"), (-1, "swing_low")):
        text = deck("ota_fixture.sp.j2", corner, netlist, ota_load=load, summing_ff=load["cs_ff"],
                    output_ff=0, vod_target=sign * SWING_V).replace(".end\n", "") + AC_CONTROL
        result[f"gain_{name}_db"] = spice.parse_figures(spice.run(text, base / name))["dc_gain_db"]

    text = deck("ota_step.sp.j2", corner, netlist, ota_load=load, wiring_ff=WIRING_FF, step_v=0.5)
    figures = spice.parse_figures(spice.run(text, base / "step"))
    result.update(settling_error_pct=figures["error_pct"], slew_v_per_us=figures["slew_v_per_us"])
    return result


def characterize(netlist, data, folder):
    folder = Path(folder)
    if not Path(netlist).is_file():
        raise CharacterizeError(f"{netlist}: no such netlist")
    with ThreadPoolExecutor(3) as pool:
        jobs = [pool.submit(run_corner, c, netlist, data, folder) for c in corners()]
        results = [job.result() for job in jobs]
    return results


def table(results):
    keys = [k for k in results[0] if k != "corner"]
    lines = ["| figure | " + " | ".join(r["corner"] for r in results) + " |",
             "|---|" + "---|" * len(results)]
    for key in keys:
        lines.append(f"| {key} | " + " | ".join(f"{r[key]:.4g}" for r in results) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gurds.characterize")
    parser.add_argument("--netlist", default=ROOT / "build/netlist/ota.spice")
    parser.add_argument("--sizing", default=ROOT / "designs/frontend/sizing.toml")
    parser.add_argument("--out", default=ROOT / "build/characterize/ota")
    args = parser.parse_args(argv)
    try:
        results = characterize(args.netlist, sizing.load(args.sizing), args.out)
    except (CharacterizeError, spice.SpiceError, sizing.SizingError, KeyError) as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "ota.json").write_text(json.dumps(results, indent=1))
    print(f"netlist: {args.netlist}")
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
