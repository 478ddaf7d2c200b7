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
