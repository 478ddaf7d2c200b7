"""Behavioural second-order loop"""

import bisect
import math
from dataclasses import dataclass

import numpy as np

from gurds import theory

LEVELS = tuple((2 * k - 7) / 7 for k in range(8))
THRESHOLDS = tuple((2 * k - 6) / 7 for k in range(7))
UNITS = 7
SELECTIONS = ("dwa", "fixed")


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
class DieRecords:
    """Codes of one run on each of several dies, with the largest state magnitude of each die."""
    dies: tuple
    codes: np.ndarray
    peak1: np.ndarray
    peak2: np.ndarray


@dataclass(frozen=True)
class Modulator:
    """The loop of the paper's section 2, with each error source off by default.

    Voltages are differential. cs1 and cs2 are the sampling capacitances of one half circuit
    (F), ota_rms1 and ota_rms2 the OTA noise sampled on the summing node at the end of phase 2
    (V rms, taken to the integrator input with a gain of 1), slew1 and slew2
    the slew rate of each output (V/s) and tau1 and tau2 the closed-loop time constants (s)
    of eq. 3.3. clip1, clip2 and clip_quantizer are ranges in units of VREF. unit_area (um2)
    draws the errors of the seven DAC units of every half circuit from the kit's sigma, and
    unit_errors gives them instead, as [integrator][half circuit][unit].
    """
    gain1: float = math.inf
    gain2: float = math.inf
    mismatch1: float = 0.0
    mismatch2: float = 0.0
    ratio1: float = theory.RATIO1
    ratio2: float = theory.RATIO2
    cs1: float | None = None
    cs2: float | None = None
    temperature: float = 27.0
    jitter: float = 0.0
    ota_rms1: float = 0.0
    ota_rms2: float = 0.0
    slew1: float = math.inf
    slew2: float = math.inf
    tau1: float = 0.0
    tau2: float = 0.0
    phase_time: float = theory.PHASE_TIME
    clip1: float = math.inf
    clip2: float = math.inf
    clip_quantizer: float = math.inf
    unit_area: float | None = None
    unit_errors: tuple | None = None
    selection: str = "dwa"
    seed: int = 0

    def coefficients(self):
        try:
            first = theory.integrator(self.ratio1, self.gain1, self.mismatch1)
            second = theory.integrator(self.ratio2, self.gain2, self.mismatch2)
        except theory.TheoryError as error:
            raise ModulatorError(str(error)) from None
        return first, second

    def transfer_functions(self):
        return theory.transfer_functions(*self.coefficients())

    def check(self):
        """Stop on any setting outside its range, before a run."""
        self.coefficients()
        try:
            for name in ("cs1", "cs2", "unit_area"):
                if getattr(self, name) is not None:
                    theory._finite(name, getattr(self, name), above=0)
            theory._finite("temperature", self.temperature, above=-theory.ZERO_CELSIUS)
            for name in ("jitter", "ota_rms1", "ota_rms2", "tau1", "tau2"):
                theory._finite(name, getattr(self, name), least=0)
            theory._finite("phase_time", self.phase_time, above=0)
        except theory.TheoryError as error:
            raise ModulatorError(str(error)) from None
        for name in ("slew1", "slew2", "clip1", "clip2", "clip_quantizer"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value) or value <= 0:
                raise ModulatorError(f"{name} is {value!r}, not a positive number")
        if self.selection not in SELECTIONS:
            raise ModulatorError(f"selection {self.selection!r} is not one of {', '.join(SELECTIONS)}")
        if isinstance(self.seed, bool) or not isinstance(self.seed, (int, np.integer)) or self.seed < 0:
            raise ModulatorError(f"seed {self.seed!r} is not a whole number from 0")
        if self.unit_errors is not None:
            if self.unit_area is not None:
                raise ModulatorError("unit_errors and unit_area both set the DAC unit errors; give one")
            self.given_unit_errors()

    def given_unit_errors(self):
        try:
            errors = np.asarray(self.unit_errors, dtype=float)
        except (TypeError, ValueError):
            raise ModulatorError("unit_errors is not an array of numbers") from None
        if errors.shape != (2, 2, UNITS):
            raise ModulatorError(f"unit_errors has the shape {errors.shape}, not (2, 2, {UNITS})")
        if not np.all(np.isfinite(errors)) or np.any(np.abs(errors) >= 1):
            raise ModulatorError("unit_errors holds a value that is not finite or not within -1 and 1")
        return errors

    def unit_draws(self, die=0):
        """Relative error of each DAC unit, [integrator][half circuit][unit], or None without mismatch."""
        if self.unit_errors is not None:
            return self.given_unit_errors()
        if self.unit_area is None:
            return None
        generator = np.random.default_rng(np.random.SeedSequence(self.seed, spawn_key=(die, 0)))
        return generator.normal(0.0, theory.unit_sigma(self.unit_area), (2, 2, UNITS))

    def dac_errors(self, die=0):
        """Error of each unit in the differential DAC of each integrator, the mean of its two halves.

        Unit k of the positive half goes to vrefp when the negative half's unit k goes to
        vrefn, so the differential charge of unit k scales with the sum of both unit errors.
        """
        draws = self.unit_draws(die)
        return None if draws is None else draws.mean(axis=1)

    def sigmas(self):
        """Rms of one sample of each white source, in units of VREF, at the input of its integrator."""
        values = {}
        if self.cs1 is not None:
            values["ktc1"] = math.sqrt(theory.ktc_variance(self.cs1, self.temperature)) / theory.VREF
        if self.cs2 is not None:
            values["ktc2"] = math.sqrt(theory.ktc_variance(self.cs2, self.temperature)) / theory.VREF
        if self.ota_rms1:
            values["ota1"] = self.ota_rms1 / theory.VREF
        if self.ota_rms2:
            values["ota2"] = self.ota_rms2 / theory.VREF
        return values

    def noise(self, x, die=0):
        """White noise at the inputs of integrators 1 and 2, in units of VREF, with jitter on the first."""
        count = len(x)
        first, second = np.zeros(count), np.zeros(count)
        sigmas = self.sigmas()
        for index, name in enumerate(("ktc1", "ktc2", "ota1", "ota2")):
            if name in sigmas:
                generator = np.random.default_rng(np.random.SeedSequence(self.seed, spawn_key=(die, 1, index)))
                (first if name.endswith("1") else second)[:] += sigmas[name] * generator.standard_normal(count)
        if self.jitter:
            generator = np.random.default_rng(np.random.SeedSequence(self.seed, spawn_key=(die, 1, 4)))
            first += self.jitter * generator.standard_normal(count) * slope(x)
        return first, second

    def run(self, x, inject=None, quantizer=True, die=0):
        """Run the loop on input x, with errors added at nodes 1 to 4 of the paper's Figure 2.1.

        Node 1 is the input of integrator 1, node 2 the input of integrator 2, node 3 the
        quantizer input and node 4 the fed-back DAC level. Without the quantizer the loop is
        linear, and its output is the quantizer input itself. die picks the seeded draws of
        noise and unit errors.
        """
        self.check()
        x = _samples("input", x)
        count = len(x)
        errors = _injections(inject, count)
        (g1, p1), (g2, p2) = self.coefficients()
        noise1, noise2 = self.noise(x, die)
        units = self.dac_errors(die)
        if units is not None and not quantizer:
            raise ModulatorError("DAC unit errors need the quantizer, whose code selects the units")

        # Plain floats in lists: the sample loop is the model's whole cost
        samples = (x + errors[1] + noise1).tolist()
        e2 = (errors[2] + noise2).tolist()
        e3, e4 = errors[3].tolist(), errors[4].tolist()
        output = [0.0] * count
        codes = [0] * count
        state1 = [0.0] * count
        state2 = [0.0] * count
        levels, thresholds, find = LEVELS, THRESHOLDS, bisect.bisect_right
        clip1, clip2, clipq = self.clip1, self.clip2, self.clip_quantizer
        settle1 = self.slew1 < math.inf or self.tau1 > 0
        settle2 = self.slew2 < math.inf or self.tau2 > 0
        dwa = self.selection == "dwa"
        if units is not None:
            sums1, sums2 = (_unit_sums(row).tolist() for row in units)
            total1, total2 = sums1[UNITS], sums2[UNITS]
        pointer = 0
        v1 = v2 = 0.0
        for n in range(count):
            state1[n] = v1
            state2[n] = v2
            if quantizer:
                q = v2 + e3[n]
                q = clipq if q > clipq else -clipq if q < -clipq else q
                code = find(thresholds, q)
                codes[n] = code
                y = levels[code]
            else:
                y = v2 + e3[n]
            output[n] = y

            # DAC levels from the selected units
            dac1 = dac2 = y
            if units is not None:
                start = pointer if dwa else 0
                dac1 += (2 * (sums1[start + code] - sums1[start]) - total1) / UNITS
                dac2 += (2 * (sums2[start + code] - sums2[start]) - total2) / UNITS
                pointer = (pointer + code) % UNITS

            # Integrate, settle and clip
            target = p2 * v2 + g2 * (v1 + e2[n] - dac2 - e4[n])
            if settle2:
                target = _settled(v2, target, self.slew2, self.tau2, self.phase_time)
            v2 = clip2 if target > clip2 else -clip2 if target < -clip2 else target
            target = p1 * v1 + g1 * (samples[n] - dac1 - e4[n])
            if settle1:
                target = _settled(v1, target, self.slew1, self.tau1, self.phase_time)
            v1 = clip1 if target > clip1 else -clip1 if target < -clip1 else target

        return Record(input=x, output=np.array(output), codes=np.array(codes, dtype=np.int8) if quantizer else None,
                      v1=np.array(state1), v2=np.array(state2))

    def run_dies(self, x, dies):
        """Run the loop on input x once for each die, all dies at once.

        Die d draws the same noise and unit errors as run(x, die=d), so the codes of each die
        equal those of its own run.
        """
        self.check()
        x = _samples("input", x)
        dies = tuple(int(die) for die in dies)
        if not dies or min(dies) < 0:
            raise ModulatorError("run_dies needs at least one die, numbered from 0")
        count, width = len(x), len(dies)
        (g1, p1), (g2, p2) = self.coefficients()
        first, second = np.empty((count, width)), np.empty((count, width))
        for column, die in enumerate(dies):
            first[:, column], second[:, column] = self.noise(x, die)
        first += x[:, None]
        units = [self.dac_errors(die) for die in dies]
        if units[0] is not None:
            sums1 = np.array([_unit_sums(row[0]) for row in units])
            sums2 = np.array([_unit_sums(row[1]) for row in units])
            total1, total2 = sums1[:, UNITS], sums2[:, UNITS]
            columns = np.arange(width)

        levels, thresholds = np.array(LEVELS), np.array(THRESHOLDS)
        clip1, clip2, clipq = self.clip1, self.clip2, self.clip_quantizer
        settle1 = self.slew1 < math.inf or self.tau1 > 0
        settle2 = self.slew2 < math.inf or self.tau2 > 0
        dwa = self.selection == "dwa"
        codes = np.empty((count, width), dtype=np.int8)
        peak1, peak2 = np.zeros(width), np.zeros(width)
        pointer = np.zeros(width, dtype=int)
        start = pointer
        v1, v2 = np.zeros(width), np.zeros(width)
        for n in range(count):
            np.maximum(peak1, np.abs(v1), out=peak1)
            np.maximum(peak2, np.abs(v2), out=peak2)
            code = np.searchsorted(thresholds, np.clip(v2, -clipq, clipq), side="right")
            codes[n] = code
            y = levels[code]

            # DAC levels from the selected units
            dac1 = dac2 = y
            if units[0] is not None:
                if dwa:
                    start = pointer
                dac1 = y + (2 * (sums1[columns, start + code] - sums1[columns, start]) - total1) / UNITS
                dac2 = y + (2 * (sums2[columns, start + code] - sums2[columns, start]) - total2) / UNITS
                pointer = (pointer + code) % UNITS

            # Integrate, settle and clip
            target = p2 * v2 + g2 * (v1 + second[n] - dac2)
            if settle2:
                target = _settled_array(v2, target, self.slew2, self.tau2, self.phase_time)
            v2 = np.clip(target, -clip2, clip2)
            target = p1 * v1 + g1 * (first[n] - dac1)
            if settle1:
                target = _settled_array(v1, target, self.slew1, self.tau1, self.phase_time)
            v1 = np.clip(target, -clip1, clip1)

        return DieRecords(dies=dies, codes=codes.T.copy(), peak1=peak1, peak2=peak2)


# A full-scale differential step of VREF moves each output by VREF / 2
SIDE = theory.VREF / 2


def _settled(old, target, slew, tau, period):
    """The state that the integrator reaches in one phase when eq. 3.3 leaves an error."""
    step = target - old
    error, _ = theory.eq_3_3(step * SIDE, slew, tau, period)
    error /= SIDE
    return target - error if step > 0 else target + error


def _settled_array(old, target, slew, tau, period):
    step = target - old
    size = np.abs(step) * SIDE
    with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
        slewing = size / slew - tau
        if tau > 0:
            error = np.where(size <= slew * tau, size * np.exp(-period / tau),
                             np.where(slewing >= period, size - slew * period,
                                      slew * tau * np.exp(-(period - slewing) / tau)))
        else:
            error = np.where(slewing >= period, size - slew * period, 0.0)
    return target - np.sign(step) * error / SIDE


def _unit_sums(errors):
    """Running sums of the unit errors over two turns of the pointer, from 0 to 14 units."""
    return np.concatenate(([0.0], np.cumsum(np.concatenate((errors, errors)))))


def slope(x, sample_rate=theory.SAMPLE_RATE):
    """Time derivative of a record taken as one period of a periodic signal, in units per second."""
    spectrum = np.fft.rfft(x)
    bins = np.arange(len(spectrum))
    spectrum = spectrum * 2j * np.pi * bins * sample_rate / len(x)
    if len(x) % 2 == 0:
        spectrum[-1] = 0
    return np.fft.irfft(spectrum, len(x))


def _injections(inject, count):
    errors = {node: np.zeros(count) for node in theory.NODES}
    for node, values in (inject or {}).items():
        if node not in errors:
            raise ModulatorError(f"node {node!r} is not one of 1 to 4")
        values = _samples(f"error at node {node}", values)
        if len(values) != count:
            raise ModulatorError(f"error at node {node} has {len(values)} samples, the input {count}")
        errors[node] = values
    return errors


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


def dwa_selects(codes, pointer=0):
    """Unit selects of data-weighted averaging, and the pointer before each code and after the last.

    A code of n selects the n units from the pointer on, modulo 7, and the pointer then moves on
    by n. Unit 0 is the first unit, where reset leaves the pointer.
    """
    codes = _codes(codes)
    if isinstance(pointer, bool) or not isinstance(pointer, (int, np.integer)) or not 0 <= pointer < UNITS:
        raise ModulatorError(f"DWA pointer {pointer!r} is not a unit from 0 to {UNITS - 1}")
    pointers = (int(pointer) + np.concatenate(([0], np.cumsum(codes)))) % UNITS
    offset = (np.arange(UNITS)[None, :] - pointers[:-1, None]) % UNITS
    return offset < codes[:, None], pointers


def fixed_selects(codes):
    """Thermometer selects: a code of n selects units 0 to n - 1."""
    codes = _codes(codes)
    return np.arange(UNITS)[None, :] < codes[:, None]


def _codes(codes):
    array = _samples("code record", codes)
    if not np.all((array == np.round(array)) & (array >= 0) & (array <= UNITS)):
        raise ModulatorError(f"a code record holds a value outside the whole numbers 0 to {UNITS}")
    return array.astype(int)
