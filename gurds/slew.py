"""Slew rate of the ota outputs"""

import math
from pathlib import Path

import numpy as np

from gurds import characterize, spice

STEP_V = 0.6
# The slewing segment of an edge ends where the slope has fallen to half its
# peak. A slewing output holds its peak slope until the loop turns linear, and
# a single pole then halves it within 0.7 time constants, so the segment ends
# just past the knee and before the slow settling tail of the ota. Its slope is
# read between 20 % and 80 % of its span, away from the rounded start after the
# kick and from the knee.
FRACTION = 0.5
LOW, HIGH = 0.2, 0.8
MINIMUM_POINTS = 5
# An edge whose segment moves less than this is taken as no edge, because the
# slope of a flat record is rounding noise that has a peak of its own
MINIMUM_SPAN_V = 1e-3
COLUMNS = ("v(outp)", "v(outn)", "vod")
NAMES = ("outp", "outn", "vod")
# The charge packet of the step drives outp and vod down and outn up, and the
# packet taken back reverses them
EDGES = {"step_on": {"outp": -1, "outn": 1, "vod": -1},
         "step_off": {"outp": 1, "outn": -1, "vod": 1}}


class SlewError(RuntimeError):
    pass


def edge_name(sense):
    return "rise" if sense > 0 else "fall"


def read_record(path, columns=COLUMNS):
    """Time and each column of a file that wrdata wrote with wr_singlescale and wr_vecnames."""
    figure = "slew rates of " + ", ".join(columns)
    rows = spice.read_wrdata(path, ("time", *columns), SlewError, "no waveform file", f", so no {figure}",
                             f"a time and {len(columns)} finite values")
    if len(rows) < MINIMUM_POINTS:
        raise SlewError(f"{path}: {len(rows)} rows, fewer than {MINIMUM_POINTS}, so no {figure}")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise SlewError(f"{path}: time does not rise at every row, so no {figure}")
    return table[:, 0], dict(zip(columns, table[:, 1:].T))


def crossing(time, value, level):
    """First time at which a monotonic stretch of the waveform reaches a level.

    A level at the end of the stretch can lie an ulp beyond its last value, and
    is then taken as reached there."""
    reached = np.flatnonzero((value - level) * np.sign(value[-1] - value[0]) >= 0)
    if not len(reached):
        return float(time[-1])
    index = int(reached[0])
    if index == 0:
        return float(time[0])
    fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def segment(time, value, sense, start, stop=math.inf, source="the waveform", figure="slew rate"):
    """Indices of the first and last point of the slewing segment of one edge.

    The edge starts at the step (start), or after the kick that the step
    couples to the output, at the last point before the steepest slope where
    the output still moves against the edge. It ends at the first point after
    the steepest slope where the slope has fallen to FRACTION of it."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if len(inside) < MINIMUM_POINTS:
        raise SlewError(f"{source}: {figure}: the record holds {len(inside)} points after the step at "
                        f"{start * 1e9:.4g} ns, fewer than {MINIMUM_POINTS}")
    first = inside[0]
    slope = sense * np.gradient(value[first:inside[-1] + 1], time[first:inside[-1] + 1])
    peak = int(np.argmax(slope))
    if slope[peak] <= 0:
        raise SlewError(f"{source}: {figure}: the output never moves to {edge_name(sense)} after the step at "
                        f"{start * 1e9:.4g} ns, so the edge has no slewing segment")

    # Find where the edge leaves the kick and where the slope has halved
    against = np.flatnonzero(slope[:peak] <= 0)
    begin = int(against[-1]) if len(against) else 0
    below = np.flatnonzero(slope[peak:] <= FRACTION * slope[peak])
    if not len(below):
        raise SlewError(f"{source}: {figure}: the record ends at {time[inside[-1]] * 1e9:.4g} ns, before the "
                        f"slope falls to {FRACTION:g} of its peak, so before the slewing segment ends")
    return first + begin, first + peak + int(below[0])


def edge_slope(time, value, sense, start, stop=math.inf, source="the waveform", figure="slew rate"):
    """Slope in V/us between LOW and HIGH of the span of the slewing segment."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    begin, end = segment(time, value, sense, start, stop, source, figure)
    span = value[end] - value[begin]
    if sense * span < MINIMUM_SPAN_V:
        raise SlewError(f"{source}: {figure}: the output moves {abs(1e3 * span):.3g} mV, not 1 mV or more, to {edge_name(sense)} "
                        f"after the step at {start * 1e9:.4g} ns, so the edge has no slewing segment")
    low, high = value[begin] + LOW * span, value[begin] + HIGH * span
    stretch = slice(begin, end + 1)
    early, late = crossing(time[stretch], value[stretch], low), crossing(time[stretch], value[stretch], high)

    # Check that the stretch is resolved by enough points
    points = int(np.count_nonzero((time >= early) & (time <= late)))
    if points < MINIMUM_POINTS:
        raise SlewError(f"{source}: {figure}: {points} points between {LOW:.0%} and {HIGH:.0%} of the segment, "
                        f"fewer than {MINIMUM_POINTS}, so the edge has no slewing segment to read")
    return float((high - low) / (late - early) / 1e6)


def slopes(path, steps, stop, columns=COLUMNS, names=NAMES, edges=EDGES):
    """Slope in V/us of each output on each edge of an ota_slew record, keyed by output and edge."""
    time, record = read_record(path, columns)
    if time[-1] < stop * (1 - 1e-6):
        raise SlewError(f"{path}: slew rates: the record ends at {time[-1] * 1e9:.4g} ns, before the bench's "
                        f"stop at {stop * 1e9:.4g} ns")
    bounds = [*steps.values(), stop]
    found = {}
    for (step, start), end in zip(steps.items(), bounds[1:]):
        for column, name in zip(columns, names):
            sense = edges[step][name]
            figure = f"{name} {edge_name(sense)} slew rate"
            found[name, edge_name(sense)] = edge_slope(time, record[column], sense, start, end, path, figure)
    return found


def run(corner, netlist, data, folder, step_v=STEP_V):
    """Render, run and read ota_slew at one corner."""
    text = characterize.deck("ota_slew.sp.j2", corner, netlist, step_v=step_v, **spice.bench_values(data))
    _, figures = characterize.simulate(text, folder)
    steps = {"step_on": figures["step_on"], "step_off": figures["step_off"]}
    return slopes(Path(folder) / "slew.txt", steps, figures["step_stop"])
