"""Runs of the behavioural loop"""

import math
import time
from dataclasses import dataclass

import numpy as np

from gurds import ROOT, sizing, spectrum, theory
from gurds.modulator import Modulator, tone

POINTS = 16384
TONES = (61, 89, 127, 157)
CHECK_LEVELS = (-40, -30, -20, -10, -6)
SWEEP_LEVELS = tuple(range(-80, 1, 2))
SWEEP_TONE = 127
BENCHMARK_POINTS = 65536

# Section 4 settings: a tone whose second to fourth harmonics fall in the band
EFFECT_TONE = 61
EFFECT_LEVEL = -6
# The ota of docs/ota.md: GBW 280 MHz at the phase-2 feedback factor 0.63
OTA_TAU = theory.time_constant(280e6, 0.63)

# Die-yield settings
SLOW_HOT_C = 85.0
YIELD_AREAS = (32.0, 64.0, 128.0)
YIELD_DIES = 2000
YIELD_TONE = 127
PEAK_LEVELS = tuple(np.arange(-6.0, 0.01, 0.5))
# Fraction of dies below 3 sigma of a normal spread
THREE_SIGMA_PERCENT = 0.135
CHUNK = 500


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
        Source(f"Cs/Ci {100 * mismatch:+.15g} % in integrator 1", Modulator(mismatch1=mismatch)),
        Source(f"Cs/Ci {100 * mismatch:+.15g} % in integrator 2", Modulator(mismatch2=mismatch)),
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
                              Modulator(gain1=100, gain2=100, mismatch1=0.01, mismatch2=0.01)),
                             ("every error source", every_source())]:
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


def print_benchmark(points=BENCHMARK_POINTS, dies=YIELD_DIES):
    print(f"One run of {points} samples on one core, best of 3")
    for label, seconds, rate in benchmark(points):
        print(f"{label}: {seconds:.3f} s, {rate / 1e6:.2f} M samples/s")
    start = time.perf_counter()
    yield_study(dies=dies, progress=lambda line: None)
    print(f"die-yield study of {len(YIELD_AREAS)} unit areas, 2 selections, 2 levels and {dies} dies: "
          f"{time.perf_counter() - start:.1f} s")


def design_cs(path=ROOT / "designs/frontend/sizing.toml"):
    """Sampling capacitance of one half circuit of the present sizing, in F."""
    integrator = sizing.load(path)["integrator"]
    return integrator["cs_units"] * theory.cmim_capacitance(integrator["unit_um2"])


def slow_hot_noise(**settings):
    """The loop with the kT/C noise of the present Cs in both integrators at 85 C."""
    cs = design_cs()
    return Modulator(cs1=cs, cs2=cs, temperature=SLOW_HOT_C, **settings)


def averaged_sndr(modulator, level_dbfs, points=POINTS, tones=TONES):
    """SNDR with noise and distortion averaged over several coherent tones of one level."""
    readings = [read(modulator, level_dbfs, cycles, points) for cycles in tones]
    signal = np.mean([reading.signal_power for reading in readings])
    spoiled = np.mean([reading.signal_power / 10 ** (reading.sndr_db / 10) for reading in readings])
    return 10 * math.log10(signal / spoiled)


def peak_level(modulator, levels=PEAK_LEVELS, points=POINTS):
    """The level of the largest averaged SNDR, and the curve it was read from."""
    curve = []
    for level in levels:
        try:
            curve.append(averaged_sndr(modulator, level, points))
        except spectrum.NoTone:
            curve.append(-math.inf)
    if max(curve) == -math.inf:
        raise spectrum.NoTone(f"no tone stands out at any level from {min(levels):g} to {max(levels):g} dBFS")
    return float(levels[int(np.argmax(curve))]), curve


def die_sndr(modulator, level_dbfs, dies, points=POINTS, cycles=YIELD_TONE):
    """SNDR of each die, run in chunks of dies at once."""
    x = tone(amplitude(level_dbfs), cycles, points)
    frequency = spectrum.coherent_frequency(cycles, points)
    values = []
    for first in range(0, dies, CHUNK):
        records = modulator.run_dies(x, range(first, min(first + CHUNK, dies)))
        values.extend(spectrum.analyse(spectrum.levels(codes), frequency).sndr_db for codes in records.codes)
    return np.array(values)


def spread(values):
    """Median, 5th percentile, 0.135th percentile and least of a set of SNDR readings."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("the SNDR readings are not a non-empty set of finite numbers")
    return (float(np.median(values)), float(np.percentile(values, 5)),
            float(np.percentile(values, THREE_SIGMA_PERCENT)), float(values.min()))


def yield_study(areas=YIELD_AREAS, dies=YIELD_DIES, levels=None, points=POINTS, progress=print):
    """Rows of (unit area, selection, level, median, 5th, 0.135th percentile, least) over seeded dies."""
    if levels is None:
        levels = (-3.0, peak_level(slow_hot_noise())[0])
    rows = []
    for area in areas:
        for selection in ("fixed", "dwa"):
            modulator = slow_hot_noise(unit_area=area, selection=selection)
            for level in levels:
                row = (area, selection, level, *spread(die_sndr(modulator, level, dies, points)))
                progress(f"{area:g} um2, {selection}, {level:g} dBFS: median {row[3]:.2f} dB, "
                         f"5 % {row[4]:.2f} dB, 0.135 % {row[5]:.2f} dB, least {row[6]:.2f} dB")
                rows.append(row)
    return rows


def effect(modulator, level=EFFECT_LEVEL, cycles=EFFECT_TONE, points=POINTS):
    """SNDR averaged over four tones, then SNDR, SFDR and THD of one tone, or the refusal where no tone stands out."""
    try:
        reading = read(modulator, level, cycles, points)
        averaged = averaged_sndr(modulator, level, points)
    except spectrum.NoTone as error:
        return str(error)
    return averaged, reading.sndr_db, reading.sfdr_db, reading.thd_db


def effect_cases():
    """The settings of the paper's section 4, as (section, label, level, modulator)."""
    cases = [("ideal", "no error source", EFFECT_LEVEL, Modulator())]
    for cs in (60e-15, 200e-15, 600e-15, 2e-12, 6e-12):
        cases.append(("4.1", f"kT/C, Cs = {cs * 1e12:g} pF in integrator 1", EFFECT_LEVEL, Modulator(cs1=cs)))
    for cs in (60e-15, 600e-15, 6e-12):
        cases.append(("4.1", f"kT/C, Cs = {cs * 1e12:g} pF in integrator 2", EFFECT_LEVEL, Modulator(cs2=cs)))
    for sigma in (10e-12, 100e-12, 1e-9, 10e-9, 100e-9):
        cases.append(("4.2", f"jitter {sigma * 1e12:g} ps", EFFECT_LEVEL, Modulator(jitter=sigma)))
    cases.append(("4.3", "OTA noise 30 uV rms per sample in integrator 1", EFFECT_LEVEL, Modulator(ota_rms1=30e-6)))
    for slew in (5e6, 20e6, 50e6, 500e6):
        cases.append(("4.4", f"slew rate {slew / 1e6:g} V/us, tau {OTA_TAU * 1e9:.2f} ns", EFFECT_LEVEL,
                      Modulator(slew1=slew, tau1=OTA_TAU)))
    cases.append(("4.4", f"slew rate 5 V/us at {EFFECT_LEVEL - 40} dBFS", EFFECT_LEVEL - 40,
                  Modulator(slew1=5e6, tau1=OTA_TAU)))
    tau = 1 / (2 * math.pi * 1e6)
    for level in (-4.5, -44.5):
        cases.append(("4.5", f"closed-loop bandwidth 1 MHz at {level} dBFS", level, Modulator(tau1=tau)))
    for gain in (10.0, 1e5):
        cases.append(("4.6", f"A = {20 * math.log10(gain):g} dB in both", EFFECT_LEVEL,
                      Modulator(gain1=gain, gain2=gain)))
    for mismatch in (0.1, 0.4):
        for stage in (1, 2):
            cases.append(("4.7", f"Cs/Ci -{mismatch:.0%} in integrator {stage}", EFFECT_LEVEL,
                          Modulator(**{f"mismatch{stage}": mismatch})))
    for level in (-6, -3, -1, 0):
        cases.append(("4.8", f"no clipping at {level} dBFS", level, Modulator()))
        cases.append(("4.8", f"clipping at +-VREF at {level} dBFS", level,
                      Modulator(clip1=1.0, clip2=1.0, clip_quantizer=1.0)))
    return cases


def effects(progress=print):
    """Each case of the paper's section 4 with its figures."""
    rows = []
    for section, label, level, modulator in effect_cases():
        figures = effect(modulator, level)
        rows.append((section, label, level, figures))
        if isinstance(figures, str):
            progress(f"{section}  {label}: {figures}")
        else:
            progress(f"{section}  {label}: SNDR {figures[0]:.1f} dB over four tones; at {EFFECT_TONE} cycles "
                     f"SNDR {figures[1]:.1f} dB, SFDR {figures[2]:.1f} dB, THD {figures[3]:.1f} dB")
    return rows


def every_source():
    """The loop with every error source on, at the present design's values where there are any."""
    return slow_hot_noise(gain1=300.0, gain2=300.0, mismatch1=0.001, mismatch2=0.001, jitter=10e-12,
                          ota_rms1=20e-6, ota_rms2=20e-6, slew1=80e6, slew2=80e6, tau1=OTA_TAU, tau2=OTA_TAU,
                          clip1=1.5, clip2=1.5, clip_quantizer=1.0, unit_area=32.0)
