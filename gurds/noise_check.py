"""Sampled OTA noise of the first integrator"""

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

from gurds import ROOT, characterize, netlist, sizing, spice, transient
from gurds.netlist import environment

PERIOD = 25e-9
# Late in phase 1, 0.3 ns before its switches open, where the output has settled
# from the kick of integrator 2's capacitor
SAMPLE = 11.7e-9
SETTLE_CYCLES = 4
CYCLES = 400
SEED = 7
# Noise breakpoints every 0.1 ns keep the source white to 5 GHz. The linear
# interpolation between them shapes it by sinc^4(f NT), 0.3 % at the 220 MHz
# noise bandwidth of the loop.
NOISE_STEP_NS = 0.1
# The injected density, as a multiple of the ota's own
TIMES_OTA = 20.0
# The ota's own density is read where its thermal noise dominates
DENSITY_HZ = 10e6
LIMIT_DB = 1.5

AC_CONTROL = """
.control
op
{probes}
ac dec 40 10 10g
let response = v(outp) - v(outn)
let gdb = db(response)
let ph = 180/pi*cph(response)
meas ac dc_gain_db find gdb at=10
set wr_singlescale
set wr_vecnames
wrdata ac.txt gdb ph
noise v(outp,outn) vac dec 40 10 10g
setplot noise1
let onoise = onoise_spectrum
wrdata noise.txt onoise
.endc
.end
"""


class NoiseCheckError(RuntimeError):
    pass


def read_table(path, names):
    """Columns of a wrdata file with wr_singlescale and wr_vecnames, after its frequency scale."""
    rows = spice.read_wrdata(path, ("frequency", *names), NoiseCheckError, "no such file",
                             row_words=f"{len(names) + 1} finite numbers")
    if len(rows) < 10:
        raise NoiseCheckError(f"{path}: {len(rows)} rows, too few for a sweep")
    return np.array(rows).T


def gain_bandwidth(frequency, gain_db):
    """DC gain times the half-power frequency of the open loop, in Hz."""
    dc = gain_db[0]
    half = 10 * math.log10(2)
    below = np.flatnonzero(gain_db <= dc - half)
    if len(below) == 0 or below[0] == 0:
        raise NoiseCheckError("the open-loop gain never falls 3 dB below its DC value")
    index = below[0]
    fraction = (dc - half - gain_db[index - 1]) / (gain_db[index] - gain_db[index - 1])
    corner = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** fraction
    return 10 ** (dc / 20) * corner


def loop_noise_bandwidth(frequency, gain_db, phase_deg, beta):
    """Integral over frequency of |beta A / (1 + beta A)|^2, in Hz, from the open-loop sweep."""
    loop = beta * 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))
    closed = np.abs(loop / (1 + loop)) ** 2
    if closed[-1] > 1e-3 * closed.max():
        raise NoiseCheckError("the closed loop has not fallen by 30 dB at the end of the sweep")
    return float(np.sum(0.5 * (closed[1:] + closed[:-1]) * np.diff(frequency)))


def open_loop(corner, cell, data, folder):
    """GBW, feedback factor, loop noise bandwidth and the ota's own density with the phase-2 load."""
    load = spice.integrator_load(data)
    sense = spice.cmfb_load(data)["sense_ff"]
    control = AC_CONTROL.format(probes=characterize.PROBES)
    deck = characterize.fixture(corner, cell, load, control, summing_ff=load["cs_ff"],
                                output_ff=sense + spice.WIRING_FF)
    log = spice.run(deck, folder)
    figures = spice.parse_figures(log, Path(folder) / "run.log")
    frequency, gain_db, phase_deg = read_table(Path(folder) / "ac.txt", ("gdb", "ph"))
    noise_frequency, output_noise = read_table(Path(folder) / "noise.txt", ("onoise",))

    # Feedback factor with the wiring on the summing node, as the deck has it
    cin_ff = figures["cin_ff"] + spice.WIRING_FF
    beta = load["ci_ff"] / (load["ci_ff"] + load["cs_ff"] + cin_ff)
    gain_at = 10 ** (np.interp(math.log10(DENSITY_HZ), np.log10(frequency), gain_db) / 20)
    density = np.interp(math.log10(DENSITY_HZ), np.log10(noise_frequency), output_noise) / gain_at
    return {"gbw": gain_bandwidth(frequency, gain_db), "beta": beta, "cin_ff": cin_ff,
            "dc_gain_db": figures["dc_gain_db"], "loop_band": loop_noise_bandwidth(frequency, gain_db, phase_deg, beta),
            "ota_density": float(density)}


def samples(time_s, vod, cycles, period=PERIOD, sample=SAMPLE, source="the waveform"):
    """The output at the sample instant of each cycle, 0 to cycles."""
    instants = np.arange(cycles + 1) * period + sample
    try:
        time_s, vod = transient.window(time_s, vod, 0.0, instants[-1], source)
    except transient.TransientError as error:
        raise NoiseCheckError(str(error)) from None
    return np.interp(instants, time_s, vod)


def cycle_variance(time_s, vod, cycles, ratio, settle=SETTLE_CYCLES, period=PERIOD, sample=SAMPLE,
                   source="the waveform"):
    """Variance of the per-cycle change of the output, referred to the input by Cs/Ci, and its count."""
    if cycles - settle < 2:
        raise NoiseCheckError(f"{cycles} cycles leave fewer than 2 after the {settle} settling cycles")
    changes = np.diff(samples(time_s, vod, cycles, period, sample, source))[settle:] / ratio
    return float(np.var(changes, ddof=1)), len(changes)


def read_waveform(path):
    """Time and vod of the transient, without the rows that repeat its last time point."""
    rows = spice.read_wrdata(path, ("time", "vod"), NoiseCheckError, "no such waveform file",
                             row_words="a time and a finite value")
    if len(rows) < 2:
        raise NoiseCheckError(f"{path}: {len(rows)} rows")

    # Drop the end of the run, where ngspice writes the stop time again with zeros
    time_s, vod = np.array(rows).T
    kept = time_s < time_s[-1]
    try:
        return transient.checked(time_s[kept], vod[kept], path)
    except transient.TransientError as error:
        raise NoiseCheckError(str(error)) from None


def read_variance(path, cycles, ratio, settle=SETTLE_CYCLES):
    time_s, vod = read_waveform(path)
    return cycle_variance(time_s, vod, cycles, ratio, settle, source=path)


def noise_record(path, cycles, noise_rms, seed, period=PERIOD, step_ns=NOISE_STEP_NS):
    """White noise of noise_rms at every step over the run, drawn with a fixed seed, as time and value lines."""
    count = int(round((cycles + 1) * period / (step_ns * 1e-9))) + 2
    values = np.random.default_rng(seed).normal(0.0, noise_rms, count)
    times = np.arange(count) * step_ns * 1e-9
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{moment:.6e} {value:.6e}\n" for moment, value in zip(times, values)))
    return path


def transient_deck(corner, cell, data, cycles, noise_rms, noise_file):
    body = environment().get_template("noise_integrator.sp.j2").render(
        **spice.bench_values(data), cycles=cycles, noise_rms=noise_rms, noise_step_ns=NOISE_STEP_NS,
        noise_file=Path(noise_file).resolve())
    return spice.at_corner(body, corner, cell, "noise_integrator")


def check(corner_name="typical", cycles=CYCLES, seed=SEED, times_ota=TIMES_OTA, folder=ROOT / "build/noise_check",
          sizing_path=ROOT / "designs/frontend/sizing.toml", progress=print):
    data = sizing.load(sizing_path)
    found = [corner for corner in characterize.corners() if corner["name"] == corner_name]
    if not found:
        raise NoiseCheckError(f"no corner {corner_name!r} in the specification")
    corner = found[0]
    folder = Path(folder)
    cell = netlist.write_cell("ota", data, folder / "cell")

    # Open loop and the ota's own noise
    progress(f"open loop and .noise at {corner_name}")
    figures = open_loop(corner, cell, data, folder / "ac")
    progress(f"  GBW {figures['gbw'] / 1e6:.1f} MHz, beta {figures['beta']:.4f}, "
             f"ota density {figures['ota_density'] * 1e9:.2f} nV/sqrt(Hz) at {DENSITY_HZ / 1e6:g} MHz")

    # Inject white noise of one-sided density 2 NA^2 NT
    density = times_ota * figures["ota_density"]
    step = NOISE_STEP_NS * 1e-9
    noise_rms = density * math.sqrt(1 / (2 * step))
    load = spice.integrator_load(data)
    ratio = load["cs_ff"] / load["ci_ff"]
    progress(f"transient of {cycles} cycles with {density * 1e9:.1f} nV/sqrt(Hz) injected, seed {seed}")
    start = time.monotonic()
    record = noise_record(folder / "noise_record.txt", cycles, noise_rms, seed)
    spice.run(transient_deck(corner, cell, data, cycles, noise_rms, record), folder / "tran")
    seconds = time.monotonic() - start
    simulated, count = read_variance(folder / "tran/vod.txt", cycles, ratio)

    predicted = density ** 2 * math.pi / 2 * figures["beta"] * figures["gbw"]
    return dict(figures, corner=corner_name, density=density, noise_rms=noise_rms, ratio=ratio,
                predicted=predicted, loop_predicted=density ** 2 * figures["loop_band"], simulated=simulated,
                ratio_db=10 * math.log10(simulated / predicted), changes=count, cycles=cycles, seed=seed,
                seconds=seconds)


def report(result, out=print):
    rows = [
        ("corner", result["corner"]),
        ("ota density at 10 MHz", f"{result['ota_density'] * 1e9:.2f} nV/sqrt(Hz)"),
        ("injected density", f"{result['density'] * 1e9:.2f} nV/sqrt(Hz) ({result['noise_rms'] * 1e3:.3f} mV rms "
                             f"every {NOISE_STEP_NS:g} ns)"),
        ("DC gain", f"{result['dc_gain_db']:.2f} dB"),
        ("GBW, DC gain times the half-power frequency", f"{result['gbw'] / 1e6:.1f} MHz"),
        ("beta, Ci / (Ci + Cs + Cin)", f"{result['beta']:.4f} (Cin {result['cin_ff']:.1f} fF)"),
        ("predicted variance, S pi/2 beta GBW", f"{result['predicted']:.4e} V^2"),
        ("closed-loop integral of the sweep, S x integral", f"{result['loop_predicted']:.4e} V^2"),
        ("simulated variance", f"{result['simulated']:.4e} V^2 over {result['changes']} cycles"),
        ("simulated against predicted", f"{result['ratio_db']:+.2f} dB (limit {LIMIT_DB} dB)"),
        ("cycles, seed, transient time", f"{result['cycles']}, {result['seed']}, {result['seconds']:.0f} s"),
    ]
    width = max(len(name) for name, _ in rows)
    for name, value in rows:
        out(f"{name:<{width}}  {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gurds.noise_check")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--out", default=ROOT / "build/noise_check")
    args = parser.parse_args(argv)
    try:
        result = check(args.corner, args.cycles, args.seed, folder=args.out)
    except (NoiseCheckError, spice.SpiceError, sizing.SizingError, characterize.CharacterizeError, KeyError,
            OSError) as error:
        print(f"noise_check: {error}", file=sys.stderr)
        return 1
    report(result)
    if abs(result["ratio_db"]) > LIMIT_DB:
        print(f"noise_check: the simulated variance lies {result['ratio_db']:+.2f} dB from S pi/2 beta GBW, "
              f"outside {LIMIT_DB} dB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
