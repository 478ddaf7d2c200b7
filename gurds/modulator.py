"""Behavioural second-order loop"""

import bisect
import math
from dataclasses import dataclass

import numpy as np

from gurds import theory

LEVELS = tuple((2 * k - 7) / 7 for k in range(8))
THRESHOLDS = tuple((2 * k - 6) / 7 for k in range(7))


class ModulatorError(ValueError):
    pass


@dataclass(frozen=True)
class Record:
    """Samples of one run, in units of VREF, with the states as they were when each code was taken."""
    input: np.ndarray
    output: np.ndarray
    codes: np.ndarray | None
    v1: np.ndarray
    v2: np.ndarray


@dataclass(frozen=True)
class Modulator:
    """The loop of the paper's section 2, with each error source off by default.

    gain1 and gain2 are the OTA DC gains of the two integrators (eq. 3.4), and mismatch1
    and mismatch2 the Cs/Ci errors epsilon of eq. 3.5.
    """
    gain1: float = math.inf
    gain2: float = math.inf
    mismatch1: float = 0.0
    mismatch2: float = 0.0
    ratio1: float = theory.RATIO1
    ratio2: float = theory.RATIO2

    def coefficients(self):
        try:
            first = theory.integrator(self.ratio1, self.gain1, self.mismatch1)
            second = theory.integrator(self.ratio2, self.gain2, self.mismatch2)
        except theory.TheoryError as error:
            raise ModulatorError(str(error)) from None
        return first, second

    def transfer_functions(self):
        return theory.transfer_functions(*self.coefficients())

    def run(self, x, inject=None, quantizer=True):
        """Run the loop on input x, with errors added at nodes 1 to 4 of the paper's Figure 2.1.

        Node 1 is the input of integrator 1, node 2 the input of integrator 2, node 3 the
        quantizer input and node 4 the fed-back DAC level. Without the quantizer the loop is
        linear, and its output is the quantizer input itself.
        """
        x = _samples("input", x)
        count = len(x)
        errors = {node: np.zeros(count) for node in theory.NODES}
        for node, values in (inject or {}).items():
            if node not in errors:
                raise ModulatorError(f"node {node!r} is not one of 1 to 4")
            values = _samples(f"error at node {node}", values)
            if len(values) != count:
                raise ModulatorError(f"error at node {node} has {len(values)} samples, the input {count}")
            errors[node] = values
        (g1, p1), (g2, p2) = self.coefficients()

        # Plain floats in lists: the sample loop is the model's whole cost
        samples = x.tolist()
        e1, e2, e3, e4 = (errors[node].tolist() for node in theory.NODES)
        output = [0.0] * count
        codes = [0] * count
        state1 = [0.0] * count
        state2 = [0.0] * count
        levels, thresholds, find = LEVELS, THRESHOLDS, bisect.bisect_right
        v1 = v2 = 0.0
        for n in range(count):
            state1[n] = v1
            state2[n] = v2
            if quantizer:
                code = find(thresholds, v2 + e3[n])
                codes[n] = code
                y = levels[code]
            else:
                y = v2 + e3[n]
            output[n] = y
            feedback = y + e4[n]
            v2 = p2 * v2 + g2 * (v1 + e2[n] - feedback)
            v1 = p1 * v1 + g1 * (samples[n] + e1[n] - feedback)

        return Record(input=x, output=np.array(output), codes=np.array(codes, dtype=np.int8) if quantizer else None,
                      v1=np.array(state1), v2=np.array(state2))


def _samples(name, values):
    if values is None:
        raise ModulatorError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModulatorError(f"{name} is not a record of numbers") from None
    if array.ndim != 1 or len(array) == 0:
        raise ModulatorError(f"{name} is not a one-dimensional record of samples")
    bad = np.flatnonzero(~np.isfinite(array))
    if len(bad):
        raise ModulatorError(f"{name} holds a non-finite sample at index {bad[0]}")
    return array


def tone(amplitude, cycles, points):
    """A coherent sine in units of VREF."""
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points)
