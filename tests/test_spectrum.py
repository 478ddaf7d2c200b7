"""In-band spectrum tests"""

import math

import numpy as np
import pytest

from gurds import spectrum
from gurds.spectrum import SpectrumError

RATE = 40e6
OSR = 32


def tone(points, cycles, amplitude, phase=0.3):
    return amplitude * np.cos(2 * np.pi * cycles * np.arange(points) / points + phase)


def frequency(cycles, points):
    return spectrum.coherent_frequency(cycles, points, RATE)


def db(ratio):
    return 10 * math.log10(ratio)


def record(points=1024, cycles=5, sigma=1e-4, seed=0):
    """A -6 dBFS tone with white noise, which every check passes."""
    noise = np.random.default_rng(seed).normal(0, sigma, points)
    return tone(points, cycles, 0.5) + noise


# Noise of known power

@pytest.mark.parametrize("points, cycles", [(1024, 5), (16384, 127)])
def test_white_noise_reads_its_power(points, cycles):
    sigma = 1e-3
    true = sigma ** 2 / OSR
    rng = np.random.default_rng(points)
    restored, bare, with_harmonics = [], [], []
    for _ in range(64):
        samples = tone(points, cycles, 10 ** (-6 / 20), rng.uniform(0, 2 * np.pi)) + rng.normal(0, sigma, points)
        restored.append(spectrum.analyse(samples, frequency(cycles, points)).noise_power)
        reading = spectrum.analyse(samples, frequency(cycles, points), restore=False)
        bare.append(reading.noise_power)
        with_harmonics.append(reading.signal_power / 10 ** (reading.sndr_db / 10))

    restored_error = db(np.mean(restored) / true)
    bare_error = db(np.mean(bare) / true)
    print(f"{points} points, {cycles} cycles, 64 records: noise reads {restored_error:+.2f} dB restored, "
          f"{bare_error:+.2f} dB unrestored, {db(np.mean(with_harmonics) / true):+.2f} dB unrestored "
          f"with the harmonic bins as they are")
    assert abs(restored_error) < 0.5
    if points == 1024:
        # The second review's reading, with the harmonic bins as they are, is about 2 dB low
        assert bare_error < -1.5
        assert -2.5 < db(np.mean(with_harmonics) / true) < -1.5
    else:
        assert abs(bare_error) < 0.5


# Tone power and scaling

@pytest.mark.parametrize("points, cycles", [(1024, 5), (16384, 127)])
@pytest.mark.parametrize("amplitude, full_scale", [(0.5, 1.0), (0.3, 0.8)])
def test_a_pure_tone_reads_its_power(points, cycles, amplitude, full_scale):
    samples = tone(points, cycles, amplitude) + np.random.default_rng(2).normal(0, 1e-9, points)
    reading = spectrum.analyse(samples, frequency(cycles, points), full_scale=full_scale)
    error = db(reading.signal_power / (amplitude ** 2 / 2))
    print(f"{points} points, amplitude {amplitude}: signal power off by {error:+.2e} dB, "
          f"{reading.signal_dbfs:.4f} dBFS")
    assert abs(error) < 0.1
    assert reading.signal_dbfs == pytest.approx(20 * math.log10(amplitude / full_scale), abs=0.1)


@pytest.mark.parametrize("points, cycles", [(1024, 5), (1024, 13), (16384, 127)])
def test_power_spectrum_scaling(points, cycles):
    amplitude = 0.7
    power = spectrum.power_spectrum(tone(points, cycles, amplitude, 1.2))
    print(f"{points} points, {cycles} cycles: lobe sums to {np.sum(power[cycles - 1:cycles + 2]):.15f}")
    assert np.sum(power[cycles - 1:cycles + 2]) == pytest.approx(amplitude ** 2 / 2, rel=1e-12)
    assert power[cycles - 1] / power[cycles] == pytest.approx(0.25, rel=1e-9)
    assert power[cycles + 1] / power[cycles] == pytest.approx(0.25, rel=1e-9)

    # Check the bins outside the lobe hold only rounding
    outside = np.delete(power, [cycles - 1, cycles, cycles + 1])
    assert np.max(outside) < 1e-25


# Third harmonic

def cubic_record(cycles):
    amplitude = 10 ** (-3 / 20)
    cubic = 4 * 10 ** (-60 / 20) / amplitude ** 2
    clean = tone(1024, cycles, amplitude)
    return clean - cubic * clean ** 3 + np.random.default_rng(3).normal(0, 1e-6, 1024)


def test_third_harmonic_in_band():
    reading = spectrum.analyse(cubic_record(5), frequency(5, 1024))
    print(f"5 cycles: harmonics in bins {reading.harmonic_bins}, THD {reading.thd_db:.2f} dB, "
          f"SFDR {reading.sfdr_db:.2f} dB, SNDR {reading.sndr_db:.2f} dB, SNR {reading.snr_db:.1f} dB")
    assert reading.harmonic_bins == (10, 15)
    assert reading.spur_bin == 15
    assert reading.thd_db == pytest.approx(-60, abs=0.2)
    assert reading.sfdr_db == pytest.approx(60, abs=0.2)
    assert reading.sndr_db == pytest.approx(60, abs=0.3)
    assert reading.snr_db > 90


def test_third_harmonic_out_of_band():
    reading = spectrum.analyse(cubic_record(7), frequency(7, 1024))
    print(f"7 cycles: HD3 in bin 21, harmonics in bins {reading.harmonic_bins}, SNDR {reading.sndr_db:.1f} dB, "
          f"SNR {reading.snr_db:.1f} dB, THD {reading.thd_db:.1f} dB")
    assert reading.harmonic_bins == (14,)
    assert reading.sndr_db > 80


# Largest spur and nearest noise bins

@pytest.mark.parametrize("ninth, twelfth, larger", [(-70, -80, 9), (-80, -70, 12)])
def test_sfdr_follows_the_larger_spur(ninth, twelfth, larger):
    amplitude = 0.5
    samples = (tone(1024, 5, amplitude) + tone(1024, 9, amplitude * 10 ** (ninth / 20), 0.7)
               + tone(1024, 12, amplitude * 10 ** (twelfth / 20), 2.1)
               + np.random.default_rng(4).normal(0, 1e-9, 1024))
    reading = spectrum.analyse(samples, frequency(5, 1024))
    print(f"bin 9 at {ninth} dBc, bin 12 at {twelfth} dBc: SFDR {reading.sfdr_db:.4f} dB at bin {reading.spur_bin}")
    assert reading.spur_bin == larger
    assert reading.sfdr_db == pytest.approx(70, abs=0.01)


def nearest_by_hand(noise_bins, target):
    ranked = sorted(noise_bins, key=lambda k: (abs(k - target), k))
    return ranked[:4]


def test_restoring_takes_the_nearest_noise_bins():
    points, cycles = 1024, 11
    low, high = 1e-2, 1e-1

    # Shape the noise 20 dB higher above the tone
    rng = np.random.default_rng(6)
    shape = np.where(np.arange(points // 2 + 1) <= cycles, low, high)
    noise = np.fft.irfft(shape * (rng.normal(size=shape.size) + 1j * rng.normal(size=shape.size)), points)
    reading = spectrum.analyse(tone(points, cycles, 0.5) + noise, frequency(cycles, points))
    power = reading.power

    assert reading.noise_bins == (2, 3, 4, 5, 6, 7, 8, 14, 15, 16)
    below = np.mean(power[2:9])
    above = np.mean(power[14:17])
    print(f"noise density {below:.3e} below the tone and {above:.3e} above it; restored bins "
          + ", ".join(f"{k}: {value:.3e}" for k, value in sorted(reading.restored.items())))
    assert above > 30 * below

    # Check the centre against its own four neighbours
    assert nearest_by_hand(reading.noise_bins, 11) == [8, 14, 7, 15]
    assert reading.restored[11] == pytest.approx(np.mean(power[[7, 8, 14, 15]]), rel=1e-12)
    assert below < reading.restored[11] < above
    assert reading.restored[9] == pytest.approx(np.mean(power[[5, 6, 7, 8]]), rel=1e-12)
    assert reading.restored[13] == pytest.approx(np.mean(power[[8, 14, 15, 16]]), rel=1e-12)
    assert reading.restored[9] < reading.restored[11] < reading.restored[13]


def test_a_tie_goes_to_the_lower_bin():
    # With OSR 4 the ninth harmonic of 103 cycles folds to bin 97
    points, cycles = 1024, 103
    reading = spectrum.analyse(record(points, cycles, 1e-3, 7), frequency(cycles, points), osr=4)
    power = reading.power
    print(f"harmonics in bins {reading.harmonic_bins}; bin 101 restored from bins 95, 99, 100 and 106 "
          f"({np.mean(power[[95, 99, 100, 106]]):.4e}), not 107 ({np.mean(power[[99, 100, 106, 107]]):.4e})")
    assert 97 in reading.harmonic_bins
    assert reading.restored[101] == pytest.approx(np.mean(power[[95, 99, 100, 106]]), rel=1e-12)
    assert reading.restored[101] != pytest.approx(np.mean(power[[99, 100, 106, 107]]), rel=1e-6)


# Hand calculation at one point

def test_each_figure_matches_a_hand_calculation():
    points, cycles = 1024, 7
    amplitude = 0.6
    n = np.arange(points)
    samples = (amplitude * np.cos(2 * np.pi * cycles * n / points + 0.4)
               + amplitude * 10 ** (-50 / 20) * np.cos(2 * np.pi * 2 * cycles * n / points + 1.1)
               + np.random.default_rng(8).normal(0, 1e-4, points))
    reading = spectrum.analyse(samples, frequency(cycles, points))

    # Take the windowed spectrum directly
    window = 0.5 - 0.5 * np.cos(2 * np.pi * n / points)
    power = 2 * np.abs(np.fft.fft(samples * window)) ** 2 / (points * np.sum(window ** 2))

    # Lay out the band of 16 bins by hand
    lobe = (5, 6, 7, 8, 9)
    noise_bins = (2, 3, 4, 10, 11, 12, 16)
    harmonic_lobe = (13, 14, 15)
    neighbours = {1: (2, 3, 4, 10), 5: (2, 3, 4, 10), 6: (2, 3, 4, 10), 7: (3, 4, 10, 11),
                  8: (4, 10, 11, 12), 9: (4, 10, 11, 12),
                  13: (10, 11, 12, 16), 14: (10, 11, 12, 16), 15: (10, 11, 12, 16)}
    restored = {k: sum(power[j] for j in group) / 4 for k, group in neighbours.items()}

    # Sum the figures by hand
    signal = sum(power[k] for k in lobe)
    noise = sum(power[k] for k in noise_bins)
    left_out = sum(restored[k] for k in (1, *lobe))
    harmonics_restored = sum(restored[k] for k in harmonic_lobe)
    distortion = sum(power[k] for k in harmonic_lobe)
    snr = db(signal / (noise + left_out + harmonics_restored))
    sndr = db(signal / (noise + left_out + distortion))
    thd = db(distortion / signal)
    sfdr = db(max(power[k] for k in lobe) / max(power[k] for k in (2, 3, 4, *range(10, 17))))
    print(f"by hand: SNR {snr:.4f} dB, SNDR {sndr:.4f} dB, THD {thd:.4f} dB, SFDR {sfdr:.4f} dB; "
          f"read: SNR {reading.snr_db:.4f} dB, SNDR {reading.sndr_db:.4f} dB, "
          f"THD {reading.thd_db:.4f} dB, SFDR {reading.sfdr_db:.4f} dB")

    assert reading.band_edge == 16
    assert reading.signal_bin == 7
    assert reading.harmonic_bins == (14,)
    assert reading.noise_bins == noise_bins
    assert sorted(reading.restored) == sorted(neighbours)
    for k, value in restored.items():
        assert reading.restored[k] == pytest.approx(value, rel=1e-9)
    assert reading.signal_power == pytest.approx(signal, rel=1e-9)
    assert reading.noise_power == pytest.approx(noise + left_out + harmonics_restored, rel=1e-9)
    assert reading.distortion_power == pytest.approx(distortion, rel=1e-9)
    assert reading.snr_db == pytest.approx(snr, rel=1e-9)
    assert reading.sndr_db == pytest.approx(sndr, rel=1e-9)
    assert reading.thd_db == pytest.approx(thd, rel=1e-9)
    assert reading.sfdr_db == pytest.approx(sfdr, rel=1e-9)
    assert reading.signal_dbfs == pytest.approx(db(signal / 0.5), rel=1e-9)


# Refusals at their limits

def refused(samples, tone_frequency, match, **options):
    with pytest.raises(SpectrumError, match=match) as raised:
        spectrum.analyse(samples, tone_frequency, **options)
    print(f"refused: {raised.value}")


def test_short_record():
    refused(record(1024)[:1023], frequency(5, 1024), "record has 1023 samples; at least 1024 are needed")
    refused(record(1023), frequency(5, 1023), "record has 1023 samples")
    spectrum.analyse(record(1024), frequency(5, 1024))


def test_length_off_the_band_grid():
    refused(record(1056), frequency(5, 1056), "not a multiple of 2 OSR")
    spectrum.analyse(record(1088), frequency(5, 1088))


def test_incoherent_tone():
    refused(record(1024), frequency(5, 1023), r"tone at 195503\.4 Hz is not coherent: 5\.00489 cycles in 1024")
    refused(record(1088), frequency(5, 1024), r"5\.3125 cycles in 1088 samples")
    refused(record(1024), frequency(5 + 2e-9, 1024), "not coherent")
    spectrum.analyse(record(1024), frequency(5 + 5e-10, 1024))


@pytest.mark.parametrize("cycles", [4, 6])
def test_cycles_sharing_a_factor(cycles):
    refused(record(1024, cycles), frequency(cycles, 1024), f"{cycles} cycles in 1024 samples share the factor")


def test_lobe_on_the_dc_bins():
    refused(record(1024, 3), frequency(3, 1024), "signal lobe of bins 1 to 5 touches the DC bins")
    spectrum.analyse(record(1024, 5), frequency(5, 1024))


def test_lobe_past_the_band_edge():
    refused(record(1024, 15), frequency(15, 1024), "signal lobe of bins 13 to 17 passes the band edge at bin 16")
    reading = spectrum.analyse(record(1024, 13), frequency(13, 1024))
    assert reading.signal_bin == 13


@pytest.mark.parametrize("samples, match", [
    (None, "no record given"),
    ([], "record is empty"),
    (np.zeros(0), "record is empty"),
    (["0.5"] * 1024, "not real numbers"),
    (np.array([0.5] * 1024, dtype=object), "not real numbers"),
    (np.zeros(1024, dtype=bool), "not real numbers"),
    (np.zeros(1024, dtype=complex), "not real numbers"),
    ([[0.5, 0.1]] * 1024, "record has 2 dimensions"),
    ([[0.5] * 512, [0.1] * 511], "cannot be read as an array"),
])
def test_unreadable_record(samples, match):
    refused(samples, frequency(5, 1024), match)


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_non_finite_sample(value):
    samples = record()
    samples[17] = value
    refused(samples, frequency(5, 1024), "record holds a non-finite sample at index 17")


@pytest.mark.parametrize("value", [0.0, -frequency(5, 1024), np.nan, np.inf, None, "195312.5"])
def test_bad_frequency(value):
    refused(record(), value, "tone frequency is .*, not a positive finite number")


def test_no_tone_at_the_frequency():
    samples = record(1024, 9)
    refused(samples, frequency(5, 1024), r"no tone at 195312\.5 Hz: the largest in-band bin is 9")
    refused(np.zeros(1024), frequency(5, 1024), "no tone at")
    spectrum.analyse(samples, frequency(9, 1024))


def test_noise_alone_is_not_a_tone():
    samples = np.random.default_rng(9).normal(0, 1e-3, 1024)
    print(f"largest in-band bin of noise alone: {2 + np.argmax(spectrum.power_spectrum(samples)[2:17])}")
    refused(samples, frequency(5, 1024), "no tone at")


def test_a_tone_just_below_its_margin_over_the_noise_fails():
    noise = np.random.default_rng(9).normal(0, 1e-3, 1024)
    unit = tone(1024, 5, 1.0)

    # Find by bisection the amplitude whose lobe peak stands 10 dB over the mean noise bin
    def margin(amplitude):
        power = spectrum.power_spectrum(noise + amplitude * unit)
        return db(np.max(power[3:8]) / np.mean(power[[2, 8, 12, 13]]))
    low, high = 0.0, 1e-2
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if margin(middle) < spectrum.TONE_MARGIN_DB else (low, middle)
    print(f"the lobe stands 10 dB over the noise at an amplitude of {high:.4e}")
    refused(noise + high * 0.999 * unit, frequency(5, 1024), "less than 10 dB")
    spectrum.analyse(noise + high * 1.001 * unit, frequency(5, 1024))


def test_too_few_noise_bins():
    # Band of 12 bins leaves bins 2, 8 and 12
    refused(record(1056), frequency(5, 1056), "only 3 noise bins are left in the band", osr=44)
    reading = spectrum.analyse(record(1024), frequency(5, 1024))
    assert reading.noise_bins == (2, 8, 12, 13)


@pytest.mark.parametrize("option, value", [("sample_rate", 0.0), ("full_scale", -1.0), ("osr", 0), ("osr", 2.5)])
def test_bad_settings(option, value):
    refused(record(), frequency(5, 1024), "not a positive", **{option: value})


# Quantizer levels

def test_levels_of_every_code():
    values = spectrum.levels(np.arange(8))
    print("levels: " + ", ".join(f"{value:+.4f}" for value in values))
    assert values == pytest.approx([(2 * k - 7) / 7 for k in range(8)], rel=1e-15)
    assert values[0] == -1 and values[-1] == 1
    assert spectrum.levels([0.0, 7.0]) == pytest.approx([-1, 1])


@pytest.mark.parametrize("codes, match", [
    ([0, 3, 8], "code 8 at index 2 lies outside 0 .. 7"),
    ([-1, 0], "code -1 at index 0 lies outside 0 .. 7"),
    ([1, 2.5], "code 2.5 at index 1 is not an integer"),
    (None, "no code record given"),
    ([], "code record is empty"),
    (8, "code record has 0 dimensions"),
    ([[1, 2]], "code record has 2 dimensions"),
    (["1", "2"], "not real numbers"),
    ([1.0, np.nan], "non-finite sample at index 1"),
])
def test_levels_refusals(codes, match):
    with pytest.raises(SpectrumError, match=match) as raised:
        spectrum.levels(codes)
    print(f"refused: {raised.value}")


@pytest.mark.xfail(strict=True, reason="with 5 cycles in 1024 samples the harmonic lobes leave 4 noise bins, so one "
                   "SNDR reading of white noise scatters by about 1.9 dB, more than the 1.2 dB that the 4 dB margin "
                   "of the budget assumes")
def test_one_1024_point_sndr_reading_scatters_by_at_most_1_2_db():
    rng = np.random.default_rng(5)
    readings = []
    for _ in range(400):
        samples = tone(1024, 5, 10 ** (-6 / 20), rng.uniform(0, 2 * np.pi)) + rng.normal(0, 1e-3, 1024)
        readings.append(spectrum.analyse(samples, frequency(5, 1024)).sndr_db)
    print(f"400 records of 1024 points: SNDR scatters by {np.std(readings):.2f} dB")
    assert np.std(readings) <= 1.2
