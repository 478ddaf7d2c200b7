"""Transient waveforms"""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from gurds import spice

# Lobes smaller than this fraction of the overshoot are taken as the settling
# tail (slow doublets and solver noise), not as ringing
FLOOR = 0.01
MINIMUM_POINTS = 10


class TransientError(RuntimeError):
    pass


class Kick(NamedTuple):
    """Overshoot in the unit of the waveform, ringing frequency in Hz and 1/e
    decay time of its envelope in s. An overdamped response has None for the
    last two, and the reason."""
    overshoot: float
    ring_hz: float | None
    decay_s: float | None
    reason: str | None


def checked(time, value, source="the waveform"):
    """Time and value as arrays, which must be finite, of one length and in time order."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise TransientError(f"{source}: time and value are not two vectors of one length")
    if len(time) < MINIMUM_POINTS:
        raise TransientError(f"{source}: {len(time)} points, fewer than {MINIMUM_POINTS}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise TransientError(f"{source}: the waveform holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise TransientError(f"{source}: time does not rise at every point")
    return time, value


def read_waveform(path, name):
    """Time and one vector of a file that wrdata wrote with wr_singlescale and wr_vecnames."""
    rows = spice.read_wrdata(path, ("time", name), TransientError, "no such waveform file",
                             row_words="a time and a value", finite=False)
    if not rows:
        raise TransientError(f"{path}: no rows")
    time, value = np.array(rows).T
    return checked(time, value, path)


def window(time, value, start, stop, source="the waveform"):
    """The part of a waveform from start on, which must run at least until stop."""
    time, value = checked(time, value, source)
    if time[0] > start or time[-1] < stop:
        raise TransientError(f"{source}: the record runs from {time[0]:.4g} s to {time[-1]:.4g} s, "
                             f"not over {start:.4g} s to {stop:.4g} s")
    after = time >= start
    return checked(time[after], value[after], source)


def kick(time, value, final, floor=FLOOR, source="the waveform"):
    """Overshoot, ringing frequency and decay time of a response after an edge.

    The deviation from the final value is split into lobes at its zero
    crossings, and the overshoot is the largest deviation. Ringing is read on
    the lobes from the one that holds the overshoot up to the first lobe under
    floor times the overshoot. Its frequency comes from the spacing of their
    peaks, which lie half a period apart, and its decay time from a
    straight-line fit of the logarithm of the peaks against time. A response
    with no such lobe after the overshoot is overdamped, and its frequency and
    decay time are None with the reason."""
    time, value = checked(time, value, source)
    if isinstance(final, bool) or not isinstance(final, (int, float)) or not math.isfinite(final):
        raise TransientError(f"{source}: final value {final!r} is not a finite number")
    deviation = value - final

    # Split into lobes at the sign changes
    positive = deviation >= 0
    changes = np.flatnonzero(positive[1:] != positive[:-1])
    bounds = np.concatenate(([0], changes + 1, [len(deviation)]))
    peaks = np.array([start + np.argmax(np.abs(deviation[start:end]))
                      for start, end in zip(bounds[:-1], bounds[1:])])
    heights = np.abs(deviation[peaks])
    overshoot = float(heights.max())
    if overshoot == 0:
        raise TransientError(f"{source}: the waveform never leaves its final value")

    # Take the lobes from the overshoot down to the floor
    first = int(np.argmax(heights))
    last = first
    while last + 1 < len(heights) and heights[last + 1] >= floor * overshoot:
        last += 1
    if last == len(heights) - 1 and last > first:
        raise TransientError(f"{source}: the record ends while the response still rings above "
                             f"{floor:g} of its overshoot")
    if last == first:
        return Kick(overshoot, None, None, f"no lobe after the overshoot reaches {floor:g} of it, so the "
                                           "response is overdamped and has no ringing to measure")

    # Fit the peaks
    times, logs = time[peaks[first:last + 1]], np.log(heights[first:last + 1])
    ring = (last - first) / (2 * (times[-1] - times[0]))
    slope = np.polyfit(times, logs, 1)[0]
    if slope >= 0:
        raise TransientError(f"{source}: the ringing does not decay")
    return Kick(overshoot, float(ring), float(-1 / slope), None)


def step_kick(folder, figures, settle_s=100e-9):
    """The phase-1 kick of an ota_step run, from the waveform it wrote in its folder."""
    path = Path(folder) / "vod.txt"
    time, vod = read_waveform(path, "vod")
    edge = figures["phase1_edge"]
    time, vod = window(time, vod, edge, edge + settle_s, path)
    found = kick(time, vod, figures["phase1_vod_final"], source=path)

    # Check the file against the overshoot that ngspice measured in the same run
    if abs(1e3 * found.overshoot - figures["overshoot_mv"]) > 0.01 * figures["overshoot_mv"]:
        raise TransientError(f"{path}: overshoot {1e3 * found.overshoot:.4g} mV, where the run measured "
                             f"{figures['overshoot_mv']:.4g} mV")
    return found
