"""Closed forms of the modulator"""

import math

import numpy as np
from scipy import integrate, signal

BITS = 3
OSR = 32
VREF = 0.5
RATIO1 = 0.5
RATIO2 = 2.0
STEP = 2 / (2 ** BITS - 1)
NODES = (1, 2, 3, 4)


class TheoryError(ValueError):
    pass


# Ideal loop, eqs. 2.4 to 2.8, as (numerator, denominator) in powers of z^-1
IDEAL = {
    "stf": ([0.0, 0.0, 1.0], [1.0]),
    1: ([0.0, 0.0, 1.0], [1.0]),
    2: ([0.0, 2.0, -2.0], [1.0]),
    3: ([1.0, -2.0, 1.0], [1.0]),
    4: ([0.0, -2.0, 1.0], [1.0]),
}


def _positive(name, value):
    if value is None or not isinstance(value, (int, float)) or math.isnan(value) or value <= 0:
        raise TheoryError(f"{name} is {value!r}, not a positive number")
    return float(value)


def integrator(ratio, gain=math.inf, mismatch=0.0):
    """Gain G alpha and pole beta of the delaying integrator, eqs. 3.4 to 3.7."""
    ratio = _positive("Cs/Ci", ratio)
    gain = _positive("the OTA gain", gain)
    if mismatch is None or not isinstance(mismatch, (int, float)) or not -1 < mismatch < 1:
        raise TheoryError(f"Cs/Ci mismatch is {mismatch!r}, not a number between -1 and 1")
    ratio *= 1 - mismatch
    numerator = ratio / (1 + (1 + ratio) / gain)
    pole = (1 + 1 / gain) / (1 + (1 + ratio) / gain)
    return numerator, pole


def alpha_beta(ratio, gain=math.inf, mismatch=0.0):
    """Gain error alpha and pole error beta of eq. 3.7, for the ideal gain G = Cs/Ci."""
    numerator, pole = integrator(ratio, gain, mismatch)
    return numerator / ratio, pole


def transfer_functions(first=(RATIO1, 1.0), second=(RATIO2, 1.0)):
    """STF and the NTF at nodes 1 to 4 for integrators given as (G alpha, beta), eqs. 2.1, 3.8 and 3.9."""
    a1, b1 = first
    a2, b2 = second
    denominator = [1.0, -(b1 + b2 - a2), b1 * b2 + a1 * a2 - a2 * b1]
    forward = [0.0, 0.0, a1 * a2]
    return {
        "stf": (forward, denominator),
        1: (forward, denominator),
        2: ([0.0, a2, -a2 * b1], denominator),
        3: ([1.0, -(b1 + b2), b1 * b2], denominator),
        4: ([0.0, -a2, -(a1 * a2 - a2 * b1)], denominator),
    }


def impulse(pair, length):
    numerator, denominator = pair
    pulse = np.zeros(length)
    pulse[0] = 1.0
    return signal.lfilter(numerator, denominator, pulse)


def response(pair, omega):
    """H(e^jw) of a (numerator, denominator) pair in powers of z^-1."""
    z = np.exp(-1j * np.asarray(omega, dtype=float))
    numerator, denominator = pair
    return np.polyval(numerator[::-1], z) / np.polyval(denominator[::-1], z)


def band_power(pair, osr=OSR):
    """Mean of |H|^2 over the band, as a fraction of white noise over the whole Nyquist range."""
    value, error = integrate.quad(lambda w: abs(response(pair, w)) ** 2, 0, math.pi / osr,
                                  epsabs=0, epsrel=1e-10, limit=200)
    return value / math.pi


def noise_fraction(osr=OSR):
    """The bracket of eqs. 2.9 and 2.11."""
    return 6 / osr - 8 * math.sin(math.pi / osr) / math.pi + math.sin(2 * math.pi / osr) / math.pi


def quantisation_noise(step=STEP, osr=OSR):
    """In-band quantisation noise of the second-order loop, eq. 2.9."""
    return step ** 2 / 12 * noise_fraction(osr)


def full_scale_power(step=STEP, bits=BITS):
    """Power of the full-scale sine of eq. 2.10, of amplitude step 2^N / 2."""
    return step ** 2 * 2 ** (2 * bits) / 8


def peak_snr_db(bits=BITS, osr=OSR):
    """Eq. 2.11."""
    return 10 * math.log10(1.5 * 2 ** (2 * bits) / noise_fraction(osr))


def level_shift_db(amplitude, bits=BITS):
    """Shift of eq. 2.11 to a sine of this amplitude in units of VREF, against the eq. 2.10 full scale."""
    amplitude = _positive("the amplitude", amplitude)
    return 20 * math.log10(amplitude / (STEP * 2 ** bits / 2))


def snr_db(amplitude, first=None, second=None, frequency=None, osr=OSR):
    """SQNR of a sine of this amplitude (VREF units) through the loop of eq. 3.8 and 3.9.

    The ideal loop reproduces eq. 2.11 with the level shift. With finite gain or mismatch
    the noise is the quantisation noise through NTF3, and the signal goes through the STF
    at the tone's frequency (cycles per sample).
    """
    amplitude = _positive("the amplitude", amplitude)
    functions = transfer_functions(first or (RATIO1, 1.0), second or (RATIO2, 1.0))
    gain = 1.0 if frequency is None else abs(response(functions["stf"], 2 * math.pi * frequency))
    noise = STEP ** 2 / 12 * band_power(functions[3], osr)
    return 10 * math.log10(amplitude ** 2 / 2 * gain ** 2 / noise)


# Circuit error sources of section 3
SAMPLE_RATE = 40e6
PHASE_TIME = 12e-9
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
# Four sampling events a clock: both phases in both half circuits
KTC_EVENTS = 4
# cap_cmim of the kit: area and perimeter capacitance, and the mismatch of one unit
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_PERIMETER_F_PER_UM = 40e-18
CMIM_MISMATCH = 0.01


def _finite(name, value, least=None, above=None):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
            or not math.isfinite(value):
        raise TheoryError(f"{name} is {value!r}, not a finite number")
    if least is not None and value < least:
        raise TheoryError(f"{name} is {value!r}, below {least}")
    if above is not None and value <= above:
        raise TheoryError(f"{name} is {value!r}, not above {above}")
    return float(value)


def ktc_variance(cs, temperature=27.0):
    """Differential input-referred kT/C noise of one clock in V^2, for Cs per half circuit in F."""
    cs = _finite("Cs", cs, above=0)
    kelvin = _finite("the temperature", temperature, above=-ZERO_CELSIUS) + ZERO_CELSIUS
    return KTC_EVENTS * BOLTZMANN * kelvin / cs


def cmim_capacitance(area_um2):
    """Capacitance of one square cap_cmim unit of this area, with its perimeter term."""
    area = _finite("the unit area", area_um2, above=0)
    return CMIM_AREA_F_PER_UM2 * area + CMIM_PERIMETER_F_PER_UM * 4 * math.sqrt(area)


def unit_sigma(area_um2):
    """Relative sigma of one cap_cmim unit from the kit's mismatch model."""
    return CMIM_MISMATCH / math.sqrt(_finite("the unit area", area_um2, above=0))


def sampled_ota_variance(density, gbw, feedback):
    """Variance (V^2) of the summing-node voltage sampled at the end of phase 2.

    density is the one-sided differential input-referred white density of the OTA
    (V/sqrt(Hz)), gbw its gain-bandwidth product (Hz) and feedback the phase-2 feedback
    factor. The noise bandwidth of the closed loop is pi/2 feedback gbw for one pole, and
    the second pole of a two-pole loop does not change it.
    """
    density = _finite("the noise density", density, least=0)
    gbw = _finite("GBW", gbw, above=0)
    feedback = _finite("the feedback factor", feedback, above=0)
    if feedback > 1:
        raise TheoryError(f"the feedback factor is {feedback!r}, above 1")
    return density ** 2 * math.pi / 2 * feedback * gbw


def time_constant(gbw, feedback):
    """Closed-loop time constant of a single-pole OTA of this GBW (Hz) at this feedback factor."""
    gbw = _finite("GBW", gbw, above=0)
    feedback = _finite("the feedback factor", feedback, above=0)
    if feedback > 1:
        raise TheoryError(f"the feedback factor is {feedback!r}, above 1")
    return 1 / (2 * math.pi * gbw * feedback)


def settling_error(step, slew, tau, period=PHASE_TIME):
    """Eq. 3.3: the error left after one phase, and the branch it falls in.

    step is the size of the output step in V, slew the slew rate in V/s (inf for none) and tau
    the linear time constant in s (0 for none). Slewing goes on until the remaining step is
    slew tau, where the linear response would fall as fast.
    """
    step = _finite("the step", step)
    if isinstance(slew, bool) or not isinstance(slew, (int, float)) or math.isnan(slew) or slew <= 0:
        raise TheoryError(f"the slew rate is {slew!r}, not a positive number")
    tau = _finite("tau", tau, least=0)
    period = _finite("the phase time", period, above=0)
    return eq_3_3(step, slew, tau, period)


def eq_3_3(step, slew, tau, period):
    """settling_error without the checks of its inputs, for the sample loop."""
    step = abs(step)
    if step <= slew * tau:
        return (step * math.exp(-period / tau) if tau > 0 else 0.0), "linear"
    slewing = step / slew - tau
    if slewing >= period:
        return step - slew * period, "slewing"
    return (slew * tau * math.exp(-(period - slewing) / tau) if tau > 0 else 0.0), "slewing then linear"


def jitter_noise(amplitude, frequency, sigma, osr=OSR):
    """In-band power of sampling jitter on a sine, (2 pi f A sigma)^2 / 2 / OSR."""
    amplitude = _finite("the amplitude", amplitude, least=0)
    frequency = _finite("the frequency", frequency, least=0)
    sigma = _finite("the jitter", sigma, least=0)
    osr = _finite("OSR", osr, above=0)
    return (2 * math.pi * frequency * amplitude * sigma) ** 2 / 2 / osr
