"""Mirror symmetry of differential nets"""

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gurds import ROOT

DEFAULT_NETLIST = ROOT / "build/extracted/ota.spice"
DEFAULT_PAIRS = (("inp", "inn"), ("fa", "fb"), ("o1a", "o1b"), ("outp", "outn"), ("mza", "mzb"))
RELATIVE_LIMIT = 0.10
RESISTANCE_FLOOR_OHM = 50.0
CAPACITANCE_FLOOR_F = 0.5e-15

# A value is a number, an optional scale and an optional unit (10, 1.5e-15, 2.2k, 3meg, 4.7pF, 12kohm)
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?(ohms?|f)?", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
# Terminal count of the primitive devices, other than X
DEVICE_NODES = {"m": 4, "d": 2}


class SymmetryError(ValueError):
    pass


@dataclass
class Extraction:
    source: str
    ports: set = field(default_factory=set)
    device_nodes: set = field(default_factory=set)
    segments: list = field(default_factory=list)
    coupling: dict = field(default_factory=lambda: defaultdict(lambda: defaultdict(float)))

    def nets(self):
        nodes = set(self.device_nodes)
        for first, second, _ in self.segments:
            nodes.update((first, second))
        return {net_of(node) for node in nodes} | set(self.coupling)


@dataclass
class Figure:
    pair: str
    name: str
    unit: str
    first: float
    second: float
    difference: float
    limit: float
    judged: bool = True

    @property
    def passed(self):
        return not self.judged or self.difference <= self.limit

    @property
    def share_of_limit(self):
        return self.difference / self.limit


def net_of(node):
    return node.split("__", 1)[0]


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    number, scale, _ = match.groups()
    return float(number) * (SCALES[scale.lower()] if scale else 1.0)


def logical_lines(text):
    """Lines with their first line number, continuations joined and comments dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1][1] += " " + stripped[1:]
        else:
            joined.append([number, stripped])
    return joined


def two_node_element(words, where, kind):
    # Refuse parameters, because a multiplier such as m=2 would go uncounted
    if len(words) >= 4 and "=" not in "".join(words[1:4]) and words[4:] and all("=" in word for word in words[4:]):
        raise SymmetryError(f"{where}: {words[0]} carries parameters ({' '.join(words[4:])}), which are not read")
    if len(words) != 4 or "=" in "".join(words[1:4]):
        raise SymmetryError(f"{where}: a {kind} line needs two nodes and one value: {' '.join(words)}")
    try:
        amount = value(words[3])
    except ValueError:
        raise SymmetryError(f"{where}: {words[0]} has an unreadable value {words[3]!r}") from None
    return words[1], words[2], amount


def parse(text, source="netlist"):
    extraction = Extraction(source=str(source))
    for number, line in logical_lines(text):
        words = line.split()
        letter = words[0][0].lower()
        where = f"{source}:{number}"

        # Take the ports of the cell
        if words[0].lower() == ".subckt":
            extraction.ports.update(words[2:])
            continue
        if letter == ".":
            continue

        # Keep each wire resistance inside one net
        if letter == "r":
            if words[0].lower().startswith("rfloat"):
                continue
            first, second, ohm = two_node_element(words, where, "resistor")
            if not ohm > 0:
                raise SymmetryError(f"{where}: {words[0]} has a resistance of {words[3]}, which is not positive")
            if net_of(first) != net_of(second):
                raise SymmetryError(f"{where}: {words[0]} joins net {net_of(first)} to net {net_of(second)}")
            extraction.segments.append((first, second, ohm))
            continue

        # Sum the wire capacitance between two nets. A capacitor inside one net is shorted by
        # its own wire, so it is dropped.
        if letter == "c":
            first, second, farad = two_node_element(words, where, "capacitor")
            if farad < 0:
                raise SymmetryError(f"{where}: {words[0]} has a negative capacitance {words[3]}")
            one, other = net_of(first), net_of(second)
            if one != other:
                extraction.coupling[one][other] += farad
                extraction.coupling[other][one] += farad
            continue

        # Collect the device terminals
        if letter == "x":
            model = max(index for index, word in enumerate(words) if "=" not in word)
            nodes = words[1:model]
        elif letter in DEVICE_NODES:
            nodes = words[1:1 + DEVICE_NODES[letter]]
            if len(nodes) < DEVICE_NODES[letter] or any("=" in node for node in nodes):
                nodes = []
        else:
            raise SymmetryError(f"{where}: element {words[0]} is of a kind that the check does not read")
        if not nodes:
            raise SymmetryError(f"{where}: device {words[0]} has no nodes")
        extraction.device_nodes.update(nodes)

    if not extraction.device_nodes and not extraction.segments and not extraction.coupling:
        raise SymmetryError(f"{source}: holds no device, resistor or capacitor")
    return extraction


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SymmetryError(f"cannot read {path}: {error.strerror or error}") from None
    if not text.strip():
        raise SymmetryError(f"{path} is empty")
    return parse(text, path)


def parse_pairs(text):
    pairs = []
    for item in text.split(","):
        names = [name.strip() for name in item.split(":")]
        if len(names) != 2 or not all(names) or names[0] == names[1]:
            raise SymmetryError(f"pair {item.strip()!r} is not written as two different nets, as in inp:inn")
        pairs.append(tuple(names))
    named = [name for pair in pairs for name in pair]
    doubled = sorted({name for name in named if named.count(name) > 1})
    if doubled:
        raise SymmetryError(f"net {', '.join(doubled)} is in more than one pair")
    return pairs


def mirror_map(pairs):
    mapping = {}
    for first, second in pairs:
        mapping[first], mapping[second] = second, first
    return mapping


def judge(pair, name, unit, first, second, floor, judged=True):
    # Take the relative limit of the larger value, so the verdict does not depend on the order
    larger = max(abs(first), abs(second))
    return Figure(pair, name, unit, first, second, abs(first - second), max(RELATIVE_LIMIT * larger, floor), judged)


def path_resistance(segments, terminals):
    """Largest effective resistance between any two terminals of one net's resistor network."""
    return effective_resistances(segments, terminals)[0]


def effective_resistances(segments, terminals):
    """Largest and mean effective resistance over every two terminals of one net's resistor network."""
    terminals = sorted(terminals)
    if len(terminals) < 2:
        return 0.0, 0.0
    nodes = sorted({node for first, second, _ in segments for node in (first, second)} | set(terminals))
    index = {node: position for position, node in enumerate(nodes)}

    # Group the nodes into connected pieces
    parent = list(range(len(nodes)))

    def root(position):
        while parent[position] != position:
            parent[position] = parent[parent[position]]
            position = parent[position]
        return position

    for first, second, _ in segments:
        parent[root(index[first])] = root(index[second])
    pieces = {root(index[node]) for node in terminals}
    if len(pieces) > 1:
        apart = [min(node for node in terminals if root(index[node]) == piece) for piece in sorted(pieces)]
        raise SymmetryError(f"net {net_of(terminals[0])} is open: no wire resistance joins "
                            f"{' and '.join(apart[:2])}")

    # Build the Laplacian of the piece that holds the terminals
    piece = pieces.pop()
    kept = [node for node in nodes if root(index[node]) == piece]
    local = {node: position for position, node in enumerate(kept)}
    laplacian = np.zeros((len(kept), len(kept)))
    for first, second, ohm in segments:
        if first not in local or first == second:
            continue
        i, j = local[first], local[second]
        laplacian[i, i] += 1 / ohm
        laplacian[j, j] += 1 / ohm
        laplacian[i, j] -= 1 / ohm
        laplacian[j, i] -= 1 / ohm

    # Ground the first terminal and invert the rest
    ground = local[terminals[0]]
    others = [position for position in range(len(kept)) if position != ground]
    inverse = np.zeros((len(kept), len(kept)))
    inverse[np.ix_(others, others)] = np.linalg.inv(laplacian[np.ix_(others, others)])
    chosen = [local[node] for node in terminals]
    diagonal = np.diag(inverse)[chosen]
    resistance = diagonal[:, None] + diagonal[None, :] - 2 * inverse[np.ix_(chosen, chosen)]
    upper = resistance[np.triu_indices(len(chosen), 1)]
    return float(upper.max()), float(upper.mean())


def net_resistance(extraction, net):
    segments = [segment for segment in extraction.segments if net_of(segment[0]) == net]
    nodes = set(extraction.device_nodes) | {node for first, second, _ in segments for node in (first, second)}
    terminals = {node for node in nodes if net_of(node) == net
                 and (node in extraction.device_nodes or "label" in node[len(net):]
                      or (node == net and net in extraction.ports))}
    return (sum(ohm for _, _, ohm in segments), *effective_resistances(segments, terminals))


def pair_figures(extraction, pairs):
    present = extraction.nets()
    for pair in pairs:
        for net in pair:
            if net not in present:
                raise SymmetryError(f"net {net} of pair {':'.join(pair)} is not in {extraction.source}")
    mirror = mirror_map(pairs)

    figures = []
    for first, second in pairs:
        label = f"{first}:{second}"
        first_sum, first_path, first_mean = net_resistance(extraction, first)
        second_sum, second_path, second_mean = net_resistance(extraction, second)

        # Report the sum only: Magic meshes the diffusion under shared contacts
        # differently in two mirrored nets, so the sum moves with the mesh
        figures.append(judge(label, "wire resistance sum", "ohm", first_sum, second_sum, RESISTANCE_FLOOR_OHM,
                             judged=False))
        figures.append(judge(label, "path resistance", "ohm", first_path, second_path, RESISTANCE_FLOOR_OHM))
        figures.append(judge(label, "mean path resistance", "ohm", first_mean, second_mean, RESISTANCE_FLOOR_OHM))

        # Compare first to each net X with second to the mirror of X
        first_to, second_to = extraction.coupling.get(first, {}), extraction.coupling.get(second, {})
        figures.append(judge(label, "total capacitance", "F", sum(first_to.values()), sum(second_to.values()),
                             CAPACITANCE_FLOOR_F))
        others = set(first_to) | {mirror.get(net, net) for net in second_to}
        rows = []
        for other in others:
            image = mirror.get(other, other)
            name = f"C to {other}" if image == other else f"C to {other} / {image}"
            rows.append(judge(label, name, "F", first_to.get(other, 0.0), second_to.get(image, 0.0),
                              CAPACITANCE_FLOOR_F))
        rows.sort(key=lambda figure: (-max(figure.first, figure.second), figure.name))
        figures.extend(rows)
    return figures


def shown(number, unit):
    return f"{number * 1e15:.3f}" if unit == "F" else f"{number:.1f}"


def table(figures):
    header = ("pair", "figure", "a", "b", "difference", "limit", "verdict")
    rows = [header]
    for figure in figures:
        unit = "fF" if figure.unit == "F" else "ohm"
        rows.append((figure.pair, f"{figure.name} ({unit})", shown(figure.first, figure.unit),
                     shown(figure.second, figure.unit), shown(figure.difference, figure.unit),
                     shown(figure.limit, figure.unit),
                     "reported" if not figure.judged else "pass" if figure.passed else "FAIL"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    lines = []
    for row in rows:
        cells = [cell.ljust(width) if column < 2 else cell.rjust(width)
                 for column, (cell, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gurds.symmetry")
    parser.add_argument("--netlist", default=DEFAULT_NETLIST, help="netlist extracted by Magic")
    parser.add_argument("--pairs", default=",".join(f"{a}:{b}" for a, b in DEFAULT_PAIRS),
                        help="differential pairs of nets, as inp:inn,fa:fb")
    args = parser.parse_args(argv)

    try:
        pairs = parse_pairs(args.pairs)
        figures = pair_figures(read(args.netlist), pairs)
    except SymmetryError as error:
        print(f"gurds.symmetry: {error}", file=sys.stderr)
        return 1

    print(f"gurds.symmetry: {args.netlist}")
    print(table(figures))

    # Name the failing figures, the worst first
    failing = sorted((figure for figure in figures if not figure.passed), key=lambda figure: -figure.share_of_limit)
    for figure in failing:
        unit = "fF" if figure.unit == "F" else "ohm"
        print(f"gurds.symmetry: FAIL {figure.pair} {figure.name}: {shown(figure.first, figure.unit)} against "
              f"{shown(figure.second, figure.unit)} {unit}, limit {shown(figure.limit, figure.unit)} {unit}",
              file=sys.stderr)
    print(f"gurds.symmetry: {len(figures) - len(failing)} of {len(figures)} figures pass")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
