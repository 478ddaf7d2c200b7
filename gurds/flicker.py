"""Flicker noise of the 1.2 V devices"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from gurds import ROOT, characterize, gmid, hand, netlist, noise, sizing, spice
from gurds.netlist import environment

DEVICES = gmid.DEVICES
RUNS = ROOT / "build/flicker"
AT_HZ = noise.FLICKER_HZ
START_HZ, STOP_HZ = 1.0, 10e6
POINTS_PER_DECADE = 5
VGS_STOP, VGS_STEP = 1.2, 0.001

# The fit must explain every point of the spectrum this closely
FIT_LIMIT = 0.02
# A record must span at least this ratio of frequencies
MINIMUM_SPAN = 10.0

# Devices of one half of the first stage whose noise is referred through gm1
FIRST_STAGE = ("m1a", "m4a", "m3a")

# Sizes (W um, L um, fingers) and current densities (uA/um) of the survey
SIZES = ((20.0, 0.5, 4), (5.0, 0.5, 1), (20.0, 2.0, 4), (8.0, 0.13, 4))
DENSITIES_UA_UM = (0.5, 2.0, 5.0, 10.0)
REFERENCE = (20.0, 0.5, 4, 100.0)
REFERENCE_VDS = 0.6


class FlickerError(RuntimeError):
    pass


@dataclass
class Coefficient:
    """Gate-referred flicker of one device at one bias, S_vg(f) = k / (W L f^exponent)."""
    device: str
    corner: str
    width_um: float
    length_um: float
    current_a: float
    gate_v: float
    gm: float
    k_v2um2: float
    exponent: float
    white_v2: float
    model_k_v2um2: float

    def density_v2(self, frequency_hz):
        return self.k_v2um2 / (self.width_um * self.length_um * frequency_hz ** self.exponent)


# Deck

def device_deck(device, corner, width_um, length_um, fingers, current_a, vds, vsb=0.0):
    """The .noise testbench of one device at a drain current, VDS and VSB."""
    if device not in DEVICES:
        raise FlickerError(f"no device {device!r}; the kit's 1.2 V devices are {', '.join(DEVICES)}")
    for name, value in (("W", width_um), ("L", length_um), ("ID", current_a), ("VDS", vds)):
        if not (gmid.number(value, name) > 0):
            raise FlickerError(f"{name} {value!r} is not positive")

    # Give a PMOS negative voltages, and the current of vd the sign of the drain's
    sign = gmid.sign_of(device)
    body = environment().get_template("flicker_device.sp.j2").render(
        device=device, width_um=f"{width_um:g}", length_um=f"{length_um:g}", fingers=int(fingers),
        current_ua=f"{1e6 * current_a:.4g}", source_current_a=f"{-sign * current_a:.6e}",
        drain_v=f"{sign * vds:.6f}", bulk_v=f"{-sign * vsb:.6f}", gate_stop_v=f"{sign * VGS_STOP:g}",
        gate_step_v=f"{sign * VGS_STEP:g}", points_per_decade=POINTS_PER_DECADE, start_hz=f"{START_HZ:g}",
        stop_hz=f"{STOP_HZ:g}")
    title, rest = body.split("\n", 1)
    header = spice.kit_header(corner["process"], corner.get("cap", "typ"), corner.get("res", "typ"))
    return f"{title}\n{header}.temp {corner['temp']}\n{rest}"


# Fit

def fit(frequency, density, source="the record"):
    """Flicker power at 1 Hz, its exponent and the white floor of a gate-referred density in V/sqrt(Hz).

    The power is fitted as a / f^exponent + white on its logarithm, so that every
    decade weighs the same."""
    frequency, power = np.asarray(frequency, float), np.asarray(density, float) ** 2
    if frequency[0] * MINIMUM_SPAN > frequency[-1]:
        raise FlickerError(f"{source}: the record spans less than a decade, too little to fit")
    log_f = np.log(frequency)

    def residual(x):
        return np.log(np.exp(x[0] - x[1] * log_f) + np.exp(x[2])) - np.log(power)

    # Start from the lowest point as flicker and the highest as white
    start = [math.log(power[0] * frequency[0]), 1.0, math.log(power[-1])]
    found = least_squares(residual, start, x_scale=[1.0, 0.1, 1.0])
    worst = float(np.max(np.abs(found.fun)))
    if not found.success or worst > FIT_LIMIT:
        raise FlickerError(f"{source}: a / f^af + white misses the spectrum by {100 * worst:.1f} %, "
                           f"more than {100 * FIT_LIMIT:g} %")
    a, exponent, white = math.exp(found.x[0]), float(found.x[1]), math.exp(found.x[2])
    return a, exponent, white


# Runs

def read_record(path):
    try:
        return noise.read_density(path)
    except noise.NoiseError as error:
        raise FlickerError(str(error)) from None


def measure(device, corner_name, width_um, length_um, fingers, current_a, vds, folder, vsb=0.0):
    """Run one device and return its coefficient."""
    corner = gmid.corner_of(corner_name)
    folder = Path(folder)
    try:
        log = spice.run(device_deck(device, corner, width_um, length_um, fingers, current_a, vds, vsb), folder)
    except spice.SpiceError:
        # Name the bias when the sweep never reaches the current, which ngspice reports as a failed meas
        log_path = folder / "run.log"
        if log_path.is_file() and "out of interval" in log_path.read_text():
            raise FlickerError(f"{log_path}: {device} {width_um:g}/{length_um:g} um does not reach "
                               f"{1e6 * current_a:.4g} uA below |VGS| = {VGS_STOP:g} V") from None
        raise
    figures = spice.parse_figures(log, folder / "run.log")
    current, gm, model = figures["point_id"], figures["point_gm"], figures["point_sfl"]
    if not math.isclose(current, current_a, rel_tol=0.01):
        raise FlickerError(f"{folder / 'run.log'}: the device carries {1e6 * current:.4g} uA, "
                           f"not the {1e6 * current_a:.4g} uA asked for")
    frequency, density = read_record(folder / "flicker.txt")
    a, exponent, white = fit(frequency, density, folder / "flicker.txt")
    area = width_um * length_um
    return Coefficient(device, corner_name, width_um, length_um, current, figures["gate_v"], gm, a * area,
                       exponent, white, model / gm ** 2 * area)


def coefficient(device, corner_name, folder, width_um=REFERENCE[0], length_um=REFERENCE[1], fingers=REFERENCE[2],
                current_a=1e-6 * REFERENCE[3], vds=REFERENCE_VDS, vsb=0.0):
    """K in V^2 um^2 and the exponent of S_vg(f) = K / (W L f^af) for one device type at a corner.

    K depends on the bias and the length, so give the device's own size, drain
    current and VDS where they are known; the default is 20 um by 0.5 um at 100 uA."""
    name = f"{device}_{corner_name}_{width_um:g}x{length_um:g}_{1e6 * current_a:.4g}ua"
    found = measure(device, corner_name, width_um, length_um, fingers, current_a, vds, Path(folder) / name, vsb)
    return found.k_v2um2, found.exponent


# Ota

def ota_density(gm, gate_power):
    """Differential input-referred power density of the folded cascode in V^2/Hz.

    Both halves add 2 [S1 + (gm4/gm1)^2 S4 + (gm3/gm1)^2 S3] from the gate
    densities S of m1, m4 and m3 of one half."""
    gm1 = gm["m1a"]
    return 2 * sum((gm[device] / gm1) ** 2 * gate_power[device] for device in FIRST_STAGE)


def ota_devices(op, sizes, corner_name, folder):
    """Coefficient of each first-stage device at its own size and operating point.

    An operating point without VSB (gurds.verify reads none) runs the device with its
    source on the bulk. That raises K of m1 by about 3 % and the ota's figure by 0.2 %."""
    found = {}
    for device in FIRST_STAGE:
        if device not in sizes:
            raise FlickerError(f"the ota netlist has no x{device}")
        size = sizes[device]
        current, vds = hand.value(op, f"{device}_ids"), hand.value(op, f"{device}_vds")
        found[device] = measure(size["device"], corner_name, size["w_um"] * size["m"], size["l_um"],
                                size["nf"] * size["m"], current, vds, Path(folder) / device,
                                op.get(f"{device}_vsb", 0.0))
    return found


def density_nv(op, data, corner, folder, at_hz=AT_HZ):
    """Hand figure of the ota's differential input-referred flicker density at at_hz in nV/sqrt(Hz).

    op is the operating point that gurds.verify reads (m1a_gm, m1a_ids, m1a_vds and so on),
    data the sizing, and each device of one half is run on its own in a folder under folder."""
    folder = Path(folder)
    cell = netlist.write_cell("ota", data, folder / "netlist")
    sizes = gmid.ota_sizes(cell.read_text())
    devices = ota_devices(op, sizes, corner["name"], folder)
    gm = {device: hand.value(op, f"{device}_gm") for device in FIRST_STAGE}
    power = {device: found.density_v2(at_hz) for device, found in devices.items()}
    return 1e9 * math.sqrt(ota_density(gm, power))


# Report

def table(rows):
    lines = ["| Device | Corner | W um | L um | ID uA | VGS V | gm/ID 1/V | K V^2 um^2 | af | K of sfl V^2 um^2 |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.device} | {row.corner} | {row.width_um:g} | {row.length_um:g} | {1e6 * row.current_a:.4g} "
                     f"| {abs(row.gate_v):.3f} | {row.gm / row.current_a:.3g} | {row.k_v2um2:.3e} "
                     f"| {row.exponent:.3f} | {row.model_k_v2um2:.3e} |")
    return "\n".join(lines)


def survey(folder, corners=gmid.CORNERS):
    """The reference device of each type at every corner, then sizes and currents at typical."""
    folder = Path(folder)
    rows = []
    for device in DEVICES:
        for corner in corners:
            width, length, fingers, current = REFERENCE
            run = folder / f"{device}_{corner}_reference"
            rows.append(measure(device, corner, width, length, fingers, 1e-6 * current, REFERENCE_VDS, run))
            print(f"flicker: {device} at {corner}: K {rows[-1].k_v2um2:.3e} V^2 um^2, af {rows[-1].exponent:.3f}")
        for width, length, fingers in SIZES:
            for density in DENSITIES_UA_UM:
                current = density * width
                run = folder / f"{device}_typical_{width:g}x{length:g}_{current:g}ua"
                rows.append(measure(device, "typical", width, length, fingers, 1e-6 * current, REFERENCE_VDS, run))
                print(f"flicker: {device} {width:g}/{length:g} at {current:g} uA: K {rows[-1].k_v2um2:.3e} V^2 um^2")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gurds.flicker", description="Flicker coefficients and the ota's hand figure")
    parser.add_argument("--out", type=Path, default=RUNS)
    parser.add_argument("--sizing", type=Path, default=ROOT / "designs/frontend/sizing.toml")
    args = parser.parse_args(argv)

    try:
        rows = survey(args.out / "survey")
        print(table(rows))

        # Hand figure at each corner from the operating point of the phase-2 fixture
        data = sizing.load(args.sizing)
        cell = netlist.write_cell("ota", data, args.out / "netlist")
        for corner in characterize.corners():
            op = gmid.ota_operating_point(corner, cell, data, args.out / corner["name"] / "op")
            print(f"flicker: ota at {corner['name']}: "
                  f"{density_nv(op, data, corner, args.out / corner['name']):.4g} nV/sqrt(Hz) at {AT_HZ:g} Hz")
    except (FlickerError, spice.SpiceError, gmid.GmidError, hand.HandError, sizing.SizingError,
            netlist.NetlistError, characterize.CharacterizeError, OSError) as error:
        print(f"flicker: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
