"""Runs of the behavioural loop"""

import math
import time
from dataclasses import dataclass

import numpy as np

from gurds import spectrum, theory
from gurds.modulator import Modulator, tone

POINTS = 16384
TONES = (61, 89, 127, 157)
CHECK_LEVELS = (-40, -30, -20, -10, -6)
SWEEP_LEVELS = tuple(range(-80, 1, 2))
SWEEP_TONE = 127
BENCHMARK_POINTS = 65536


@dataclass(frozen=True)
class Source:
    label: str
    modulator: Modulator


def amplitude(level_dbfs):
    return 10 ** (level_dbfs / 20)


def read(modulator, level_dbfs, cycles, points=POINTS):
    record = modulator.run(tone(amplitude(level_dbfs), cycles, points))
    frequency = spectrum.coherent_frequency(cycles, points)
    return spectrum.analyse(spectrum.levels(record.codes), frequency)


def averaged_snr(modulator, level_dbfs, points=POINTS, tones=TONES):
    """SNR with the noise power averaged over several coherent tones of one level.

    One tone alone reads up to about 1 dB off eq. 2.11, because the quantisation noise of a
    second-order loop is not white.
    """
    readings = [read(modulator, level_dbfs, cycles, points) for cycles in tones]
    signal = np.mean([reading.signal_power for reading in readings])
    noise = np.mean([reading.noise_power for reading in readings])
    return 10 * math.log10(signal / noise), readings


def ideal_against_eq_2_11(levels=CHECK_LEVELS, points=POINTS):
    """Rows of (level, simulated SNR, eq. 2.11 shifted to the level, each tone's SNR)."""
    rows = []
    for level in levels:
        snr, readings = averaged_snr(Modulator(), level, points)
        expected = theory.peak_snr_db() + theory.level_shift_db(amplitude(level))
        rows.append((level, snr, expected, [reading.snr_db for reading in readings]))
    return rows


def sources(gain, mismatch):
    return [
        Source("ideal", Modulator()),
        Source(f"A = {gain:g} in integrator 1", Modulator(gain1=gain)),
        Source(f"A = {gain:g} in integrator 2", Modulator(gain2=gain)),
        Source(f"A = {gain:g} in both", Modulator(gain1=gain, gain2=gain)),
        Source(f"Cs/Ci {mismatch:+.0%} in integrator 1", Modulator(mismatch1=mismatch)),
        Source(f"Cs/Ci {mismatch:+.0%} in integrator 2", Modulator(mismatch2=mismatch)),
    ]


def sweep(modulator, levels=SWEEP_LEVELS, cycles=SWEEP_TONE, points=POINTS):
    """SNDR at each level, or the reason why no tone could be read there.

    With finite gain the loop can hold idle tones at low levels that stand above the signal,
    and such a reading is kept as its message rather than as a figure.
    """
    curve = []
    for level in levels:
        try:
            curve.append(read(modulator, level, cycles, points).sndr_db)
        except spectrum.NoTone as error:
            curve.append(str(error))
    return curve


def benchmark(points=BENCHMARK_POINTS, repeats=3):
    """Best of a few runs of the ideal loop and of the loop with finite gain and mismatch."""
    x = tone(amplitude(-6), 331, points)
    rows = []
    for label, modulator in [("ideal", Modulator()),
                             ("A = 100 and Cs/Ci +1 % in both integrators",
                              Modulator(gain1=100, gain2=100, mismatch1=0.01, mismatch2=0.01))]:
        times = []
        for _ in range(repeats):
            start = time.perf_counter()
            modulator.run(x)
            times.append(time.perf_counter() - start)
        rows.append((label, min(times), points / min(times)))
    return rows


def report(gain, mismatch, points=POINTS, levels=SWEEP_LEVELS):
    """Print the check against eq. 2.11 and SNDR against level for each error source."""
    print(f"Ideal loop against eq. 2.11 ({points} samples, noise averaged over tones of {TONES} cycles)")
    print("level dBFS  simulated dB  eq. 2.11 dB  difference dB")
    for level, simulated, expected, _ in ideal_against_eq_2_11(points=points):
        print(f"{level:10d}  {simulated:12.2f}  {expected:11.2f}  {simulated - expected:+13.2f}")

    frequency = spectrum.coherent_frequency(SWEEP_TONE, points)
    print(f"\nSNDR in dB against level ({points} samples, {SWEEP_TONE} cycles, {frequency / 1e3:.1f} kHz)")
    chosen = sources(gain, mismatch)
    curves = []
    for index, source in enumerate(chosen, 1):
        print(f"column {index}: {source.label}")
        curves.append(sweep(source.modulator, levels, points=points))
    print("level dBFS" + "".join(f"{index:>8d}" for index in range(1, len(chosen) + 1)))
    for row, level in enumerate(levels):
        print(f"{level:10d}" + "".join(f"{curve[row]:8.1f}" if isinstance(curve[row], float) else f"{'-':>8}"
                                       for curve in curves))
    for source, curve in zip(chosen, curves):
        for level, value in zip(levels, curve):
            if isinstance(value, str):
                print(f"{source.label} at {level} dBFS: {value}")
    return chosen, curves


def figures(folder, chosen, curves, levels=SWEEP_LEVELS):
    """Spectrum of the ideal loop and SNDR against level, as small PNG files."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder.mkdir(parents=True, exist_ok=True)
    written = []

    # Spectrum of the ideal loop at -6 dBFS
    points, cycles = BENCHMARK_POINTS, 331
    record = Modulator().run(tone(amplitude(-6), cycles, points))
    reading = spectrum.analyse(spectrum.levels(record.codes), spectrum.coherent_frequency(cycles, points))
    frequency = np.arange(len(reading.power)) * spectrum.SAMPLE_RATE / points
    figure, axes = pyplot.subplots(figsize=(6, 3.4), dpi=100)
    axes.semilogx(frequency[1:] / 1e6, 10 * np.log10(reading.power[1:] / 0.5), linewidth=0.5)
    axes.axvline(spectrum.SAMPLE_RATE / (2 * spectrum.OSR) / 1e6, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_ylim(-160, 5)
    axes.set_title(f"Ideal loop, -6 dBFS, {points} samples, Hann window, SNDR {reading.sndr_db:.1f} dB",
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    written.append(folder / "spectrum_ideal.png")
    figure.savefig(written[-1], metadata={"Software": None})
    pyplot.close(figure)

    # SNDR against level for each source
    figure, axes = pyplot.subplots(figsize=(6, 3.8), dpi=100)
    for source, curve in zip(chosen, curves):
        values = [value if isinstance(value, float) else math.nan for value in curve]
        axes.plot(levels, values, linewidth=1.0, label=source.label)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"SNDR against level, {POINTS} samples", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    written.append(folder / "sndr_level.png")
    figure.savefig(written[-1], metadata={"Software": None})
    pyplot.close(figure)
    return written


def print_benchmark(points=BENCHMARK_POINTS):
    print(f"One run of {points} samples on one core, best of 3")
    for label, seconds, rate in benchmark(points):
        print(f"{label}: {seconds:.3f} s, {rate / 1e6:.2f} M samples/s")
