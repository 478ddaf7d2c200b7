"""In-band figures of a modulator record"""

import math
from dataclasses import dataclass

import numpy as np

SAMPLE_RATE = 40e6
OSR = 32
MIN_POINTS = 1024
COHERENCE = 1e-9
HARMONIC_ORDERS = range(2, 10)
NEIGHBOURS = 4
TONE_MARGIN_DB = 10
# Bin 0 is DC and bin 1 holds the rest of its Hann lobe
DC_BIN = 1
LOBE_HALF_WIDTH = 2


class SpectrumError(ValueError):
    pass


class NoTone(SpectrumError):
    """The record holds no tone that stands out at the frequency given."""


@dataclass(frozen=True, eq=False)
class Reading:
    """Figures of one record. thd_db is nan when no harmonic falls in the band, and restored
    holds the estimate of each bin left out or in a harmonic lobe, or nothing when restoring is off."""

    snr_db: float
    sndr_db: float
    sfdr_db: float
    thd_db: float
    signal_dbfs: float
    signal_power: float
    noise_power: float
    distortion_power: float
    signal_bin: int
    band_edge: int
    harmonic_bins: tuple
    noise_bins: tuple
    spur_bin: int
    restored: dict
    power: np.ndarray


def samples(record, what="record"):
    """A record as a 1-D float array of finite numbers."""
    if record is None:
        raise SpectrumError(f"no {what} given")
    try:
        values = np.asarray(record)
    except (ValueError, TypeError) as error:
        raise SpectrumError(f"{what} cannot be read as an array: {error}") from None
    if values.dtype.kind not in "iuf":
        raise SpectrumError(f"{what} holds {values.dtype} data, not real numbers")
    if values.ndim != 1:
        raise SpectrumError(f"{what} has {values.ndim} dimensions, not 1")
    if values.size == 0:
        raise SpectrumError(f"{what} is empty")

    values = values.astype(float)
    finite = np.isfinite(values)
    if not finite.all():
        raise SpectrumError(f"{what} holds a non-finite sample at index {int(np.argmin(finite))}")
    return values


def positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
            or not math.isfinite(value) or value <= 0:
        raise SpectrumError(f"{name} is {value!r}, not a positive finite number")
    return float(value)


def levels(codes, bits=3):
    """Quantizer codes 0 .. 2**bits - 1 as output levels from -1 to +1 in units of VREF."""
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise SpectrumError(f"a quantizer of {bits!r} bits is not possible")
    top = 2 ** bits - 1
    values = samples(codes, "code record")

    # Check whole codes in range
    whole = values == np.round(values)
    if not whole.all():
        index = int(np.argmin(whole))
        raise SpectrumError(f"code {values[index]:g} at index {index} is not an integer")
    inside = (values >= 0) & (values <= top)
    if not inside.all():
        index = int(np.argmin(inside))
        raise SpectrumError(f"code {values[index]:g} at index {index} lies outside 0 .. {top}")

    return (2 * values - top) / top


def coherent_frequency(cycles, points, sample_rate=SAMPLE_RATE):
    return cycles * sample_rate / points


def power_spectrum(record):
    """One-sided power of each bin of the record under a periodic Hann window.
    A coherent tone of amplitude a sums to a**2 / 2 over its three bins, and white noise
    of variance s**2 puts 2 s**2 / N in each bin between DC and Nyquist."""
    values = samples(record)
    points = values.size
    if points < 2:
        raise SpectrumError("a record of 1 sample cannot be windowed")

    # Use the periodic window, because numpy.hanning is symmetric and leaks a coherent tone past three bins
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    power = np.abs(np.fft.rfft(values * window)) ** 2 / (points * np.sum(window ** 2))
    power[1:(points + 1) // 2] *= 2

    if not np.isfinite(power).all():
        raise SpectrumError("the spectrum of the record overflows")
    return power


def nearest(noise_bins, target):
    """The NEIGHBOURS noise bins closest to target, the lower bin first on a tie."""
    return sorted(noise_bins, key=lambda k: (abs(k - target), k))[:NEIGHBOURS]


def decibels(ratio):
    return 10 * math.log10(ratio) if ratio > 0 else -math.inf


def analyse(record, frequency, sample_rate=SAMPLE_RATE, osr=OSR, full_scale=1.0, restore=True):
    """SNR, SNDR, SFDR and THD in the band of one record of output levels."""
    values = samples(record)
    points = values.size
    sample_rate = positive(sample_rate, "sample rate")
    full_scale = positive(full_scale, "full scale")
    if isinstance(osr, bool) or not isinstance(osr, (int, np.integer)) or osr < 1:
        raise SpectrumError(f"OSR is {osr!r}, not a positive integer")

    # Check length
    if points < MIN_POINTS:
        raise SpectrumError(f"record has {points} samples; at least {MIN_POINTS} are needed")
    if points % (2 * osr):
        raise SpectrumError(f"record has {points} samples, which is not a multiple of 2 OSR ({2 * osr})")

    # Check the tone
    frequency = positive(frequency, "tone frequency")
    cycles = frequency * points / sample_rate
    signal_bin = round(cycles)
    if abs(cycles - signal_bin) > COHERENCE:
        raise SpectrumError(f"tone at {frequency:.1f} Hz is not coherent: {cycles:.6g} cycles in {points} samples")
    common = math.gcd(signal_bin, points)
    if common != 1:
        raise SpectrumError(f"{signal_bin} cycles in {points} samples share the factor {common}, "
                            f"so the record repeats every {points // common} samples")

    # Place the band and the signal lobe
    band_edge = points // (2 * osr)
    lobe = list(range(signal_bin - LOBE_HALF_WIDTH, signal_bin + LOBE_HALF_WIDTH + 1))
    if lobe[0] <= DC_BIN:
        raise SpectrumError(f"signal lobe of bins {lobe[0]} to {lobe[-1]} touches the DC bins 0 and 1")
    if lobe[-1] > band_edge:
        raise SpectrumError(f"signal lobe of bins {lobe[0]} to {lobe[-1]} passes the band edge at bin {band_edge}")

    # Find the tone
    power = power_spectrum(values)
    peak = DC_BIN + 1 + int(np.argmax(power[DC_BIN + 1:band_edge + 1]))
    if peak not in lobe:
        raise NoTone(f"no tone at {frequency:.1f} Hz: the largest in-band bin is {peak}, "
                            f"not one of bins {lobe[0]} to {lobe[-1]}")

    # Place the harmonics
    left_out = [DC_BIN, *lobe]
    harmonic_bins = []
    harmonic_lobes = set()
    for order in HARMONIC_ORDERS:
        centre = order * signal_bin % points
        centre = min(centre, points - centre)
        if DC_BIN < centre <= band_edge and centre not in left_out and centre not in harmonic_bins:
            harmonic_bins.append(centre)
            harmonic_lobes |= {k for k in (centre - 1, centre, centre + 1)
                               if DC_BIN < k <= band_edge and k not in left_out}
    harmonic_bins = tuple(sorted(harmonic_bins))
    harmonic_lobes = sorted(harmonic_lobes)

    # Count the noise bins
    noise_bins = tuple(k for k in range(1, band_edge + 1)
                       if k not in left_out and k not in harmonic_lobes)
    if len(noise_bins) < NEIGHBOURS:
        raise SpectrumError(f"only {len(noise_bins)} noise bins are left in the band; "
                            f"at least {NEIGHBOURS} are needed")
    noise = float(np.sum(power[list(noise_bins)]))
    if noise <= 0:
        raise SpectrumError("the noise bins of the band hold no power, so no SNR can be read")

    # Noise alone often peaks inside the lobe, so the tone must also stand above the noise
    margin = decibels(float(np.max(power[lobe])) / (noise / len(noise_bins)))
    if margin < TONE_MARGIN_DB:
        raise NoTone(f"no tone at {frequency:.1f} Hz: the signal lobe peaks {margin:.1f} dB above "
                            f"the mean noise bin, less than {TONE_MARGIN_DB} dB")

    # Restore the bins left out
    restored = {}
    if restore:
        for k in left_out + harmonic_lobes:
            restored[k] = float(np.mean(power[nearest(noise_bins, k)]))
    restored_left_out = sum(restored.get(k, 0.0) for k in left_out)
    restored_harmonics = sum(restored.get(k, 0.0) for k in harmonic_lobes)

    # Sum the powers
    signal = float(np.sum(power[lobe]))
    distortion = float(np.sum(power[harmonic_lobes])) if harmonic_lobes else 0.0
    noise_power = noise + restored_left_out + restored_harmonics

    # Find the largest spur
    spurs = [k for k in range(DC_BIN + 1, band_edge + 1) if k not in lobe]
    spur_bin = spurs[int(np.argmax(power[spurs]))]

    return Reading(
        snr_db=decibels(signal / noise_power),
        sndr_db=decibels(signal / (noise + restored_left_out + distortion)),
        sfdr_db=decibels(float(np.max(power[lobe])) / float(power[spur_bin])),
        thd_db=decibels(distortion / signal) if harmonic_bins else math.nan,
        signal_dbfs=decibels(signal / (full_scale ** 2 / 2)),
        signal_power=signal,
        noise_power=noise_power,
        distortion_power=distortion,
        signal_bin=signal_bin,
        band_edge=band_edge,
        harmonic_bins=harmonic_bins,
        noise_bins=noise_bins,
        spur_bin=spur_bin,
        restored=restored,
        power=power,
    )
