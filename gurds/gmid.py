"""gm/ID tables of the 1.2 V devices"""

import argparse
import csv
import functools
import math
import os
import re
import sys
import time
import tokenize
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from gurds import ROOT, characterize, netlist, sizing, spice
from gurds.netlist import environment
from gurds.outputs import OutputError, check_file, check_folder

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("typical", "slow_hot", "fast_cold")
TABLES = ROOT / "build/gmid"
SIZING = ROOT / "designs/frontend/sizing.toml"

# One finger of 2 um, as the tail, load and bias rows draw them. Lengths step
# by at most 1.25 and VDS by 0.1 V, because the coarser grid of 12 lengths and
# 0.22 V read ID/W 3.6 % and fT 5.7 % off a simulation between its points.
WIDTH_UM = 2.0
LENGTHS_UM = (0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.85, 1.0, 1.2, 1.5, 1.8, 2.2, 2.7,
              3.3, 4.0)
VGS_STOP, VGS_STEP = 1.2, 0.01
VDS_V = tuple(round(0.1 * step, 2) for step in range(1, 13))
VSB_V = (0.0, 0.2, 0.4)
FLICKER_HZ = 1e5
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# Operating-point parameters of the kit's PSP devices that the tables read
PARAMETERS = ("ids", "gm", "gmb", "gds", "vth", "vdss", "cgg", "cgs", "cgd", "cdd", "csb",
              "cgsol", "cgdol", "cjd", "cjs", "sid", "sfl")

# Quantities of a table, per um of width where they scale with it
QUANTITIES = ("id_w", "gm_id", "gm_gds", "gmb_gm", "ft", "cgg_w", "cgs_w", "cgd_w", "cdd_w", "csb_w",
              "vth", "vdsat", "gamma", "flicker_w")
AXES = ("length", "vds", "vsb", "vgs")

# Limits of the three checks, as fractions
SIMULATION_LIMITS = {"gm_id": 0.03, "id_w": 0.03, "ft": 0.05, "cgg_w": 0.05}
PLATEAU_LIMIT = 0.03
TEMPERATURE_LIMIT = 0.05
OTA_LIMIT = 0.10

# Points between the grid's lengths and VDS values: gm/ID (1/V), L (um), VDS (V)
CHECK_POINTS = ((12.5, 0.55, 0.65), (18.3, 1.35, 0.45), (22.0, 3.0, 0.15))
# Weak inversion is taken as where gm/ID stays within this fraction of its peak
WEAK_FRACTION = 0.9
POINT_HZ = 1e6


class GmidError(ValueError):
    pass


def corner_of(name):
    for corner in characterize.corners():
        if corner["name"] == name:
            return corner
    raise GmidError(f"no corner {name!r} in the specification; the tables have {', '.join(CORNERS)}")


def sign_of(device):
    return -1 if device.endswith("pmos") else 1


# Sweep

def sweep_deck(device, corner, width_um=WIDTH_UM):
    """The sweep testbench of one device type at one corner."""
    steps = np.diff(VDS_V)
    if not np.allclose(steps, steps[0]):
        raise GmidError(f"the VDS points {VDS_V} are not evenly spaced, so one DC sweep cannot take them")
    body = environment().get_template("gmid_sweep.sp.j2").render(
        device=device, width_um=width_um, lengths=LENGTHS_UM, parameters=PARAMETERS, vds=VDS_V,
        vds_step=round(float(steps[0]), 6), vsbs=VSB_V, vgs_stop=VGS_STOP, vgs_step=VGS_STEP)
    title, rest = body.split("\n", 1)
    header = spice.kit_header(corner["process"], corner.get("cap", "typ"), corner.get("res", "typ"))
    return f"{title}\n{header}.temp {corner['temp']}\n{rest}"


def read_sweep(path, count):
    """The columns of one wrdata file, which must hold count vectors and no gap."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"{path}: the sweep wrote no table")
    lines = path.read_text().splitlines()
    if not lines:
        raise GmidError(f"{path}: empty")
    names = lines[0].split()
    if len(names) != count + 1:
        raise GmidError(f"{path}: {len(names)} columns, not the scale and {count} vectors")
    rows, bad = spice.number_rows(lines[1:], len(names))
    if bad:
        raise GmidError(f"{path}:{bad[0]}: not {len(names)} finite numbers")
    expected = len(VDS_V) * (round(VGS_STOP / VGS_STEP) + 1)
    if len(rows) != expected:
        raise GmidError(f"{path}: {len(rows)} points, not the {expected} of the sweep; it ended early")
    return names[1:], np.array(rows)[:, 1:]


def derive(raw, temperature_c, width_um=WIDTH_UM):
    """Table quantities from the raw parameters, arrays over the sweep axes."""
    ids, gm = np.abs(raw["ids"]), np.abs(raw["gm"])
    cgg = np.abs(raw["cgg"]) + np.abs(raw["cgsol"]) + np.abs(raw["cgdol"])
    with np.errstate(divide="ignore", invalid="ignore"):
        return {
            "id_w": ids / width_um,
            "gm_id": gm / ids,
            "gm_gds": gm / np.abs(raw["gds"]),
            "gmb_gm": np.abs(raw["gmb"]) / gm,
            "ft": gm / (2 * math.pi * cgg),
            "cgg_w": cgg / width_um,
            "cgs_w": (np.abs(raw["cgs"]) + np.abs(raw["cgsol"])) / width_um,
            "cgd_w": (np.abs(raw["cgd"]) + np.abs(raw["cgdol"])) / width_um,
            "cdd_w": (np.abs(raw["cdd"]) + np.abs(raw["cgdol"]) + np.abs(raw["cjd"])) / width_um,
            "csb_w": (np.abs(raw["csb"]) + np.abs(raw["cjs"])) / width_um,
            "vth": np.abs(raw["vth"]),
            "vdsat": np.abs(raw["vdss"]),
            "gamma": np.abs(raw["sid"]) / (4 * BOLTZMANN * (temperature_c + KELVIN) * gm),
            "flicker_w": np.abs(raw["sfl"]) / FLICKER_HZ / width_um,
        }


def sweep(device, corner_name, folder=TABLES, width_um=WIDTH_UM):
    """Run the sweep of one device at one corner and write its table; returns the table's path."""
    corner = corner_of(corner_name)
    run = Path(folder) / "runs" / f"{device}_{corner_name}"
    spice.run(sweep_deck(device, corner, width_um), run)
    points = round(VGS_STOP / VGS_STEP) + 1
    shape = (len(LENGTHS_UM), len(VDS_V), len(VSB_V), points)
    raw = {name: np.empty(shape) for name in PARAMETERS}
    for index in range(len(VSB_V)):
        names, data = read_sweep(run / f"sweep_{index}.txt", 2 + len(LENGTHS_UM) * len(PARAMETERS))
        columns = dict(zip(names, data.T))

        # Check every VDS row against the points asked for
        vgs = columns["vgs_point"].reshape(len(VDS_V), -1)
        vds = columns["vds_point"].reshape(len(VDS_V), -1)
        if not (np.allclose(vgs, np.linspace(0, VGS_STOP, points), atol=1e-6)
                and np.allclose(vds, np.array(VDS_V)[:, None], atol=1e-6)):
            raise GmidError(f"{run}: the sweep's VGS or VDS points are not those asked for")
        for number in range(len(LENGTHS_UM)):
            for name in PARAMETERS:
                raw[name][number, :, index, :] = columns[f"p{number}_{name}"].reshape(len(VDS_V), -1)
    table = derive(raw, corner["temp"], width_um)
    path = Path(folder) / f"{device}_{corner_name}.npz"
    np.savez_compressed(path, length=np.array(LENGTHS_UM), vds=np.array(VDS_V), vsb=np.array(VSB_V),
                        vgs=np.linspace(0, VGS_STOP, points), width=width_um, temperature=corner["temp"], **table)
    return path


def sweep_all(folder=TABLES, jobs=2, devices=DEVICES, corners=CORNERS, width_um=WIDTH_UM):
    """Every table, one run folder a worker."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    work = [(device, corner) for device in devices for corner in corners]
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(lambda pair: sweep(*pair, folder, width_um), work))


# Lookup

def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GmidError(f"{name} {value!r} is not a number")
    return float(value)


def strong_side(ratio):
    """Index of the gm/ID peak, found from the top of the sweep down.

    Near VGS = 0 the leakage at high VDS makes gm/ID rise again, above the
    true peak, so the peak is the first maximum met coming down."""
    peak = len(ratio) - 1
    while peak > 0 and ratio[peak - 1] > ratio[peak]:
        peak -= 1
    return peak


class Table:
    """One device at one corner: the quantities over length, VDS, VSB and VGS."""

    def __init__(self, arrays, source):
        self.source = source
        missing = [key for key in (*AXES, "width", "temperature", *QUANTITIES) if key not in arrays]
        if missing:
            raise GmidError(f"{source}: the table has no {', '.join(missing)}")
        self.axes = {}
        for key in AXES:
            axis = np.asarray(arrays[key], dtype=float)
            if axis.ndim != 1 or len(axis) < 2 or not np.all(np.isfinite(axis)) or not np.all(np.diff(axis) > 0):
                raise GmidError(f"{source}: the {key} points are not at least two rising numbers")
            self.axes[key] = axis
        if self.axes["length"][0] <= 0:
            raise GmidError(f"{source}: a length is not positive")
        try:
            self.width, self.temperature = float(arrays["width"]), float(arrays["temperature"])
        except (TypeError, ValueError):
            raise GmidError(f"{source}: the width or the temperature is not one number") from None
        if not (math.isfinite(self.width) and self.width > 0 and math.isfinite(self.temperature)
                and self.temperature > -KELVIN):
            raise GmidError(f"{source}: width {self.width:g} um or temperature {self.temperature:g} C is not physical")
        shape = tuple(len(self.axes[key]) for key in AXES)
        self.arrays = {}
        for key in QUANTITIES:
            values = np.asarray(arrays[key], dtype=float)
            if values.shape != shape:
                raise GmidError(f"{source}: {key} has the shape {values.shape}, not {shape}")
            # Every quantity is interpolated as its logarithm, because ID/W, fT and
            # the capacitances go as powers of L, so each must be a positive number
            if not np.all(np.isfinite(values) & (values > 0)):
                raise GmidError(f"{source}: {key} holds a value that is not a positive finite number")
            self.arrays[key] = values
        self.interpolators = {}

    def within(self, name, value, unit):
        """The value, held to its axis, which it may miss by rounding only."""
        axis = self.axes[name]
        shown = {"vds": "VDS", "vsb": "VSB"}.get(name, name)
        value = number(value, shown)
        slack = 1e-9 * (axis[-1] - axis[0])
        if not axis[0] - slack <= value <= axis[-1] + slack:
            raise GmidError(f"{self.source}: {shown} {value:g} {unit} is outside the table's "
                            f"{axis[0]:g} to {axis[-1]:g} {unit}")
        return min(max(value, axis[0]), axis[-1])

    def curve(self, quantity, length, vds, vsb):
        """The quantity against VGS at one length, VDS and VSB, interpolated inside the grid."""
        if quantity not in QUANTITIES:
            raise GmidError(f"no quantity {quantity!r}; the tables hold {', '.join(QUANTITIES)}")
        point = [math.log(self.within("length", length, "um")), self.within("vds", vds, "V"),
                 self.within("vsb", vsb, "V")]
        if quantity not in self.interpolators:
            grid = (np.log(self.axes["length"]), self.axes["vds"], self.axes["vsb"])
            self.interpolators[quantity] = RegularGridInterpolator(grid, np.log(self.arrays[quantity]))
        return self.axes["vgs"], np.exp(self.interpolators[quantity]([point])[0])

    def gm_id_range(self, length, vds, vsb):
        """Lowest and highest gm/ID of the strong-inversion side at one point."""
        _, ratio = self.curve("gm_id", length, vds, vsb)
        peak = strong_side(ratio)
        if peak == len(ratio) - 1:
            raise GmidError(f"{self.source}: gm/ID does not fall towards the top of the sweep at L = {length:g} um")
        return ratio[-1], ratio[peak]

    def lookup(self, quantity, gm_id, length, vds, vsb=0.0):
        """The quantity and the VGS at a gm/ID on the strong-inversion side."""
        gm_id = number(gm_id, "gm/ID")
        vgs, ratio = self.curve("gm_id", length, vds, vsb)
        _, values = self.curve(quantity, length, vds, vsb)
        low, high = self.gm_id_range(length, vds, vsb)
        if not low <= gm_id <= high:
            raise GmidError(f"{self.source}: gm/ID {gm_id:g} /V is outside {low:.4g} to {high:.4g} /V, which the "
                            f"strong-inversion side reaches at L = {length:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        peak = strong_side(ratio)
        side_vgs, side_ratio = vgs[peak:], ratio[peak:]
        gate = float(np.interp(gm_id, side_ratio[::-1], side_vgs[::-1]))
        return float(np.exp(np.interp(gate, side_vgs, np.log(values[peak:])))), gate


# A damaged member of an archive raises any of these from zipfile, zlib or the
# header parser of numpy, and a header may ask for more memory than there is
DAMAGED_ARCHIVE = (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error, tokenize.TokenError,
                   NotImplementedError, RuntimeError, TypeError, ArithmeticError, MemoryError)


@functools.lru_cache(maxsize=32)
def cached_table(path, stamp):
    try:
        data = np.load(path)
        if not isinstance(data, np.lib.npyio.NpzFile):
            raise ValueError("one array, not an .npz archive")
        with data:
            arrays = {key: np.array(data[key]) for key in data.files}
    except DAMAGED_ARCHIVE as error:
        reason = " ".join(str(error).split()) or type(error).__name__
        raise GmidError(f"{path}: not a table ({reason})") from None
    return Table(arrays, path)


def read_table(path):
    """The table of one .npz file, read again only when the file changes."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"{path}: no such table; run make gmid")
    status = path.stat()
    return cached_table(path.resolve(), (status.st_mtime_ns, status.st_size))


def table_of(device, corner, folder=TABLES):
    if device not in DEVICES:
        raise GmidError(f"no device {device!r}; the tables hold {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise GmidError(f"corner {corner!r} was not swept; the tables hold {', '.join(CORNERS)}")
    return read_table(Path(folder) / f"{device}_{corner}.npz")


def lookup(device, corner, quantity, gm_id, length, vds, vsb=0.0, folder=TABLES):
    """The quantity at a gm/ID, length (um), VDS and VSB (V), and the VGS there.

    gm/ID rises to a peak in weak inversion and falls above it, so the
    lookup takes the strong-inversion side, where VGS is single-valued.
    Nothing is extrapolated."""
    number(gm_id, "gm/ID")
    return table_of(device, corner, folder).lookup(quantity, gm_id, length, vds, vsb)


# Excerpt of the tables for the tests

EXCERPT = {"device": "sg13_lv_nmos", "corners": ("typical", "slow_hot"), "length": (1.0, 4.0),
           "vds": (0.1, 0.5), "vsb": (0.0, 0.2), "vgs_step": 0.04}
EXCERPT_COMMAND = ".venv/bin/python -m gurds.gmid --excerpt tests/cases (make gmid-excerpt)"


def excerpt_path(folder, corner, excerpt=EXCERPT):
    return Path(folder) / f"gmid_{excerpt['device']}_{corner}.csv"


def write_excerpt(folder, tables=TABLES, excerpt=EXCERPT):
    """Write a few grid points of the tables as CSV files that the tests read without ngspice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in excerpt["corners"]:
        table = table_of(excerpt["device"], corner, tables)
        picks = {}
        for key in ("length", "vds", "vsb"):
            axis = list(np.round(table.axes[key], 6))
            if any(value not in axis for value in excerpt[key]):
                raise GmidError(f"the excerpt's {key} points {excerpt[key]} are not all on the table's grid")
            picks[key] = [axis.index(value) for value in excerpt[key]]
        every = round(excerpt["vgs_step"] / (table.axes["vgs"][1] - table.axes["vgs"][0]))
        picks["vgs"] = list(range(0, len(table.axes["vgs"]), every))

        path = excerpt_path(folder, corner, excerpt)
        with path.open("w", newline="") as stream:
            stream.write(f"# Written by {EXCERPT_COMMAND} from the sweep of templates/gmid_sweep.sp.j2\n")
            writer = csv.writer(stream, lineterminator="\n")
            writer.writerow(("device", "corner", "temperature", "width", *AXES, *QUANTITIES))
            for a in picks["length"]:
                for b in picks["vds"]:
                    for c in picks["vsb"]:
                        for d in picks["vgs"]:
                            axes = [table.axes[key][index] for key, index in zip(AXES, (a, b, c, d))]
                            values = [table.arrays[key][a, b, c, d] for key in QUANTITIES]
                            writer.writerow((excerpt["device"], corner, f"{table.temperature:g}",
                                             f"{table.width:g}", *(f"{value:.6g}" for value in axes),
                                             *(f"{value:.5g}" for value in values)))
        written.append(path)
    return written


def read_excerpt(path):
    """Device, corner and table of one excerpt file."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"{path}: no such excerpt")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise GmidError(f"{path}: no rows")
    try:
        named = {(row["device"], row["corner"], float(row["temperature"]), float(row["width"])) for row in rows}
        values = {key: np.array([float(row[key]) for row in rows]) for key in (*AXES, *QUANTITIES)}
    except (KeyError, TypeError, ValueError) as error:
        raise GmidError(f"{path}: a column is missing or holds a word that is not a number ({error})") from None
    if len(named) != 1:
        raise GmidError(f"{path}: more than one device, corner, temperature or width")
    device, corner, temperature, width = named.pop()
    axes = {key: np.unique(values[key]) for key in AXES}
    shape = tuple(len(axes[key]) for key in AXES)
    if len(rows) != math.prod(shape):
        raise GmidError(f"{path}: {len(rows)} rows do not fill a grid of {' by '.join(map(str, shape))}")
    order = np.lexsort(tuple(values[key] for key in reversed(AXES)))
    arrays = {key: values[key][order].reshape(shape) for key in QUANTITIES}
    for key in AXES:
        spread = np.moveaxis(values[key][order].reshape(shape), AXES.index(key), -1)
        if not np.allclose(spread, axes[key]):
            raise GmidError(f"{path}: the {key} points do not form a grid")
    table = Table({**axes, **arrays, "width": width, "temperature": temperature}, path)
    return device, corner, table


def tables_from_excerpt(paths, folder):
    """Write each excerpt as the .npz table of its device and corner, for lookup to read."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for path in paths:
        device, corner, table = read_excerpt(path)
        written.append(folder / f"{device}_{corner}.npz")
        np.savez_compressed(written[-1], **table.axes, width=table.width, temperature=table.temperature,
                            **table.arrays)
    return written


# Check against a hand calculation

def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + KELVIN) / CHARGE


def weak_inversion(table, length=None, vds=None, vsb=None):
    """The weak-inversion plateau of gm/ID and the slope factor n read from the
    subthreshold slope of the same curve, by default at the longest length and
    the lowest VDS and VSB of the table, where leakage moves gm/ID least."""
    length = table.axes["length"][-1] if length is None else length
    vds = table.axes["vds"][0] if vds is None else vds
    vsb = table.axes["vsb"][0] if vsb is None else vsb
    vgs, ratio = table.curve("gm_id", length, vds, vsb)
    _, current = table.curve("id_w", length, vds, vsb)
    peak = strong_side(ratio)
    plateau = float(ratio[peak])

    # Take the span around the peak above the leakage floor and below moderate inversion
    low = peak
    while low > 0 and ratio[low - 1] >= WEAK_FRACTION * plateau:
        low -= 1
    high = peak
    while high < len(ratio) - 1 and ratio[high + 1] >= WEAK_FRACTION * plateau:
        high += 1
    decades = np.log10(current[low:high + 1])
    if len(decades) < 2 or not np.all(np.diff(decades) > 0):
        raise GmidError(f"{table.source}: ID does not rise through weak inversion at L = {length:g} um")
    if decades[-1] - decades[0] < 1:
        raise GmidError(f"{table.source}: weak inversion spans {decades[-1] - decades[0]:.2f} decades of ID, "
                        f"less than one, at L = {length:g} um")

    # Subthreshold slope: the least VGS span over which ID rises one decade
    starts = decades[decades <= decades[-1] - 1]
    ends = np.interp(starts + 1, decades, vgs[low:high + 1])
    slope = float(np.min(ends - vgs[low:low + len(starts)]))

    thermal = thermal_voltage(table.temperature)
    factor = slope / (math.log(10) * thermal)
    return {"temperature": table.temperature, "length": float(length), "vds": float(vds), "vsb": float(vsb),
            "plateau": plateau, "slope_mv": 1e3 * slope, "n": factor, "hand": 1 / (factor * thermal),
            "error": plateau * factor * thermal - 1}


def temperature_scaling(reference, other):
    """The plateau of another corner against 1/(n kT/q) with the reference's n."""
    base, moved = weak_inversion(reference), weak_inversion(other)
    predicted = 1 / (base["n"] * thermal_voltage(other.temperature))
    return {"ratio": moved["plateau"] / base["plateau"],
            "temperature_ratio": (reference.temperature + KELVIN) / (other.temperature + KELVIN),
            "plateau": moved["plateau"], "predicted": predicted, "error": moved["plateau"] / predicted - 1}


def worst(rows, key):
    """The row whose key is furthest from zero."""
    rows = [row for row in rows if row.get(key) is not None]
    if not rows:
        raise GmidError(f"no row has a figure {key}")
    return max(rows, key=lambda row: abs(row[key]))


# Check against a second simulation

POINT_DECK = """* gmid point: one {device} finger of {width:g} um, L = {length:g} um, at one bias
{header}.temp {temperature}
vg g 0 dc {vg:.6f} ac 1
vd d 0 {vd:.6f}
vb b 0 {vb:.6f}
xm d g 0 b {device} w={width:g}u l={length:g}u ng=1

.control
op
let point_id = abs(i(vd))
print point_id
ac lin 1 {frequency:g} {frequency:g}
let point_gm = abs(real(i(vd)))
let point_cgg = abs(imag(i(vg)))/(2*pi*{frequency:g})
print point_gm point_cgg
.endc
.end
"""


def point_deck(device, corner, length, vgs, vds, vsb=0.0, width_um=WIDTH_UM):
    """One finger biased at one point, with gm and Cgg read from the AC currents of its drain and gate."""
    sign = sign_of(device)
    header = spice.kit_header(corner["process"], corner.get("cap", "typ"), corner.get("res", "typ"))
    return POINT_DECK.format(device=device, width=width_um, length=length, header=header,
                             temperature=corner["temp"], vg=sign * vgs, vd=sign * vds, vb=-sign * vsb,
                             frequency=POINT_HZ)


def simulate_point(device, corner_name, length, vgs, vds, vsb, folder, width_um=WIDTH_UM):
    """gm/ID, ID/W, fT and Cgg/W of one finger in its own ngspice run."""
    deck = point_deck(device, corner_of(corner_name), length, vgs, vds, vsb, width_um)
    figures = spice.parse_figures(spice.run(deck, folder), Path(folder) / "run.log")
    current, gm, cgg = figures["point_id"], figures["point_gm"], figures["point_cgg"]
    return {"gm_id": gm / current, "id_w": current / width_um, "ft": gm / (2 * math.pi * cgg),
            "cgg_w": cgg / width_um}


def against_simulation(corner_name, folder, tables=TABLES, points=CHECK_POINTS, devices=DEVICES, jobs=1):
    """Lookups at points between the grid's values, each held against its own simulation."""
    work = [(device, point) for device in devices for point in points]

    def one(item):
        device, (gm_id, length, vds) = item
        table = table_of(device, corner_name, tables)
        predicted = {"gm_id": gm_id}
        for quantity in ("id_w", "ft", "cgg_w"):
            predicted[quantity], vgs = table.lookup(quantity, gm_id, length, vds)
        run = Path(folder) / f"{device}_{corner_name}_{gm_id:g}_{length:g}_{vds:g}"
        simulated = simulate_point(device, corner_name, length, vgs, vds, 0.0, run)
        row = {"device": device, "corner": corner_name, "gm_id": gm_id, "length": length, "vds": vds, "vgs": vgs}
        for quantity, value in predicted.items():
            row[f"{quantity}_error"] = simulated[quantity] / value - 1
        return row

    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, work))


# Check against the ota

PROBED = ("ids", "gm", "gds", "vgs", "vds", "vsb", "cgg", "cgsol", "cgdol")
INSTANCE = re.compile(r"^x(\S+)\s.*\s(sg13_lv_[np]mos)\s+w=(\S+)u\s+l=(\S+)u\s+ng=(\d+)\s+m=(\d+)\s*$")


def ota_sizes(text):
    """Device type, total width, length, fingers and copies of every transistor of a cell netlist."""
    sizes = {}
    for line in text.splitlines():
        found = INSTANCE.match(line.strip())
        if found:
            name, device, width, length, fingers, copies = found.groups()
            sizes[name] = {"device": device, "w_um": float(width), "l_um": float(length),
                           "nf": int(fingers), "m": int(copies)}
    return sizes


def ota_operating_point(corner, cell, data, folder):
    """Operating point of every device of characterize.DEVICES, with VGS and VSB, in the
    phase-2 fixture of characterize.run_corner."""
    probes = "\n".join(f"let op_{device}_{name} = abs(@n.xdut.x{device}.nsg13_lv_{kind}mos[{name}])\n"
                       f"print op_{device}_{name}"
                       for device, kind in characterize.DEVICES.items() for name in PROBED)
    control = f"\n.control\nop\n{probes}\n.endc\n.end\n"
    load = spice.integrator_load(data)
    deck = characterize.fixture(corner, cell, load, control, summing_ff=load["cs_ff"],
                                output_ff=spice.cmfb_load(data)["sense_ff"] + spice.WIRING_FF)
    figures = spice.parse_figures(spice.run(deck, folder), Path(folder) / "run.log")
    return {f"{device}_{name}": figures[f"op_{device}_{name}"] for device in characterize.DEVICES for name in PROBED}


def against_ota(corner_name, folder, tables=TABLES, sizing_path=SIZING):
    """gm, gds and Cgg of every ota device predicted by the table at its own gm/ID,
    length, VDS and VSB, against the operating point of the schematic."""
    data = sizing.load(sizing_path)
    cell = netlist.write_cell("ota", data, Path(folder) / "netlist")
    sizes = ota_sizes(cell.read_text())
    point = ota_operating_point(corner_of(corner_name), cell, data, Path(folder) / corner_name)
    rows = []
    for device in characterize.DEVICES:
        if device not in sizes:
            raise GmidError(f"{cell}: no instance x{device}")
        size = sizes[device]
        op = {name: point[f"{device}_{name}"] for name in PROBED}
        row = {"corner": corner_name, "device": device, "type": size["device"], "length": size["l_um"],
               "fingers": size["nf"] * size["m"], "finger_um": size["w_um"] / size["nf"],
               "gm_id": op["gm"] / op["ids"], "vds": op["vds"],
               "vsb": op["vsb"], "vgs": op["vgs"]}
        try:
            table = table_of(size["device"], corner_name, tables)
            width = size["w_um"] * size["m"]
            density, vgs = table.lookup("id_w", row["gm_id"], size["l_um"], op["vds"], op["vsb"])
            gain, _ = table.lookup("gm_gds", row["gm_id"], size["l_um"], op["vds"], op["vsb"])
            capacitance, _ = table.lookup("cgg_w", row["gm_id"], size["l_um"], op["vds"], op["vsb"])
        except GmidError as error:
            row.update(refused=str(error), gm_error=None, gds_error=None, cgg_error=None)
            rows.append(row)
            continue
        gm = row["gm_id"] * density * width
        row.update(refused=None, vgs_table=vgs, gm_error=gm / op["gm"] - 1, gds_error=gm / gain / op["gds"] - 1,
                   cgg_error=capacitance * width / (op["cgg"] + op["cgsol"] + op["cgdol"]) - 1)
        row["worst_error"] = max(abs(row[key]) for key in ("gm_error", "gds_error", "cgg_error"))
        rows.append(row)
    return rows


# Narrow-width effect

def width_study(folder, widths=(0.55, 2.0, 5.0), lengths=(0.13, 0.5, 2.2), gm_ids=(8.0, 15.0, 22.0),
                corner="typical", vds=0.6, jobs=2):
    """ID/W and VGS at a gm/ID, and gm/ID at the reference width's VGS, for one-finger
    tables of other widths, against the table of WIDTH_UM."""
    folders = {width: Path(folder) / f"width_{width:g}" for width in widths}
    work = [(device, width) for device in DEVICES for width in widths]
    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(lambda pair: sweep(pair[0], corner, folders[pair[1]], pair[1]), work))
    rows = []
    for device in DEVICES:
        reference = read_table(folders[WIDTH_UM] / f"{device}_{corner}.npz")
        for width in widths:
            if width == WIDTH_UM:
                continue
            other = read_table(folders[width] / f"{device}_{corner}.npz")
            for length in lengths:
                for gm_id in gm_ids:
                    density, vgs = reference.lookup("id_w", gm_id, length, vds)
                    moved, moved_vgs = other.lookup("id_w", gm_id, length, vds)
                    vgs_axis, ratio = other.curve("gm_id", length, vds, 0.0)
                    rows.append({"device": device, "width": width, "length": length, "gm_id": gm_id,
                                 "id_w_error": moved / density - 1, "vgs_shift_mv": 1e3 * (moved_vgs - vgs),
                                 "gm_id_error": float(np.interp(vgs, vgs_axis, ratio)) / gm_id - 1})
    return rows


# Figures

FIGURE_LENGTHS = (0.13, 0.2, 0.5, 1.0, 2.2, 4.0)
FIGURE_VDS = 0.6
FIGURES_COMMAND = "python -m gurds.gmid --figures docs/gmid (make gmid-plots)"
PLOTS = (("gm_id_vgs.png", "gm_id", "VGS (V)", "gm/ID (1/V)", False),
         ("gm_gds.png", "gm_gds", "gm/ID (1/V)", "gm/gds", True),
         ("ft.png", "ft", "gm/ID (1/V)", "fT (GHz)", True))


def figures(folder, tables=TABLES):
    """gm/ID against VGS, and gm/gds and fT against gm/ID, of both devices at the three corners."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, quantity, across, up, logarithmic in PLOTS:
        figure, grid = pyplot.subplots(len(DEVICES), len(CORNERS), figsize=(9, 5.6), dpi=100, sharex=True,
                                       sharey=True)
        for row, device in enumerate(DEVICES):
            for column, corner in enumerate(CORNERS):
                axes = grid[row][column]
                table = table_of(device, corner, tables)
                for length in FIGURE_LENGTHS:
                    vgs, ratio = table.curve("gm_id", length, FIGURE_VDS, 0.0)
                    if quantity == "gm_id":
                        axes.plot(vgs, ratio, linewidth=0.9, label=f"L = {length:g} um")
                        continue

                    # Plot only the strong-inversion side, which is what the lookup serves
                    _, values = table.curve(quantity, length, FIGURE_VDS, 0.0)
                    peak = strong_side(ratio)
                    scale = 1e-9 if quantity == "ft" else 1.0
                    axes.plot(ratio[peak:], values[peak:] * scale, linewidth=0.9, label=f"L = {length:g} um")
                if logarithmic:
                    axes.set_yscale("log")
                if quantity == "ft":
                    axes.set_ylim(1e-3, 200)
                axes.set_title(f"{device}, {corner} ({table.temperature:g} C)", fontsize=8)
                axes.grid(True, which="both", linewidth=0.3)
                axes.tick_params(labelsize=7)
                if row == len(DEVICES) - 1:
                    axes.set_xlabel(across, fontsize=8)
                if column == 0:
                    axes.set_ylabel(up, fontsize=8)
        grid[0][0].legend(fontsize=6)
        figure.suptitle(f"One {WIDTH_UM:g} um finger, |VDS| = {FIGURE_VDS:g} V, VSB = 0, written by "
                        f"{FIGURES_COMMAND}", fontsize=8)
        figure.tight_layout()
        written.append(folder / name)
        figure.savefig(written[-1], metadata={"Software": None})
        pyplot.close(figure)
    return written


# Reports

def percent(value):
    return "refused" if value is None else f"{100 * value:+.2f}"


def report_checks(folder, tables=TABLES, jobs=2):
    """Run the three checks and the width study, and print their figures."""
    folder = Path(folder)
    print("Weak inversion: plateau of gm/ID against 1/(n kT/q), and against typical's n at the corner's T")
    print("| Device | Corner | T (C) | S (mV/dec) | n | Plateau (1/V) | 1/(n kT/q) | Error (%) | "
          "Plateau with typical's n (%) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for device in DEVICES:
        reference = table_of(device, "typical", tables)
        for corner in CORNERS:
            table = table_of(device, corner, tables)
            found = weak_inversion(table)
            scaled = percent(temperature_scaling(reference, table)["error"]) if corner != "typical" else ""
            print(f"| {device} | {corner} | {table.temperature:g} | {found['slope_mv']:.1f} | {found['n']:.3f} | "
                  f"{found['plateau']:.2f} | {found['hand']:.2f} | {percent(found['error'])} | {scaled} |")

    print("\nSecond simulation: simulated over looked-up, one finger at the lookup's VGS")
    print("| Device | Corner | gm/ID (1/V) | L (um) | VDS (V) | VGS (V) | gm/ID (%) | ID/W (%) | fT (%) | Cgg (%) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    rows = []
    for corner in CORNERS:
        rows += against_simulation(corner, folder / "points", tables, jobs=jobs)
    for row in rows:
        print(f"| {row['device']} | {row['corner']} | {row['gm_id']:g} | {row['length']:g} | {row['vds']:g} | "
              f"{row['vgs']:.4f} | {percent(row['gm_id_error'])} | {percent(row['id_w_error'])} | "
              f"{percent(row['ft_error'])} | {percent(row['cgg_w_error'])} |")
    for quantity in SIMULATION_LIMITS:
        found = worst(rows, f"{quantity}_error")
        print(f"worst {quantity}: {percent(found[f'{quantity}_error'])} % ({found['device']}, {found['corner']}, "
              f"gm/ID {found['gm_id']:g}, L {found['length']:g} um, VDS {found['vds']:g} V)")

    print("\nOta: table over operating point, at the device's own gm/ID, L, VDS and VSB")
    print("| Corner | Device | L (um) | Fingers | Finger (um) | gm/ID (1/V) | VDS (V) | VSB (V) | VGS op (V) | "
          "VGS table (V) | gm (%) | gds (%) | Cgg (%) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        rows = against_ota(corner, folder / "ota", tables)
        for row in rows:
            table_vgs = "" if row["refused"] else f"{row['vgs_table']:.3f}"
            print(f"| {corner} | {row['device']} | {row['length']:g} | {row['fingers']} | {row['finger_um']:g} | "
                  f"{row['gm_id']:.2f} | {row['vds']:.3f} | {row['vsb']:.3f} | {row['vgs']:.3f} | {table_vgs} | "
                  f"{percent(row['gm_error'])} | {percent(row['gds_error'])} | {percent(row['cgg_error'])} |")
        for row in rows:
            if row["refused"]:
                print(f"{corner}: {row['device']} refused: {row['refused']}")
        found = worst(rows, "worst_error")
        print(f"{corner}: worst device {found['device']} at {100 * found['worst_error']:.2f} %")
        misses = [f"{row['device']} {key[:-6]}" for row in rows if not row["refused"]
                  for key in ("gm_error", "gds_error", "cgg_error") if abs(row[key]) > OTA_LIMIT]
        print(f"{corner}: past the {100 * OTA_LIMIT:g} % limit: {', '.join(misses) or 'none'}")

    print("\nNarrow width at typical, |VDS| 0.6 V: one finger of each width against one of 2 um")
    print("| Device | W (um) | L (um) | gm/ID (1/V) | ID/W (%) | VGS shift (mV) | gm/ID at the 2 um VGS (%) |")
    print("|---|---|---|---|---|---|---|")
    for row in width_study(folder / "width", jobs=jobs):
        print(f"| {row['device']} | {row['width']:g} | {row['length']:g} | {row['gm_id']:g} | "
              f"{percent(row['id_w_error'])} | {row['vgs_shift_mv']:+.1f} | {percent(row['gm_id_error'])} |")


def check_outputs(args):
    """Every folder and file that the sweep, the figures, the excerpt and the checks will write."""
    check_folder(args.out, "--out")
    check_folder(args.out / "runs", "--out")
    for device in DEVICES:
        for corner in CORNERS:
            check_folder(args.out / "runs" / f"{device}_{corner}", "--out")
            check_file(args.out / f"{device}_{corner}.npz", "--out")
    if args.figures:
        check_folder(args.figures, "--figures")
        for name, *_ in PLOTS:
            check_file(args.figures / name, "--figures")
    if args.excerpt:
        check_folder(args.excerpt, "--excerpt")
        for corner in EXCERPT["corners"]:
            check_file(excerpt_path(args.excerpt, corner), "--excerpt")
    if args.checks:
        check_folder(args.out / "checks", "--out")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gurds.gmid", description="Sweep the gm/ID tables")
    parser.add_argument("--out", type=Path, default=TABLES)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--figures", type=Path, help="also write the figures of docs/gmid.md into this folder")
    parser.add_argument("--excerpt", type=Path, help="also write the excerpt of the tests into this folder")
    parser.add_argument("--checks", action="store_true", help="also run the checks and print their figures")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        print(f"gmid: --jobs {args.jobs}: at least one job is needed", file=sys.stderr)
        return 1

    start = time.monotonic()
    try:
        check_outputs(args)
        for path in sweep_all(args.out, args.jobs):
            print(f"gmid: wrote {path}")
        print(f"gmid: {len(DEVICES) * len(CORNERS)} tables in {time.monotonic() - start:.1f} s wall")
        if args.figures:
            for path in figures(args.figures, args.out):
                print(f"gmid: wrote {path}")
        if args.excerpt:
            for path in write_excerpt(args.excerpt, args.out):
                print(f"gmid: wrote {path}")
        if args.checks:
            report_checks(args.out / "checks", args.out, args.jobs)
    except (GmidError, OutputError, spice.SpiceError, characterize.CharacterizeError, sizing.SizingError,
            OSError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
