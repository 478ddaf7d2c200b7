"""Sampled OTA noise of the first integrator"""

import math

import numpy as np
import pytest
from scipy import stats

from gurds import noise_check

PERIOD = 25e-9
SAMPLE = 11.7e-9
RATIO = 0.5


def staircase(changes, points_per_cycle=50):
    """A dense record whose output steps by each change in phase 2 and holds through phase 1."""
    cycles = len(changes)
    time_s = np.arange((cycles + 1) * points_per_cycle + 1) * PERIOD / points_per_cycle
    levels = np.concatenate(([0.0], np.cumsum(changes)))
    index = np.clip(np.floor((time_s - 18e-9) / PERIOD).astype(int) + 1, 0, cycles)
    return time_s, levels[index]


def write_record(path, time_s, vod, tail=True):
    rows = [" time            vod            "]
    rows += [f" {t:.8e}  {v:.8e} " for t, v in zip(time_s, vod)]

    # End as ngspice does with a noise source, repeating the stop time with zeros
    if tail:
        rows += [f" {time_s[-1]:.8e}  {0.0:.8e} "] * 3
    path.write_text("\n".join(rows) + "\n")
    return path


# The reader against synthetic records

def test_reader_returns_the_variance_of_the_record():
    generator = np.random.default_rng(3)
    changes = RATIO * generator.normal(0.0, 2e-3, 60)
    time_s, vod = staircase(changes)
    variance, count = noise_check.cycle_variance(time_s, vod, 60, RATIO, settle=4)
    exact = np.var(changes[4:] / RATIO, ddof=1)
    print(f"reader {variance:.6e} V^2 over {count} cycles, record {exact:.6e} V^2")
    assert count == 56
    assert variance == pytest.approx(exact, rel=1e-9)


def test_reader_finds_a_known_variance(tmp_path):
    generator = np.random.default_rng(11)
    sigma = 3e-3
    cycles = 4000
    changes = RATIO * generator.normal(0.0, sigma, cycles)
    path = write_record(tmp_path / "vod.txt", *staircase(changes, 20))
    variance, count = noise_check.read_variance(path, cycles, RATIO)
    error = math.sqrt(2 / (count - 1))
    print(f"read {variance:.4e} V^2 against {sigma ** 2:.4e} V^2, standard error {100 * error:.1f} %")
    assert abs(variance / sigma ** 2 - 1) < 4 * error


@pytest.mark.parametrize("name, text, message", [
    ("header", " time  vout\n 0.0 0.0\n", "header"),
    ("row", " time            vod\n 0.0 0.0\n 1e-9 nan\n", "row"),
    ("word", " time            vod\n 0.0 0.0\n 1e-9 0.0x\n", "row"),
    ("cut", " time            vod\n 0.0 0.0\n 1e-9 0.0", "cut short"),
    ("short", " time            vod\n" + "".join(f" {k * 1e-9:.3e} 0.0\n" for k in range(100)) + " 1e-7 0.0\n",
     "runs from"),
    ("backwards", " time            vod\n" + "".join(f" {k * 1e-9:.3e} 0.0\n" for k in range(50, 0, -1))
     + " 6e-8 0.0\n", "time does not rise"),
])
def test_garbled_waveform_fails_in_one_line(tmp_path, name, text, message):
    path = tmp_path / f"{name}.txt"
    path.write_text(text)
    with pytest.raises(noise_check.NoiseCheckError, match=message) as caught:
        noise_check.read_variance(path, 20, RATIO)
    print(f"{name}: {caught.value}")
    assert "\n" not in str(caught.value)


def test_missing_waveform_fails_in_one_line(tmp_path):
    with pytest.raises(noise_check.NoiseCheckError, match="no such waveform file") as caught:
        noise_check.read_variance(tmp_path / "vod.txt", 20, RATIO)
    assert "\n" not in str(caught.value)


def test_main_fails_in_one_line_on_a_missing_corner(tmp_path, capsys):
    assert noise_check.main(["--corner", "nominal", "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert error.count("\n") == 1 and "no corner 'nominal'" in error


# Gain-bandwidth and noise bandwidth of known loops

FREQUENCY = np.logspace(1, 10, 1441)


def response_db(poles, gain=1000.0, frequency=FREQUENCY):
    response = gain / np.prod([1 + 1j * frequency / pole for pole in poles], axis=0)
    return 20 * np.log10(np.abs(response)), np.degrees(np.unwrap(np.angle(response)))


def test_gain_bandwidth_of_a_single_pole():
    gain_db, _ = response_db([100e3])
    found = noise_check.gain_bandwidth(FREQUENCY, gain_db)
    print(f"1000 times 100 kHz: {found / 1e6:.2f} MHz")
    assert found == pytest.approx(100e6, rel=1e-3)


@pytest.mark.parametrize("second_mhz", [math.inf, 400.0, 150.0])
def test_loop_noise_bandwidth_is_pi_over_2_beta_gbw(second_mhz):
    # GBW 1 GHz at beta 0.0627, with a second pole at 400 MHz and at 150 MHz (about 81 and 67 degrees of margin)
    poles = [100e3] + ([second_mhz * 1e6] if math.isfinite(second_mhz) else [])
    gain_db, phase_deg = response_db(poles, 1e4)
    band = noise_check.loop_noise_bandwidth(FREQUENCY, gain_db, phase_deg, 0.0627)
    hand = math.pi / 2 * 0.0627 * 1e9 * 627 / 628
    print(f"second pole {second_mhz} MHz: {band / 1e6:.2f} MHz against pi/2 beta GBW {hand / 1e6:.2f} MHz")
    assert band == pytest.approx(hand, rel=0.01)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency       gdb             ph\n" + " 1e1 60 0\n" * 9 + " 1e2 sixty 0\n")
    with pytest.raises(noise_check.NoiseCheckError, match="not 3 finite numbers"):
        noise_check.read_table(path, ("gdb", "ph"))
    with pytest.raises(noise_check.NoiseCheckError, match="never falls 3 dB"):
        noise_check.gain_bandwidth(FREQUENCY, np.full(len(FREQUENCY), 60.0))


# A short run of the transistor-level integrator

def test_short_run_against_s_pi_over_2_beta_gbw(tmp_path):
    print("running the open loop, .noise and 40 clock cycles at typical")
    result = noise_check.check("typical", cycles=40, folder=tmp_path, progress=print)
    noise_check.report(result)

    # Hold the reading within the 99.98 % interval of a variance of this many cycles
    count = result["changes"]
    low = stats.chi2.ppf(1e-4, count - 1) / (count - 1)
    high = stats.chi2.ppf(1 - 1e-4, count - 1) / (count - 1)
    limit = 10 ** (noise_check.LIMIT_DB / 10)
    assert count == 36
    assert result["density"] == pytest.approx(20 * result["ota_density"], rel=1e-12)
    assert 0.5 < result["beta"] < 0.7 and 100e6 < result["gbw"] < 1e9
    assert low / limit < result["simulated"] / result["predicted"] < high * limit


def test_noise_record_repeats_with_its_seed(tmp_path):
    first = noise_check.noise_record(tmp_path / "a.txt", 40, 1e-3, 7).read_text()
    again = noise_check.noise_record(tmp_path / "b.txt", 40, 1e-3, 7).read_text()
    other = noise_check.noise_record(tmp_path / "c.txt", 40, 1e-3, 8).read_text()
    values = np.array([float(line.split()[1]) for line in first.splitlines()])
    times = np.array([float(line.split()[0]) for line in first.splitlines()])
    print(f"{len(values)} points, rms {values.std():.4e} V, last at {times[-1] * 1e9:.1f} ns")
    assert first == again and first != other
    assert times[-1] >= 41 * noise_check.PERIOD
    assert values.std() == pytest.approx(1e-3, rel=0.03)
