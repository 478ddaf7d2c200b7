"""Clocked step of the first integrator and the kick reader"""

import math

import numpy as np
import pytest

from gurds import ROOT, characterize, netlist, sizing, spice, transient

SIZING = sizing.load(ROOT / "designs/frontend/sizing.toml")
TYPICAL = next(c for c in characterize.corners() if c["name"] == "typical")
STEP_V = 0.5
FIGURES = ("error_pct", "vod_final", "vod_hold", "phase2_edge", "phase1_error_pct", "phase1_vod_final",
           "phase1_vod_hold", "phase1_edge", "overshoot_mv", "output_fall", "output_rise", "comp_fall",
           "comp_rise")


def run_step(cell, folder, polarity=1):
    text = characterize.deck("ota_step.sp.j2", TYPICAL, cell, ota_load=spice.integrator_load(SIZING),
                             wiring_ff=spice.WIRING_FF, step_v=STEP_V, polarity=polarity,
                             cmfb=spice.cmfb_load(SIZING), switch_ohm=SIZING["integrator"]["switch_ohm"])
    return characterize.simulate(text, folder)[1]


@pytest.mark.parametrize("polarity", [1, -1])
def test_divisor_is_the_ideal_step(tmp_path, polarity):
    print(f"running ota_step at typical on a single-pole transconductor, polarity {polarity}")
    figures = run_step(ROOT / "tests/cases/step_single_pole_ota.spice", tmp_path / "step", polarity)
    load = spice.integrator_load(SIZING)
    ideal = load["cs_ff"] / load["ci_ff"] * 2 * STEP_V

    # Check the move from the held output and the divisor that the error took
    move = abs(figures["vod_final"] - figures["vod_hold"])
    divisor = 100 * figures["dev_max"] / figures["error_pct"]
    print(f"Cs/Ci times the input step {ideal:.5f} V, settled move {move:.5f} V, divisor {divisor:.5f} V")
    assert move == pytest.approx(ideal, rel=0.02)
    assert divisor == pytest.approx(ideal, rel=0.02)

    # Check the sense of the move
    assert math.copysign(1, figures["vod_final"] - figures["vod_hold"]) == -polarity


@pytest.mark.parametrize("polarity", [1, -1])
def test_real_ota_prints_every_figure(tmp_path, polarity):
    cell = netlist.write_cell("ota", SIZING, tmp_path / "netlist")
    print(f"running ota_step at typical on {cell.name}, polarity {polarity}")
    figures = run_step(cell, tmp_path / "step", polarity)
    for name in FIGURES:
        print(f"{name} {figures[name]:.5g}")
        assert math.isfinite(figures[name])

    # Check that each slope was read on the output that moves that way
    assert figures["output_fall"] < 0 < figures["output_rise"]
    assert figures["comp_fall"] < 0 < figures["comp_rise"]

    # Read the ringing of the phase-1 kick
    kick = transient.step_kick(tmp_path / "step", figures)
    if kick.reason:
        print(kick.reason)
    else:
        print(f"kick {1e3 * kick.overshoot:.4g} mV, ring {kick.ring_hz / 1e6:.4g} MHz, "
              f"decay {kick.decay_s * 1e9:.4g} ns")
    assert 1e3 * kick.overshoot == pytest.approx(figures["overshoot_mv"], rel=0.01)
    for value in (kick.ring_hz, kick.decay_s):
        assert (value is None and kick.reason) or (math.isfinite(value) and value > 0)


# Kick reader on synthetic waveforms

def damped_sine(frequency, decay, stop=20e-9, step=1e-12):
    time = np.arange(0, stop, step)
    return time, np.exp(-time / decay) * np.sin(2 * np.pi * frequency * time)


def lobes(heights, width=1e-9, points=1000):
    """Half sines of alternating sign, each of the given height at its middle sample."""
    shape = np.sin(np.pi * np.arange(points) / points)
    value = np.concatenate([(-1) ** index * height * shape for index, height in enumerate(heights)])
    return width / points * np.arange(len(value)), value


def write_waveform(path, time, value):
    rows = "".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(time, value))
    path.write_text(" time            vod            \n" + rows)
    return path


def test_damped_sine_reads_its_frequency_and_decay():
    time, value = damped_sine(850e6, 0.6e-9)
    kick = transient.kick(time, value, 0.0)
    print(f"ring {kick.ring_hz / 1e6:.2f} MHz, decay {kick.decay_s * 1e9:.4f} ns")
    assert kick.ring_hz == pytest.approx(850e6, rel=0.02)
    assert kick.decay_s == pytest.approx(0.6e-9, rel=0.02)
    assert kick.reason is None


def test_overshoot_is_read_exactly():
    time, value = lobes([0.5, 0.125, 0.03125, 0.001])
    kick = transient.kick(time, value + 0.25, 0.25)
    print(f"overshoot {kick.overshoot}")
    assert kick.overshoot == 0.5


@pytest.mark.parametrize("ahead", [[], [0.1]])
def test_largest_peak_is_the_overshoot(ahead):
    heights = ahead + [0.3 / 3 ** index for index in range(7)]
    time, value = lobes(heights + [0.0])
    kick = transient.kick(time, value, 0.0)
    print(f"first lobes {heights[:3]}: overshoot {kick.overshoot}, ring {kick.ring_hz / 1e6:.1f} MHz, "
          f"decay {kick.decay_s * 1e9:.4f} ns")
    assert kick.overshoot == 0.3
    assert kick.ring_hz == pytest.approx(500e6, rel=1e-6)
    assert kick.decay_s == pytest.approx(1e-9 / math.log(3), rel=1e-6)


def test_overdamped_response_has_no_ringing():
    time = np.arange(0, 20e-9, 1e-12)
    kick = transient.kick(time, 0.1 * np.exp(-time / 1e-9), 0.0)
    print(kick.reason)
    assert kick.overshoot == 0.1
    assert kick.ring_hz is None and kick.decay_s is None
    assert "overdamped" in kick.reason


def test_file_round_trip(tmp_path):
    time, value = damped_sine(850e6, 0.6e-9, step=5e-12)
    read = transient.read_waveform(write_waveform(tmp_path / "vod.txt", time, value), "vod")
    assert np.allclose(read[0], time, rtol=1e-7) and np.allclose(read[1], value, rtol=1e-7, atol=1e-15)


def test_missing_file_fails(tmp_path):
    with pytest.raises(transient.TransientError, match="no such waveform file"):
        transient.read_waveform(tmp_path / "vod.txt", "vod")


def test_truncated_file_fails(tmp_path):
    time, value = damped_sine(850e6, 0.6e-9, step=5e-12)
    path = write_waveform(tmp_path / "vod.txt", time, value)
    path.write_text(path.read_text()[:-9])
    with pytest.raises(transient.TransientError, match="cut short"):
        transient.read_waveform(path, "vod")


@pytest.mark.parametrize("row, match", [(" 1.0e-9  nan \n", "not a finite number"),
                                        (" 1.0e-9  -4.9e-01  2.0 \n", "not a time and a value"),
                                        (" 1.0e-9  volts \n", "not a time and a value")])
def test_garbled_row_fails(tmp_path, row, match):
    time, value = damped_sine(850e6, 0.6e-9, stop=1e-9, step=50e-12)
    path = write_waveform(tmp_path / "vod.txt", time, value)
    path.write_text(path.read_text() + row)
    with pytest.raises(transient.TransientError, match=match):
        transient.read_waveform(path, "vod")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "vod.txt"
    path.write_bytes(b"\xff\xfe\x00\x01")
    with pytest.raises(transient.TransientError, match="not a text file"):
        transient.read_waveform(path, "vod")


def test_wrong_vector_fails(tmp_path):
    path = write_waveform(tmp_path / "vod.txt", *damped_sine(850e6, 0.6e-9, step=50e-12))
    with pytest.raises(transient.TransientError, match="header"):
        transient.read_waveform(path, "vout")


def test_too_few_points_fail(tmp_path):
    path = write_waveform(tmp_path / "vod.txt", [0.0, 1e-9, 2e-9], [0.1, -0.05, 0.0])
    with pytest.raises(transient.TransientError, match="fewer than"):
        transient.read_waveform(path, "vod")
    with pytest.raises(transient.TransientError, match="fewer than"):
        transient.kick([0.0, 1e-9, 2e-9], [0.1, -0.05, 0.0], 0.0)


def test_nan_fails():
    time, value = damped_sine(850e6, 0.6e-9)
    with pytest.raises(transient.TransientError, match="not a finite number"):
        transient.kick(time, value, float("nan"))
    value[100] = float("nan")
    with pytest.raises(transient.TransientError, match="not a finite number"):
        transient.kick(time, value, 0.0)


def test_short_record_fails():
    time, value = damped_sine(850e6, 0.6e-9)
    with pytest.raises(transient.TransientError, match="record runs"):
        transient.window(time, value, 1e-9, 100e-9)


def test_record_that_ends_ringing_fails():
    time, value = damped_sine(850e6, 0.6e-9, stop=2e-9)
    with pytest.raises(transient.TransientError, match="still rings"):
        transient.kick(time, value, 0.0)
