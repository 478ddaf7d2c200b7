"""Layout writer"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from gurds import ROOT, netlist, sizing as sizing_reader
from gurds.outputs import OutputError, check_file

# Size ranges of the kit's Magic device generators, in um. A MOS width is per
# finger: wmin and lmin come from sg13g2::sg13_lv_nmos_defaults (and _pmos_),
# and mos_check sets a finger to 29 um when it breaks its tap-spacing estimate.
# cap_cmim takes wmin, lmin, wmax and lmax of sg13g2::cap_cmim_defaults, which
# cap_check enforces. Out of range, Magic clamps the size and only prints it.
# rppd has only wmin and lmin; its upper ends are the writer's own, because
# the resistor lies under its cap.
GENERATOR_RANGE = {
    "sg13_lv_nmos": {"w": (0.15, 29.0), "l": (0.13, 29.0)},
    "sg13_lv_pmos": {"w": (0.15, 29.0), "l": (0.13, 29.0)},
    "cap_cmim": {"w": (2.0, 30.0), "l": (2.0, 30.0)},
    "rppd": {"w": (0.5, 2.0), "l": (0.5, 20.0)},
}

# The generators draw half of a size on each side of its centre, on a 5 nm grid
SIZE_GRID = 10

# The nf x m fingers of a device are drawn side by side in its row. 64 fingers
# keep the ota within about 0.3 mm wide at the load's 2 um length, and the
# design uses 16 at most.
MOST_FINGERS = 64

MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
RAILS = {"vss": "p", "vdd": "n"}

# One finger as the generator draws it, in nm
GATE_TO_CONTACT = 190
CONTACT_END = 150
PAD_ABOVE = 220
PAD_HALF_HEIGHT = 80
CELL_SHIFT = 95          # gate centre below the cell origin with only a top contact
STRIP_END = 30           # contact Metal2 ends this far inside the diffusion
NARROWEST = 440          # narrower fingers have contact Metal1 under M1.d

# Tracks over the contacts and gate lines beside them, in nm
TRACK_PITCH = 420
TRACK_BEYOND = 50        # past a tier's widest diffusion, on lengthened contact Metal2
MORE_TRACKS = 6          # times a crowded tier may widen its band by half a track
VIA_CAP = 145
STRIP_LEAST = 720        # contact Metal2 length for M2.d
LEVEL_FIRST = 620
LEVEL_PITCH = 500
STACK_PAD = 200
LINE_END = 200
LINE_LEAST = 720         # Metal3 length for M3.d
LINE_SPACE = 250

# Trunks, caps and placement, in nm
TRUNK_HALF = 150
TRUNK_PITCH = 600
STRETCH_MOST = 6000
ROW_GAP = 800
DUMMY_GAP = 300
TIER_GAP = 300
COLUMN_GAP = 1000
CAP_GAP = 1000
CAP_MARGIN = 600         # Metal5 around the MIM, as the generator draws it
CAP_TO_WELL = 400
BRIDGE_START = 1200       # over the resistors
ISLAND_GAP = 600
ISLAND_HALF = 520
ISLAND_DROP = 700
TAB_HALF = 820           # half of TopMetal1's minimum width
TAB_OVERLAP = 700

# An rppd turned on its side, in nm from the ends of its body: the contact
# centres and the pSD that the generator draws, and the EXTBlock over it
RES_CONTACT = 240
RES_IMPLANT = 610
RES_IMPLANT_HALF = 430
RES_ABOVE_EDGE = 450

# Rings and wells, in nm
RING = 300
RING_INSIDE = 400
TIER_TO_RING = 400
WELL_OVER_TAP = 300
WELL_TO_TAP = 300
WELL_TO_NMOS = 500


class LayoutError(ValueError):
    pass


# Range check

def nanometres(value_um, where):
    value = round(value_um * 1000)
    if abs(value_um * 1000 - value) > 1e-6 or value % SIZE_GRID:
        raise LayoutError(f"{where}: {value_um:g} um is off the {SIZE_GRID} nm grid of the kit's Magic generator")
    return value


def check_size(model, w_um, l_um, where=None):
    """Stop on a size that the kit's Magic generator would clamp; returns (w, l) in nm."""
    where = where or model
    if model not in GENERATOR_RANGE:
        raise LayoutError(f"{where}: no Magic generator is known for {model}")
    for key, value in (("w", w_um), ("l", l_um)):
        low, high = GENERATOR_RANGE[model][key]
        if not low - 1e-9 <= value <= high + 1e-9:
            per = " a finger" if model.startswith("sg13_lv") and key == "w" else ""
            raise LayoutError(f"{where}: {key} = {value:g} um{per} is outside {low:g} to {high:g} um, "
                              f"the range of Magic's sg13g2::{model} generator")
    return nanometres(w_um, f"{where} w"), nanometres(l_um, f"{where} l")


# Schematic

@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    width: int
    length: int
    fingers: int


@dataclass
class Capacitor:
    name: str
    top: str
    bottom: str
    width: int
    length: int


@dataclass
class Resistor:
    name: str
    first: str
    second: str
    width: int
    length: int


def parameters(words):
    values = {}
    for word in words:
        key, _, value = word.partition("=")
        values[key.lower()] = value
    return values


def microns(text):
    return float(text[:-1]) if text.lower().endswith("u") else float(text) * 1e6


def schematic(cell, sizing):
    """The devices and passives of the cell as the netlist writer renders them, range-checked."""
    text = netlist.render_cell(cell, sizing)
    devices, passives = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        name = words[0]
        if words[5:6] and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            values = parameters(words[6:])
            fingers = int(values.get("ng", "1"))
            copies = int(values.get("m", "1"))
            if fingers * copies > MOST_FINGERS:
                raise LayoutError(f"{name}: ng = {fingers} and m = {copies} give {fingers * copies} fingers, "
                                  f"and the writer draws at most {MOST_FINGERS} of one device")
            width, length = check_size(words[5], microns(values["w"]) / fingers, microns(values["l"]), name)
            model = words[5][-4:]
            bulk = {"nmos": "vss", "pmos": "vdd"}[model]
            if words[4] != bulk:
                raise LayoutError(f"{name}: its bulk is {words[4]}, and the layout ties every {model} to {bulk}")
            devices[name] = Device(name, model, words[1], words[2], words[3], width, length,
                                   fingers * int(values.get("m", "1")))
        elif words[3:4] == ["cap_cmim"]:
            values = parameters(words[4:])
            width, length = check_size("cap_cmim", microns(values["w"]), microns(values["l"]), name)
            passives[name] = Capacitor(name, words[1], words[2], width, length)
        elif words[4:5] == ["rppd"]:
            values = parameters(words[5:])
            if words[3] != "vss" or values.get("b", "0") != "0" or values.get("m", "1") != "1":
                raise LayoutError(f"{name}: the layout draws an rppd over vss, with no bend (b=0) and m=1")
            width, length = check_size("rppd", microns(values["w"]), microns(values["l"]), name)
            passives[name] = Resistor(name, words[1], words[2], width, length)
        else:
            raise LayoutError(f"{cell}: no generator draws '{line.strip()}'")
    return devices, passives


# Rows of fingers

@dataclass
class Finger:
    device: str
    gate: str
    top: bool


@dataclass
class Row:
    model: str
    width: int
    length: int
    fingers: list
    contacts: list
    column: str = ""
    gap: int = ROW_GAP
    x: int = 0
    y: int = 0

    @property
    def pitch(self):
        return self.length + 2 * GATE_TO_CONTACT

    @property
    def span(self):
        return len(self.fingers) * self.pitch + 2 * CONTACT_END

    @property
    def left(self):
        return self.x - CONTACT_END

    @property
    def right(self):
        return self.contact_x(len(self.fingers)) + CONTACT_END

    @property
    def pad_half(self):
        return (max(self.length - 140, 160) + 100) // 2

    def contact_x(self, index):
        return self.x + index * self.pitch

    def gate_x(self, index):
        return self.x + index * self.pitch + self.pitch // 2

    def pad_y(self, side):
        return self.y + side * (self.width // 2 + PAD_ABOVE)

    def holds(self, x):
        return self.left <= x <= self.right


def chain(devices, names, start, tops):
    """A row of fingers on one diffusion, walking the contacts from start."""
    first = devices[names[0]]
    contacts, fingers = [start], []
    for name in names:
        device = devices[name]
        if (device.model, device.width, device.length) != (first.model, first.width, first.length):
            raise LayoutError(f"{name} and {first.name} differ in finger size and cannot share a row")
        if device.width < NARROWEST:
            raise LayoutError(f"{name}: fingers of {device.width / 1000:g} um are narrower than the "
                              f"{NARROWEST / 1000:g} um that this writer routes (M1.d on the contacts)")
        if contacts[-1] == device.source:
            contacts.append(device.drain)
        elif contacts[-1] == device.drain:
            contacts.append(device.source)
        else:
            raise LayoutError(f"{name} shares no net with the contact {contacts[-1]} before it")
        fingers.append(Finger(name, device.gate, name in tops))
    return Row(first.model, first.width, first.length, fingers, contacts)


def dummied(row, rail):
    """A dummy finger at each end, shorted to the rail: on the row's diffusion
    where that end is the rail, else on a diffusion of its own beside the row."""
    rows = [row]
    alone = Row(row.model, row.width, row.length, [Finger("", rail, True)], [rail, rail], gap=DUMMY_GAP)
    if row.contacts[0] == rail:
        row.fingers.insert(0, Finger("", rail, True))
        row.contacts.insert(0, rail)
    else:
        rows.insert(0, alone)
    if row.contacts[-1] == rail:
        row.fingers.append(Finger("", rail, True))
        row.contacts.append(rail)
    else:
        rows.append(Row(row.model, row.width, row.length, [Finger("", rail, True)], [rail, rail]))
        row.gap = DUMMY_GAP
    return rows


def dummied_shared(row):
    """A dummy finger at each end on the row's own diffusion, with gate, source
    and drain on the net of that end, so the outer devices see a neighbour."""
    row.fingers.insert(0, Finger("", row.contacts[0], True))
    row.contacts.insert(0, row.contacts[0])
    row.fingers.append(Finger("", row.contacts[-1], True))
    row.contacts.append(row.contacts[-1])
    return [row]


def mirrored(row):
    """The same row drawn from its other end."""
    row.fingers.reverse()
    row.contacts.reverse()
    return row


def units(devices, name, size):
    fingers = devices[name].fingers
    if fingers % size:
        raise LayoutError(f"{name}: its {fingers} fingers do not split into units of {size}; "
                          f"give it a multiple of {size}")
    return fingers // size


def side_by_side(devices, first, second):
    """Two devices sharing their source, the first on the left half of the row
    and the second on the right, gates up. The row is its own mirror image with
    the halves swapped, so every net of one device is drawn as the mirror of
    its twin's."""
    count = units(devices, first, 2)
    if units(devices, second, 2) != count:
        raise LayoutError(f"{first} and {second} differ in fingers")
    names = [first] * devices[first].fingers + [second] * devices[second].fingers
    return chain(devices, names, devices[first].source, {first, second})


def sense_row(devices):
    """The sense mirror: xmpm between the two halves of xmps, so that ns lies
    at both ends and ng in the middle, and the row is its own mirror image.
    With one finger each it is drawn xmps then xmpm."""
    diode, mirror = devices["xmps"], devices["xmpm"]
    if diode.fingers % 2 or mirror.fingers % 2:
        return chain(devices, ["xmps"] * diode.fingers + ["xmpm"] * mirror.fingers, "ns", {"xmps", "xmpm"})
    names = ["xmps"] * (diode.fingers // 2) + ["xmpm"] * mirror.fingers + ["xmps"] * (diode.fingers // 2)
    return chain(devices, names, diode.drain, {"xmps", "xmpm"})


def single_row(devices, name, start, top=True):
    return chain(devices, [name] * devices[name].fingers, start, {name} if top else set())


# Tiers, lines and trunks

@dataclass
class Tier:
    name: str
    rank: int
    rows: list
    spread: bool = False
    well: bool = False
    centre: int = None
    y: int = 0
    extra: int = 0
    levels: dict = field(default_factory=lambda: {1: 0, -1: 0})

    @property
    def width(self):
        return max((row.width for row in self.rows), default=0)

    @property
    def column(self):
        columns = {row.column for row in self.rows}
        return columns.pop() if len(columns) == 1 else "SF"

    @property
    def track_limit(self):
        return self.width // 2 + TRACK_BEYOND + self.extra

    def level_y(self, side, level):
        return self.y + side * (self.width // 2 + self.extra + LEVEL_FIRST + (level - 1) * LEVEL_PITCH)

    def extent(self, side):
        if self.levels[side]:
            return self.level_y(side, self.levels[side]) + side * STACK_PAD
        return self.y + side * (self.width // 2 + self.extra + TIER_TO_RING)


@dataclass
class Line:
    """A Metal3 line: a track over contacts, a gate line, a bridge, or a cap's terminal."""
    net: str
    tier: object
    kind: str
    side: int = 0
    points: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    bars: list = field(default_factory=list)
    reach: tuple = ()
    low: int = 0
    high: int = 0
    slot: int = 0
    y: int = 0
    cap: object = None
    resistor: object = None
    paired: bool = False
    relaxed: bool = False

    @property
    def rank(self):
        return self.tier.rank

    @property
    def reach_rank(self):
        """The lowest tier that a trunk to this line comes near: an island
        hangs below the caps, down to the top tier's gate lines."""
        return ISLAND_REACH if self.kind == "island" else self.rank

    def flex(self):
        """The x range where a trunk meets the line without lengthening it."""
        if self.kind == "track" and not self.reach:
            return min(self.points), max(self.points)
        if self.kind == "gate":
            return (min(left + TRUNK_HALF for left, _ in self.bars),
                    max(right - TRUNK_HALF for _, right in self.bars))
        return self.low, self.high


@dataclass
class Trunk:
    net: str
    x: int
    lines: list


@dataclass
class Cap:
    part: Capacitor
    x: int
    y: int = 0

    @property
    def metal5(self):
        half_w, half_l = self.part.width // 2 + CAP_MARGIN, self.part.length // 2 + CAP_MARGIN
        return self.x - half_w, self.y - half_l, self.x + half_w, self.y + half_l

    @property
    def island_y(self):
        return self.metal5[1] - ISLAND_GAP - ISLAND_HALF


@dataclass
class Turned:
    """An rppd on its side under the lower edge of its cap's plate, next to the
    top plate's island and above the first stage. Each end takes a Metal3 line
    to a trunk: the inner one to the island's, the outer one to the first stage."""
    part: Resistor
    cap: Cap
    outward: int

    @property
    def y(self):
        return self.cap.metal5[1] + RES_ABOVE_EDGE

    def end_x(self, side):
        return self.cap.x + side * (self.part.length // 2 + RES_CONTACT)

    @property
    def implant(self):
        half = self.part.length // 2 + RES_IMPLANT
        return self.cap.x - half, self.y - RES_IMPLANT_HALF, self.cap.x + half, self.y + RES_IMPLANT_HALF


@dataclass
class Plan:
    tiers: list
    lines: list
    trunks: list
    caps: list
    frame: dict
    resistors: list = field(default_factory=list)


# OTA floorplan

OTA_PAIRS = (("inp", "inn"), ("fa", "fb"), ("o1a", "o1b"), ("outp", "outn"), ("mza", "mzb"))
OTA_DEVICES = {"xmb1", "xmb2", "xmb3", "xmpd", "xmpc", "xm0", "xm1a", "xm1b", "xm4a", "xm4b", "xm5a", "xm5b",
               "xm3a", "xm3b", "xmsa", "xmsb", "xmps", "xmpm", "xmng", "xm6a", "xm6b", "xm7a", "xm7b"}


def ota_tiers(devices):
    """Tiers from the top: PMOS in the n-well, then the NMOS rows. Every tier is
    centred on the cell's axis, and the a half mirrors the b half."""
    if set(devices) != OTA_DEVICES:
        raise LayoutError(f"the ota plan places {sorted(OTA_DEVICES)}, and the netlist holds {sorted(devices)}")

    # PMOS
    output_load = dummied(side_by_side(devices, "xm7a", "xm7b"), "vdd")
    source = dummied(side_by_side(devices, "xm4a", "xm4b"), "vdd")
    bias_p = single_row(devices, "xmpd", "vdd")
    cascode_a = dummied_shared(single_row(devices, "xm5a", devices["xm5a"].source))
    cascode_b = [mirrored(row) for row in dummied_shared(single_row(devices, "xm5b", devices["xm5b"].source))]
    sense_p = sense_row(devices)
    cascode_p = single_row(devices, "xmpc", "vdd")

    # NMOS
    output = dummied(side_by_side(devices, "xm6a", "xm6b"), "vss")
    load = dummied(side_by_side(devices, "xm3a", "xm3b"), "vss")
    sense_a = single_row(devices, "xmsa", "vss")
    sense_b = mirrored(single_row(devices, "xmsb", "vss"))
    sense_load = single_row(devices, "xmng", "vss")
    inputs = dummied_shared(side_by_side(devices, "xm1a", "xm1b"))
    # Split the tail around the two bias mirrors, so that vbp rises straight to
    # xmpd. Each side takes an even count, and two fingers left over sit between
    # the mirrors.
    fingers = 2 * units(devices, "xm0", 2)
    side = fingers // 4 * 2
    mirror = chain(devices, ["xm0"] * side + ["xmb1"] * devices["xmb1"].fingers + ["xm0"] * (fingers - 2 * side)
                   + ["xmb2"] * devices["xmb2"].fingers + ["xm0"] * side, devices["xm0"].source,
                   {"xmb1", "xm0", "xmb2"})
    cascode_n = single_row(devices, "xmb3", "vss")

    tiers = [Tier("output_load", 2, output_load, well=True),
             Tier("source", 3, [cascode_p, *source, bias_p], well=True, centre=1),
             Tier("cascode", 4, [*cascode_a, sense_p, *cascode_b], well=True, centre=len(cascode_a)),
             Tier("output", 5, [sense_a, *output, sense_b], centre=1),
             Tier("load", 6, [*load, sense_load], centre=0),
             Tier("input", 7, [cascode_n, *inputs], centre=1),
             Tier("tail", 8, dummied(mirror, "vss"))]
    for tier in tiers:
        for row in tier.rows:
            row.column = "S"
    return tiers


def place_columns(tiers, capacitors):
    """The x of every row; returns the frame, one column wide. A tier with a
    centre row has that row on the cell's axis and the others packed outwards
    from it, so a pair row sits on the axis whatever lies beside it."""
    def spans(rows):
        return sum(row.span for row in rows) + sum(row.gap for row in rows)

    def halves(tier):
        if tier.centre is None:
            whole = spans(tier.rows) - tier.rows[-1].gap
            return whole // 2, whole - whole // 2
        middle = tier.rows[tier.centre]
        return (middle.span // 2 + spans(tier.rows[:tier.centre]),
                middle.span - middle.span // 2 + spans(tier.rows[tier.centre + 1:]) - tier.rows[-1].gap
                + (middle.gap if tier.centre < len(tier.rows) - 1 else 0))

    caps = sum(part.width + 2 * CAP_MARGIN for part in capacitors) + CAP_GAP
    half = max(max(max(halves(tier)) for tier in tiers), (caps + 1) // 2)
    half += 10 - half % 10
    right = 2 * half
    frame = {"S": (0, right), "F": (0, right), "right": right}
    for tier in tiers:
        left, _ = halves(tier)
        x = half - left
        if tier.centre is not None:
            middle = tier.rows[tier.centre]
            x = half - middle.span // 2 - spans(tier.rows[:tier.centre])
        x -= x % 10
        for row in tier.rows:
            row.x = x + CONTACT_END
            x += row.span + row.gap
    return frame


def gather_lines(tiers, right=None, paired=()):
    """The tracks over each tier's contacts and the gate lines above and below.

    A net's track covers a run of neighbouring rows, so that it passes over no
    row without a contact of its own; a rail has one track a tier. Given the
    cell's width, two mirrored tracks of a net of its own become one.
    """
    lines = []
    for tier in tiers:
        tracks, gates, runs = {}, {}, {}
        for place, row in enumerate(tier.rows):
            for index, net in enumerate(row.contacts):
                run = runs.get(net)
                if run is None or (net not in RAILS and run[1] < place - 1):
                    run = runs[net] = [place, place]
                run[1] = place
                line = tracks.setdefault((net, run[0]), Line(net, tier, "track"))
                line.points.append(row.contact_x(index))
                if row not in line.rows:
                    line.rows.append(row)
            for side in (1, -1):
                nets = {}
                for index, finger in enumerate(row.fingers):
                    if finger.device and finger.top == (side == 1):
                        nets.setdefault(finger.gate, []).append(row.gate_x(index))
                for net, xs in nets.items():
                    line = gates.setdefault((net, side), Line(net, tier, "gate", side))
                    line.bars.append((min(xs) - row.pad_half, max(xs) + row.pad_half))
                    line.rows.append(row)
        merged = merge_mirrored(list(tracks.values()), right, paired) if right else list(tracks.values())
        for line in [*merged, *gates.values()]:
            line.low, line.high = line.flex()
            lines.append(line)
    return lines


def merge_mirrored(tracks, right, paired):
    """One track for a net of its own whose two tracks in a tier are mirror
    images, such as the drains of the two sense devices, so that it passes
    both halves of every pair alike instead of joining each half by a trunk."""
    by_net = {}
    for line in tracks:
        by_net.setdefault(line.net, []).append(line)
    merged = []
    for net, group in by_net.items():
        if net in RAILS or net in paired or len(group) != 2:
            merged += group
            continue
        first, second = sorted(group, key=lambda line: min(line.points))
        mirrored = sorted(right - x for x in second.points)
        if len(mirrored) != len(first.points) or any(abs(a - b) > MIRROR_SLACK
                                                      for a, b in zip(sorted(first.points), mirrored)):
            merged += group
            continue
        first.points += second.points
        first.rows += [row for row in second.rows if row not in first.rows]
        merged.append(first)
    return merged


def reach_rings(lines, frame):
    """Rail lines run out to their ring: vdd in the n-well, vss on its column's side."""
    for line in lines:
        ring = RAILS.get(line.net)
        if ring is None or (ring == "n" and not line.tier.well):
            continue
        if ring == "n":
            sides = ("left", "right")
        else:
            sides = ("left", "right")
        line.reach = tuple(f"{ring}_{side}" for side in sides)
        for key in line.reach:
            line.low, line.high = min(line.low, frame[key]), max(line.high, frame[key])


# Trunks: vertical Metal4 lines joining the lines of a net

TERMINALS = ("plate", "island", "pin")
MIRROR_SLACK = 10        # nm that two mirrored lines may differ by, from rounding to the grid
ISLAND_REACH = 2         # rank of the top tier
KEEP_OUT = 1200          # between the trunks of a paired net and of any other net
KEEP_OUT_LONG = 2000     # the same, where they run side by side past LONG_RUN tiers
LONG_RUN = 2


def window_of(line, frame):
    if line.kind in TERMINALS:
        return line.low, line.high
    if line.kind == "bridge" or line.tier.column == "SF":
        return frame["S"][0], frame["F"][1]
    return frame[line.tier.column]


def extension(line, x):
    """How far the line must grow to meet a trunk at x; None where it cannot."""
    if line.kind == "bridge":
        return 0
    if line.kind in TERMINALS:
        return 0 if line.low <= x <= line.high else None
    low, high = line.flex()
    return max(low - x, 0, x - high)


def inside(line, x, frame):
    low, high = window_of(line, frame)
    return low + TRUNK_HALF <= x <= high - TRUNK_HALF


def spacing(lines, other, low, high):
    """The least distance from a trunk over these lines to another trunk: a
    pitch, or between a paired net and a net of its own KEEP_OUT, and
    KEEP_OUT_LONG where the two run side by side past LONG_RUN tiers."""
    if other.lines[0].paired == lines[0].paired or lines[0].relaxed:
        return TRUNK_PITCH
    shared = min(high, max(line.reach_rank for line in other.lines)) - max(low, min(line.rank for line in other.lines))
    return KEEP_OUT_LONG if shared >= LONG_RUN else KEEP_OUT


def clear(x, lines, trunks):
    """True when no trunk over the same tiers lies nearer than its spacing."""
    low, high = min(line.rank for line in lines), max(line.reach_rank for line in lines)
    return all(abs(x - other.x) >= spacing(lines, other, low, high)
               or min(line.rank for line in other.lines) > high
               or max(line.reach_rank for line in other.lines) < low for other in trunks)


def positions(lines, frame):
    low = min(window_of(line, frame)[0] for line in lines) + TRUNK_HALF
    high = max(window_of(line, frame)[1] for line in lines) - TRUNK_HALF
    return range(low - low % 50 + 50, high + 1, 50)


def centre(lines):
    middles = [sum(line.flex()) // 2 for line in lines if line.kind != "bridge"]
    return sum(middles) // max(len(middles), 1)


def nearest(anchors, lines):
    return min(anchors, key=lambda other: min(abs(other.rank - line.rank) for line in lines))


def mirror_images(line, candidates, right):
    """The candidates of the line's tier, kind and side that lie at its mirrored place."""
    low, high = line.flex()
    return [other for other in candidates if other is not line
            and (other.tier, other.kind, other.side) == (line.tier, line.kind, line.side)
            and abs(other.flex()[0] + high - right) <= MIRROR_SLACK
            and abs(other.flex()[1] + low - right) <= MIRROR_SLACK]


class Mirror:
    """The lines of a net and of its twin, paired as mirror images about the
    cell's axis. Every trunk of the net is placed with its twin's at the mirror
    x, so the two are routed alike."""

    def __init__(self, lines, twins, frame):
        self.right = frame["right"]
        self.twin = {}
        self.net = twins[0].net if twins else None
        for line in lines:
            matches = mirror_images(line, twins, self.right)
            if len(matches) != 1:
                raise LayoutError(f"the {line.kind} of {line.net} in {line.tier.name} has {len(matches)} mirror "
                                  f"images among the lines of {twins[0].net if twins else 'its twin'}, not one")
            self.twin[id(line)] = matches[0]

    def x(self, x):
        return self.right - x

    def fits(self, x, chosen, trunks):
        """True when the twin trunk is clear at the mirror x, and clear of this one."""
        if abs(self.x(x) - x) < TRUNK_PITCH:
            return False
        return clear(self.x(x), [self.twin[id(line)] for line in chosen], trunks)

    def add(self, net, trunks, x, chosen):
        trunks.append(Trunk(net, x, chosen))
        twins = [self.twin[id(line)] for line in chosen]
        trunks.append(Trunk(twins[0].net, self.x(x), twins))


class Balance:
    """A trunk of a net of its own and one at the mirror x, where the net's
    lines allow it: each line joins the mirror trunk through its own mirror
    image, or itself when it is centred on the axis. The twin trunk is a
    parallel path, so the net couples alike to both halves of every pair."""

    def __init__(self, lines, frame):
        self.right = frame["right"]
        self.frame = frame
        self.twin = {}
        for line in lines:
            matches = mirror_images(line, lines, self.right)
            if len(matches) == 1:
                self.twin[id(line)] = matches[0]
            elif abs(sum(line.flex()) - self.right) <= MIRROR_SLACK:
                self.twin[id(line)] = line

    def x(self, x):
        return self.right - x

    def fits(self, x, chosen, trunks):
        mirrored = self.x(x)
        if abs(mirrored - x) < TRUNK_PITCH:
            return False
        if any(id(line) not in self.twin for line in chosen):
            return False
        twins = [self.twin[id(line)] for line in chosen]
        for line in twins:
            grow = extension(line, mirrored)
            if grow is None or grow > STRETCH_MOST or not inside(line, mirrored, self.frame):
                return False
        return clear(mirrored, twins, trunks)

    def add(self, net, trunks, x, chosen):
        trunks.append(Trunk(net, x, chosen))
        if self.fits(x, chosen, trunks[:-1]):
            trunks.append(Trunk(net, self.x(x), [self.twin[id(line)] for line in chosen]))


def free_trunk(pending, joined, trunks, frame, mirror=None):
    """The trunk that joins the most lines without lengthening any."""
    best = None
    for x in positions(pending, frame):
        covered = [line for line in pending if inside(line, x, frame) and extension(line, x) == 0]
        anchors = [line for line in joined if inside(line, x, frame) and extension(line, x) == 0]
        if not covered or (joined and not anchors) or (not joined and len(covered) < 2):
            continue
        chosen = covered + ([nearest(anchors, covered)] if joined else [])
        if not clear(x, chosen, trunks) or (mirror and not mirror.fits(x, chosen, trunks)):
            continue
        score = (len(covered), -abs(x - centre(covered)))
        if best is None or score > best[0]:
            best = (score, x, chosen)
    return best and best[1:]


def stretched_trunk(line, targets, pending, trunks, frame, mirror=None):
    """The trunk that joins the line to a target with the least lengthening."""
    best = None
    for x in positions([line], frame):
        grow = extension(line, x)
        if grow is None or not inside(line, x, frame):
            continue
        for target in targets:
            more = extension(target, x) if inside(target, x, frame) else None
            if more is None:
                continue
            chosen = [line, target] + [other for other in pending if other not in (line, target)
                                        and inside(other, x, frame) and extension(other, x) == 0]
            if not clear(x, chosen, trunks) or (mirror and not mirror.fits(x, chosen, trunks)):
                continue
            cost = (grow + more, abs(x - centre([line, target])))
            if best is None or cost < best[0]:
                best = (cost, x, chosen)
    if best and best[0][0] <= STRETCH_MOST:
        return best[1:]
    return None


def add_trunk(net, trunks, x, chosen, mirror=None):
    if mirror:
        mirror.add(net, trunks, x, chosen)
    else:
        trunks.append(Trunk(net, x, chosen))


def bridged_trunks(line, targets, trunks, frame, under_caps, mirror=None):
    """Two trunks and a bridge under the caps, for a line that no one trunk
    reaches; with a mirror, the twin's bridge and trunks too."""
    bridge = Line(line.net, under_caps, "bridge")
    if mirror:
        bridge.paired = True
        mirror.twin[id(bridge)] = Line(mirror.net, under_caps, "bridge", paired=True)
    count = len(trunks)
    first = stretched_trunk(line, [bridge], [], trunks, frame, mirror)
    if first is None:
        return None
    add_trunk(line.net, trunks, *first, mirror)
    for target in targets:
        second = stretched_trunk(target, [bridge], [], trunks, frame, mirror)
        if second:
            add_trunk(line.net, trunks, *second, mirror)
            return bridge
    del trunks[count:]
    return None


def join(net, group, trunks, frame, under_caps, mirror=None):
    """Trunks until every line of the net is joined; rail lines start joined at
    their rings. Returns the bridges it laid, the twin's among them."""
    joined = [line for line in group if line.reach]
    pending = sorted((line for line in group if not line.reach),
                     key=lambda line: (line.kind not in TERMINALS, line.flex()[1] - line.flex()[0]))
    bridges = []
    while pending and (joined or len(pending) > 1):
        found = free_trunk(pending, joined, trunks, frame, mirror)
        if found is None:
            found = stretched_trunk(pending[0], joined or pending[1:], pending, trunks, frame, mirror)
        if found is None and isinstance(mirror, Balance):
            found = (free_trunk(pending, joined, trunks, frame)
                     or stretched_trunk(pending[0], joined or pending[1:], pending, trunks, frame))
        if found:
            add_trunk(net, trunks, *found, mirror)
            chosen = found[1]
            if isinstance(mirror, Balance) and trunks[-1].x == mirror.x(found[0]):
                twins = trunks[-1].lines
                if any(line in joined or line in chosen for line in twins):
                    chosen = chosen + [line for line in twins if line not in chosen]
        else:
            paired = mirror if isinstance(mirror, Mirror) else None
            bridge = bridged_trunks(pending[0], joined or pending[1:], trunks, frame, under_caps, paired)
            if bridge is None:
                raise LayoutError(f"no trunk joins {net} in {pending[0].tier.name} to the rest of its net")
            bridges.append(bridge)
            if paired:
                bridges.append(paired.twin[id(bridge)])
            chosen = [pending[0], bridge, *trunks[-2 if paired else -1].lines]
        for line in chosen:
            if line in pending:
                pending.remove(line)
            if line not in joined:
                joined.append(line)
    return bridges


def route(lines, caps, frame, resistors=(), pairs=()):
    """Trunks for every net, the terminals of caps and resistors among its
    lines, the tightest nets first. The two nets of a pair are routed together
    as mirror images."""
    top, under_caps = Tier("caps", 0, []), Tier("bridges", 1, [])
    terminals = []
    for resistor in resistors:
        left, _, right, _ = resistor.cap.metal5
        for net, side in ((resistor.part.first, resistor.outward), (resistor.part.second, -resistor.outward)):
            end = resistor.end_x(side)
            low, high = (left + CAP_MARGIN, end) if side < 0 else (end, right - CAP_MARGIN)
            if high - low < 2 * TRUNK_HALF:
                raise LayoutError(f"{resistor.part.name}: at l = {resistor.part.length / 1000:g} um it leaves no "
                                  f"room for a trunk under {resistor.cap.part.name}")
            terminals.append(Line(net, top, "pin", points=[end], low=low, high=high, resistor=resistor))
    for cap in caps:
        left, _, right, _ = cap.metal5
        plate = Line(cap.part.bottom, top, "plate", low=left + 400, high=right - 400, cap=cap)
        low, high = cap.x - cap.part.width // 2 + TAB_HALF, cap.x + cap.part.width // 2 - TAB_HALF
        if low > high:
            low = high = cap.x
        terminals += [plate, Line(cap.part.top, top, "island", low=low, high=high, cap=cap)]
    by_net = {}
    for line in [*lines, *terminals]:
        by_net.setdefault(line.net, []).append(line)

    def tightness(net):
        ends = [line.high - line.low for line in by_net[net] if line.kind in TERMINALS]
        return (net in RAILS, min(ends, default=10**9), net)

    twins = {first: second for first, second in pairs}
    for first, second in pairs:
        for net in (first, second):
            if net not in by_net:
                raise LayoutError(f"the pair {first} and {second} has no line of {net}")
            for line in by_net[net]:
                line.paired = True
    trunks = []
    for net in sorted(by_net, key=tightness):
        if net in twins.values():
            continue
        if net in twins:
            mirror = Mirror(by_net[net], by_net[twins[net]], frame)
        else:
            mirror = None if net in RAILS or not pairs else Balance(by_net[net], frame)
        count = len(trunks)
        try:
            lines += join(net, by_net[net], trunks, frame, under_caps, mirror)
        except LayoutError:
            if net in twins or not pairs:
                raise

            # Route a net of its own at the plain pitch where the keep-out leaves it no way
            del trunks[count:]
            for line in by_net[net]:
                line.relaxed = True
            lines += join(net, by_net[net], trunks, frame, under_caps, mirror)
    lines += terminals
    return trunks


def stub_x(bar, goal):
    """Where a gate bar rises to its line: nearest the trunk, else its middle."""
    left, right = bar
    if right - left < 2 * TRUNK_HALF or goal is None:
        x = (left + right) // 2
    else:
        x = min(max(goal, left + TRUNK_HALF), right - TRUNK_HALF)
    return x - x % 5


def stretch(lines, trunks, frame):
    """Each line runs over its vias, to its trunks and out to its ring."""
    meets = {}
    for trunk in trunks:
        for line in trunk.lines:
            meets.setdefault(id(line), []).append(trunk.x)
    for line in lines:
        if line.kind not in ("track", "gate", "bridge", "pin"):
            continue
        xs = meets.get(id(line), [])
        if line.kind == "gate":
            line.points = [stub_x(bar, xs[0] if xs else None) for bar in line.bars]
        ends = [*line.points, *xs, *(frame[key] for key in line.reach)]
        line.low, line.high = min(ends) - LINE_END, max(ends) + LINE_END
        if line.high - line.low < LINE_LEAST:
            grow = (LINE_LEAST - line.high + line.low + 10) // 2
            line.low, line.high = line.low - grow, line.high + grow


# Places of the lines

def overlap(line, low, high):
    return not (line.high + LINE_SPACE <= low or high + LINE_SPACE <= line.low)


def balanced(line, right):
    """True for a line of a pair, or one centred on the axis, which keep the
    cell symmetric when they take their places before the others."""
    return right is not None and (line.paired or abs(line.low + line.high - right) <= MIRROR_SLACK)


def assign_tracks(lines, low, high, kept=(), keep=TRACK_PITCH, right=None):
    """Each line at the free offset nearest the centre line, those over the
    narrowest fingers first, and keep away from the lines already kept. Given
    the cell's width, the lines of pairs and the centred lines go first."""
    placed = []
    for line in sorted(lines, key=lambda line: (not balanced(line, right),
                                                min((row.width for row in line.rows), default=0),
                                                line.low - line.high)):
        blocked = [(other.slot - TRACK_PITCH, other.slot + TRACK_PITCH) for other in placed
                   if overlap(line, other.low, other.high)]
        blocked += [(other.slot - keep, other.slot + keep) for other in kept if overlap(line, other.low, other.high)]
        free = [offset for offset in [0, *(edge for pair in blocked for edge in pair)]
                if low <= offset <= high and not any(start < offset < stop for start, stop in blocked)]
        if not free:
            raise LayoutError(f"no room for the {line.net} track over the fingers of {line.tier.name}: "
                              f"widen the fingers or give the row fewer nets")
        line.slot = min(free, key=lambda offset: (abs(offset), offset))
        placed.append(line)


def assign_levels(lines, tier, right=None):
    """Gate lines of one side share a level where they do not overlap, the
    lines of pairs and the centred lines first."""
    for side in (1, -1):
        used = {}
        group = [line for line in lines if line.tier is tier and line.kind == "gate" and line.side == side]
        for line in sorted(group, key=lambda line: (not balanced(line, right), line.low - line.high)):
            level = 1
            while any(overlap(line, low, high) for low, high in used.get(level, [])):
                level += 1
            used.setdefault(level, []).append((line.low, line.high))
            line.slot = level
        tier.levels[side] = max(used, default=0)


def ota_plan(devices, passives):
    """Rows, caps, resistors, lines and trunks of the ota, placed."""
    tiers = ota_tiers(devices)
    if set(passives) != {"xcca", "xccb", "xrza", "xrzb"}:
        raise LayoutError(f"the ota plan places xcca, xccb, xrza and xrzb, and the netlist holds {sorted(passives)}")
    parts = [passives[name] for name in ("xcca", "xccb")]
    frame = place_columns(tiers, parts)
    right = frame["right"]
    frame["n_left"], frame["n_right"] = -(RING_INSIDE + RING // 2), right + RING_INSIDE + RING // 2
    well = RING + WELL_OVER_TAP + WELL_TO_TAP
    frame["p_left"], frame["p_right"] = frame["n_left"] - well, frame["n_right"] + well

    # Caps over the columns, the first one over the left
    caps = [Cap(parts[0], parts[0].width // 2 + CAP_MARGIN),
            Cap(parts[1], right - parts[1].width // 2 - CAP_MARGIN)]
    for cap in caps:
        cap.y = -CAP_MARGIN - cap.part.length // 2

    # Resistors under the lower edge of their caps, each outer end away from the axis
    resistors = []
    for cap, name, outward in zip(caps, ("xrza", "xrzb"), (-1, 1)):
        part = passives[name]
        if part.second != cap.part.top:
            raise LayoutError(f"{name} must end on the top plate {cap.part.top} of {cap.part.name}, "
                              f"and its second end is {part.second}")
        resistor = Turned(part, cap, outward)
        left, _, right, _ = cap.metal5
        if resistor.implant[0] < left or resistor.implant[2] > right:
            raise LayoutError(f"{name}: at l = {part.length / 1000:g} um it is longer than the plate of {cap.part.name}")
        resistors.append(resistor)

    # Routing
    lines = gather_lines(tiers, frame["right"], {net for pair in OTA_PAIRS for net in pair})
    reach_rings(lines, frame)
    trunks = route(lines, caps, frame, resistors, OTA_PAIRS)
    stretch(lines, trunks, frame)
    for tier in tiers:
        group = [line for line in lines if line.tier is tier and line.kind == "track"]
        for attempt in range(MORE_TRACKS + 1):
            try:
                assign_tracks(group, -tier.track_limit, tier.track_limit, right=frame["right"])
                break
            except LayoutError:
                if attempt == MORE_TRACKS:
                    raise
                tier.extra += TRACK_PITCH // 2
        assign_levels(lines, tier, frame["right"])
    bridges = [line for line in lines if line.kind == "bridge"]
    assign_tracks([line for line in bridges if line.paired], 0, 10**9)
    assign_tracks([line for line in bridges if not line.paired], 0, 10**9,
                  [line for line in bridges if line.paired], KEEP_OUT)

    # Heights, top down: bridges run under the caps, islands over the n-well
    for line in bridges:
        line.y = max(cap.metal5[1] for cap in caps) + BRIDGE_START + line.slot
        if line.y - 100 - LINE_SPACE < max(resistor.y for resistor in resistors) + STACK_PAD:
            raise LayoutError(f"the bridge of {line.net} runs into the resistors under the caps")
    nwell_top = min(cap.metal5[1] for cap in caps) - CAP_TO_WELL
    frame["n_top"] = nwell_top - WELL_OVER_TAP - RING // 2
    y = frame["n_top"] - RING // 2 - TIER_TO_RING
    for tier in (tier for tier in tiers if tier.well):
        tier.y = y - tier.extent(1)
        y = tier.extent(-1) - TIER_GAP
    frame["n_bottom"] = y + TIER_GAP - TIER_TO_RING - RING // 2
    nwell_bottom = frame["n_bottom"] - RING // 2 - WELL_OVER_TAP
    y = nwell_bottom - WELL_TO_NMOS
    for tier in (tier for tier in tiers if not tier.well):
        tier.y = y - tier.extent(1)
        y = tier.extent(-1) - TIER_GAP
    bottoms = [y + TIER_GAP]
    frame["p_top"] = RING_INSIDE + RING // 2
    frame["p_bottom"] = min(bottoms) - RING_INSIDE - RING // 2
    frame["nwell"] = (frame["n_left"] - RING // 2 - WELL_OVER_TAP, nwell_bottom,
                      frame["n_right"] + RING // 2 + WELL_OVER_TAP, nwell_top)
    for tier in tiers:
        for row in tier.rows:
            row.y = tier.y
    for line in lines:
        if line.kind == "track":
            line.y = line.tier.y + line.slot
        elif line.kind == "gate":
            line.y = line.tier.level_y(line.side, line.slot)
        elif line.kind == "plate":
            line.y = line.cap.metal5[1] + CAP_MARGIN // 2
        elif line.kind == "island":
            line.y = line.cap.island_y
        elif line.kind == "pin":
            line.y = line.resistor.y
    return Plan(tiers, lines, trunks, caps, frame, resistors)


# Tcl

def um(value):
    return f"{value / 1000:.3f}"


PROLOGUE = """\
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}
proc place_turned {cell x y} {
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent ${x}um ${y}um
}
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}
"""


class Script:
    def __init__(self):
        self.lines = []
        self.cells = {}

    def add(self, text):
        self.lines.append(text)

    def rect(self, layer, x1, y1, x2, y2):
        self.add(f"rect {layer} {um(min(x1, x2))} {um(min(y1, y2))} {um(max(x1, x2))} {um(max(y1, y2))}")

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def pin(self, name, layer, x, y):
        self.add(f"pin {name} {layer} {um(x - 100)} {um(y - 100)} {um(x + 100)} {um(y + 100)}")

    def generated(self, generator, values):
        """A cell of the kit's Magic generator, made once for each set of values."""
        key = (generator, tuple(values.items()))
        if key not in self.cells:
            name = f"cell{len(self.cells)}"
            words = " ".join(f"{parameter} {value}" for parameter, value in values.items())
            self.add(f"set {name} [magic::gencell_makecell sg13g2::{generator} {words}]")
            self.cells[key] = name
        return self.cells[key]

    def place(self, name, x, y, turned=False):
        self.add(f"{'place_turned' if turned else 'place'} ${name} {um(x)} {um(y)}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def draw_row(script, row):
    """Fingers from the generator, then the contacts and dummy ties it leaves to the writer."""
    for index, finger in enumerate(row.fingers):
        values = {"w": f"{row.width / 1000:g}", "l": f"{row.length / 1000:g}", "nf": 1, "m": 1,
                  "topc": int(finger.top), "botc": int(not finger.top), "viagate": 0,
                  "viasrc": 100, "viadrn": 100, "guard": 0, "doports": 0}
        cell = script.generated(f"sg13_lv_{row.model}", values)
        script.place(cell, row.gate_x(index), row.y + (CELL_SHIFT if finger.top else -CELL_SHIFT))

    # Narrow fingers: the generator's contact Metal2 is under the minimum area
    if row.width - 2 * STRIP_END < STRIP_LEAST:
        for index in range(len(row.contacts)):
            x = row.contact_x(index)
            script.rect("m2", x - 100, row.y - STRIP_LEAST // 2, x + 100, row.y + STRIP_LEAST // 2)

    # Dummy gates to their outer contact
    for index in sorted({0, len(row.fingers) - 1}):
        finger = row.fingers[index]
        if finger.device:
            continue
        side = 1 if finger.top else -1
        outer = row.contact_x(0 if index == 0 else len(row.fingers))
        gate, pad = row.gate_x(index), row.pad_y(side)
        script.rect("m1", min(outer - 150, gate - row.pad_half), pad - PAD_HALF_HEIGHT,
                    max(outer + 150, gate + row.pad_half), pad + PAD_HALF_HEIGHT)
        script.rect("m1", outer - 150, row.y + side * (row.width // 2 - 170), outer + 150,
                    pad + side * PAD_HALF_HEIGHT)


def draw_gate_line(script, line):
    """Metal1 bars over the gate contacts, each rising to a via stack on the line."""
    level = line.tier.level_y(line.side, line.slot)
    for (left, right), row, x in zip(line.bars, line.rows, line.points):
        pad = row.pad_y(line.side)
        script.rect("m1", left, pad - PAD_HALF_HEIGHT, right, pad + PAD_HALF_HEIGHT)
        script.rect("m1", x - 150, pad - line.side * PAD_HALF_HEIGHT, x + 150, level + line.side * 105)
        script.square("m2", x, level, STACK_PAD)
        script.square("via1", x, level, 100)
        script.square("via2", x, level, 100)
    script.rect("m3", line.low, line.y - 100, line.high, line.y + 100)


def draw_track(script, line):
    for x in line.points:
        script.square("via2", x, line.y, 100)
        row = next(row for row in line.rows if row.holds(x))
        inner = row.width // 2 - STRIP_END
        if abs(line.y - row.y) + VIA_CAP > inner:
            # Contact Metal2 lengthened to the via
            side = 1 if line.y > row.y else -1
            script.rect("m2", x - 100, row.y + side * (inner - 100), x + 100, line.y + side * VIA_CAP)
    script.rect("m3", line.low, line.y - 100, line.high, line.y + 100)


def draw_ring_ends(script, line, frame):
    for key in line.reach:
        script.square("m2", frame[key], line.y, STACK_PAD)
        script.square("via1", frame[key], line.y, 100)
        script.square("via2", frame[key], line.y, 100)


def draw_ring(script, left, bottom, right, top, diffusion, contact):
    """A tap ring on its centre line: diffusion and Metal1 the ring's width, a contact strip inside."""
    sides = ((left, bottom, right, bottom), (left, top, right, top),
             (left, bottom, left, top), (right, bottom, right, top))
    for x1, y1, x2, y2 in sides:
        script.rect(diffusion, x1 - RING // 2, y1 - RING // 2, x2 + RING // 2, y2 + RING // 2)
        script.rect("m1", x1 - RING // 2, y1 - RING // 2, x2 + RING // 2, y2 + RING // 2)
    for x1, y1, x2, y2 in sides:
        script.rect(contact, x1 - 80, y1 - 80, x2 + 80, y2 + 80)


def draw_terminal(script, line, x):
    """A via down from the bottom plate, or TopMetal1 from the top plate to a Metal5 island."""
    if line.kind == "plate":
        script.square("via4", x, line.y, 100)
        return
    cap, y = line.cap, line.y
    script.rect("m5", x - ISLAND_HALF, y - ISLAND_DROP, x + ISLAND_HALF, y + ISLAND_HALF)
    script.rect("m6", x - TAB_HALF, y - ISLAND_DROP, x + TAB_HALF, cap.y - cap.part.length // 2 + TAB_OVERLAP)
    script.square("via5", x, y, 310)
    script.square("via4", x, y - 500, 100)


def draw_resistor(script, resistor):
    values = {"w": f"{resistor.part.width / 1000:g}", "l": f"{resistor.part.length / 1000:g}", "m": 1, "nx": 1,
              "bar": 0, "guard": 0, "doports": 0}
    script.place(script.generated("rppd", values), resistor.cap.x, resistor.y, turned=True)

    # Widen the generator's Metal2 at the contacts to the minimum area (M2.d)
    for side in (-1, 1):
        script.square("m2", resistor.end_x(side), resistor.y, STACK_PAD)


def draw_pin(script, line):
    script.square("via2", line.points[0], line.y, 100)
    script.rect("m3", line.low, line.y - 100, line.high, line.y + 100)


def trunk_ends(trunk):
    ys = [line.y - 500 if line.kind == "island" else line.y for line in trunk.lines]
    return min(ys), max(ys)


def render_tcl(cell, sizing, gds):
    """The Magic script that draws the cell and writes its GDS to gds."""
    if cell != "ota":
        raise LayoutError(f"no layout plan for the cell {cell}")
    devices, passives = schematic(cell, sizing)
    plan = ota_plan(devices, passives)
    script = Script()
    script.add(f"# {cell}: drawn by gurds.layout with the kit's Magic device generators")
    script.add(PROLOGUE)
    script.add("drc off")
    script.add(f"cellname create {cell}")
    script.add(f"load {cell}")

    # Devices, the resistors first: placed after cells on a 5 nm grid, the
    # rppd generator drew a 4.4 um body 4.3 um long
    for resistor in plan.resistors:
        draw_resistor(script, resistor)
    for tier in plan.tiers:
        for row in tier.rows:
            draw_row(script, row)
    for cap in plan.caps:
        values = {"w": f"{cap.part.width / 1000:g}", "l": f"{cap.part.length / 1000:g}", "doports": 0}
        script.place(script.generated("cap_cmim", values), cap.x, cap.y)

    # Wiring
    for line in plan.lines:
        if line.kind == "track":
            draw_track(script, line)
        elif line.kind == "gate":
            draw_gate_line(script, line)
        elif line.kind == "bridge":
            script.rect("m3", line.low, line.y - 100, line.high, line.y + 100)
        elif line.kind == "pin":
            draw_pin(script, line)
        draw_ring_ends(script, line, plan.frame)
    for trunk in plan.trunks:
        low, high = trunk_ends(trunk)
        script.rect("m4", trunk.x - TRUNK_HALF, low - 150, trunk.x + TRUNK_HALF, high + 150)
        for line in trunk.lines:
            if line.kind in ("plate", "island"):
                draw_terminal(script, line, trunk.x)
            else:
                script.square("via3", trunk.x, line.y, 100)

    # Wells and rings
    frame = plan.frame
    script.rect("nwell", *frame["nwell"])
    draw_ring(script, frame["n_left"], frame["n_bottom"], frame["n_right"], frame["n_top"], "nsd", "nsc")
    draw_ring(script, frame["p_left"], frame["p_bottom"], frame["p_right"], frame["p_top"], "psd", "psc")

    # Ports
    for name in netlist.CELL_PORTS[cell]:
        if name in RAILS:
            ring = RAILS[name]
            script.pin(name, "m1", (frame[f"{ring}_left"] + frame[f"{ring}_right"]) // 2, frame[f"{ring}_bottom"])
            continue
        line = next((line for line in plan.lines if line.net == name and line.kind in ("track", "gate")), None)
        if line is None:
            raise LayoutError(f"{cell}: the port {name} has no wire to label")
        middle = (line.low + line.high) // 2
        script.pin(name, "m3", middle - middle % 5, line.y)

    script.add("select top cell")
    script.add(f"gds write {gds}")
    script.add('puts "GDS WRITTEN"')
    return (f"if {{[catch {{\n{script.text()}}} problem]}} {{\n    puts \"LAYOUT FAILED: $problem\"\n}}\n"
            "quit -noprompt\n")


def write_tcl(cell, sizing, path, gds=None):
    """Write the Magic script of the cell, its GDS going to build/gds/CELL.gds unless given."""
    path = Path(path)
    gds = Path(gds or ROOT / "build/gds" / f"{cell}.gds").resolve()
    text = render_tcl(cell, sizing, gds)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path, gds


# Magic

def magic_setup():
    """Magic on PATH and the kit's rc file for it, or a LayoutError naming what is missing."""
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH, and the layouts are drawn with it")
    if shutil.which("klayout") is None:
        raise LayoutError("klayout is not on PATH, and it adds the EXTBlock that Magic leaves out")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MAGICRC
    if not rcfile.is_file():
        raise LayoutError(f"no Magic set-up of the kit at {rcfile}; set PDK_ROOT")
    return rcfile


def run_magic(script, gds, log=None):
    """Run Magic in batch on the script; fail loudly unless it wrote the GDS."""
    # Check Magic before the older GDS is deleted, so a missing tool keeps it
    rcfile = magic_setup()
    script, gds = Path(script).resolve(), Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.unlink(missing_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]
    result = subprocess.run(command, cwd=script.parent, stdin=subprocess.DEVNULL, capture_output=True,
                            text=True)
    log = Path(log) if log else script.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    failed = re.search(r"^LAYOUT FAILED: .*$", result.stdout, re.M)
    if result.returncode != 0 or failed or "GDS WRITTEN" not in result.stdout or not gds.is_file():
        reason = failed.group(0) if failed else f"exit code {result.returncode}"
        raise LayoutError(f"Magic did not write {gds}: {reason}; see {log}")
    return gds


def mark_resistors(gds, lengths):
    """Add EXTBlock over every poly resistor of the GDS with KLayout; fail unless it finds
    exactly the bodies of the given lengths in nm."""
    if shutil.which("klayout") is None:
        raise LayoutError("klayout is not on PATH, and it adds the EXTBlock that Magic leaves out")
    command = ["klayout", "-b", "-r", str(ROOT / "klayout/extblock.py"), "-rd", f"gds={Path(gds).resolve()}"]
    result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    found = re.findall(r"^EXTBLOCK (\d+)$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1:
        raise LayoutError(f"KLayout did not mark the resistors of {gds} (exit code {result.returncode}): "
                          f"{(result.stdout + result.stderr).strip()[-300:]}")
    drawn = sorted(int(length) for length in re.findall(r"^BODY (\d+)$", result.stdout, re.M))
    if int(found[0]) != len(lengths) or drawn != sorted(lengths):
        raise LayoutError(f"{gds}: KLayout found poly resistors of {drawn} nm, and the schematic has "
                          f"{sorted(lengths)} nm")
    return gds


def resistor_lengths(cell, sizing):
    return [part.length for part in schematic(cell, sizing)[1].values() if isinstance(part, Resistor)]


def finish(cell, sizing, script, gds):
    """Run Magic on the script, then mark the resistors of the GDS that it wrote."""
    return mark_resistors(run_magic(script, gds), resistor_lengths(cell, sizing))


def build(cell, sizing, folder=None):
    """Write build/magic/CELL.tcl, run Magic on it and mark its resistors; returns the GDS path."""
    folder = Path(folder) if folder else ROOT / "build/magic"
    script, gds = write_tcl(cell, sizing, folder / f"{cell}.tcl")
    return finish(cell, sizing, script, gds)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gurds.layout", description="Draw cells with Magic")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--sizing", default=str(ROOT / "designs/frontend/sizing.toml"))
    args = parser.parse_args(argv)
    try:
        # Check every output before Magic runs
        for cell in args.cells:
            for path in (ROOT / "build/magic" / f"{cell}.tcl", ROOT / "build/magic" / f"{cell}.log",
                         ROOT / "build/gds" / f"{cell}.gds"):
                check_file(path, "the layout")
        data = sizing_reader.load(args.sizing)
        for cell in args.cells:
            print(f"wrote {build(cell, data)}")
    except (sizing_reader.SizingError, LayoutError, OutputError, OSError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
