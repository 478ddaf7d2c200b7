"""Short studies of the second review of the plan"""

import math

import numpy as np

FULL_SCALE = 0.5
LEVELS = np.array([(2 * k - 7) / 7 for k in range(8)])
THRESHOLDS = np.array([-6, -4, -2, 0, 2, 4, 6]) / 7
BAND_BINS_1024 = 16


def modulator(x, unit_error=None):
    """Second-order loop of the plan with the first DAC built from seven units."""
    errors = np.zeros(7) if unit_error is None else unit_error
    v1 = v2 = 0.0
    codes = np.empty(len(x), dtype=int)
    feedback = np.empty(len(x))
    for n, sample in enumerate(x):
        code = int(np.searchsorted(THRESHOLDS, v2 / FULL_SCALE))
        bits = np.arange(7) < code
        dac1 = FULL_SCALE * np.sum(np.where(bits, 1.0, -1.0) * (1 + errors)) / 7
        dac2 = FULL_SCALE * LEVELS[code]
        v2, v1 = v2 + 2 * (v1 - dac2), v1 + 0.5 * (sample - dac1)
        codes[n] = code
        feedback[n] = dac2
    return feedback


def spectrum(y):
    window = np.hanning(len(y))
    power = np.abs(np.fft.rfft(y * window)) ** 2
    return power / np.sum(window ** 2)


def sndr(y, cycles, band_bins, restore_noise=False):
    power = spectrum(y)
    lobe = set(range(cycles - 2, cycles + 3))
    noise_bins = [k for k in range(2, band_bins + 1) if k not in lobe]
    noise = sum(power[k] for k in noise_bins)
    if restore_noise:
        noise *= band_bins / len(noise_bins)
    signal = sum(power[k] for k in lobe)
    return 10 * math.log10(signal / noise)


def dac_mismatch(dies=100, points=16384, cycles=127):
    """SNDR spread over dies with the unit sigma of a 32 um2 cap_cmim, averaged over both halves."""
    sigma = 0.01 / math.sqrt(32) / math.sqrt(2)
    amplitude = FULL_SCALE * 10 ** (-3 / 20)
    x = amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points)
    band = points // 64
    ideal = sndr(modulator(x), cycles, band)
    rng = np.random.default_rng(20261223)
    spread = [sndr(modulator(x, rng.normal(0, sigma, 7)), cycles, band) for _ in range(dies)]
    return ideal, np.array(spread)


def noise_bins_1024(trials=400):
    """Read of white noise of known power by a 1024-point spectrum with the lobe and DC left out."""
    rng = np.random.default_rng(1)
    ratios = []
    for _ in range(trials):
        noise = rng.normal(0, 1e-3, 1024)
        power = spectrum(noise)
        lobe = set(range(9, 14))
        read = sum(power[k] for k in range(2, BAND_BINS_1024 + 1) if k not in lobe)
        true = np.sum(power[1:-1]) * BAND_BINS_1024 / 511
        ratios.append(read / true)
    return 10 * math.log10(1 / np.mean(ratios))


def third_harmonic(cycles, hd3_dbc=-60):
    """SNDR of a 1024-point record with a cubic error that gives the stated HD3."""
    n = np.arange(1024)
    amplitude = FULL_SCALE * 10 ** (-3 / 20)
    tone = amplitude * np.sin(2 * np.pi * cycles * n / 1024)
    cubic = 4 * 10 ** (hd3_dbc / 20) / amplitude ** 2
    y = tone - cubic * tone ** 3
    return sndr(y + np.random.default_rng(2).normal(0, 1e-6, 1024), cycles, BAND_BINS_1024)


def settling_start():
    """Differential output of the first integrator after eight periods of zero input."""
    constant = 0.0
    for _ in range(8):
        constant += 0.5 * (0 - FULL_SCALE * LEVELS[4])
    alternating = 0.0
    for period in range(8):
        alternating += 0.5 * (0 - FULL_SCALE * LEVELS[3 + period % 2])
    return constant, alternating


def main():
    print("case 1: DAC unit mismatch, -3 dBFS, 16384 points, 100 dies")
    ideal, spread = dac_mismatch()
    print(f"  no mismatch: SNDR {ideal:.1f} dB")
    print(f"  with mismatch: median {np.median(spread):.1f} dB, worst {spread.min():.1f} dB, "
          f"5th percentile {np.percentile(spread, 5):.1f} dB")
    print("case 2: white noise read by a 1024-point spectrum with 10 noise bins")
    print(f"  reads {noise_bins_1024():.2f} dB low against its true in-band power")
    print("case 3: 1024 points, HD3 of -60 dBc, no other error")
    for cycles in (7, 5):
        print(f"  {cycles} cycles: SNDR {third_harmonic(cycles):.1f} dB")
    print("case 5: differential output after eight periods with zero input")
    constant, alternating = settling_start()
    print(f"  code 4 held: {1000 * constant:.1f} mV, codes 3 and 4 alternating: {1000 * alternating:.1f} mV")


if __name__ == "__main__":
    main()
