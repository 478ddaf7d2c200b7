"""Noise testbench and its reader"""

import math

import numpy as np
import pytest

from gurds import ROOT, characterize, netlist, noise, sizing, theory

SIZING = sizing.load(ROOT / "designs/frontend/sizing.toml")
CORNERS = {corner["name"]: corner for corner in characterize.corners()}
RESISTOR = ROOT / "tests/cases/noise_resistor.spice"
# Resistor in series with inp in noise_resistor
RESISTOR_OHM = 10e3


@pytest.mark.parametrize("corner", CORNERS)
def test_resistor_against_4ktr(tmp_path, corner):
    kelvin = CORNERS[corner]["temp"] + 273.15
    hand = 1e9 * math.sqrt(4 * theory.BOLTZMANN * kelvin * RESISTOR_OHM)
    print(f"running ota_noise at {corner} on a noiseless amplifier behind {RESISTOR_OHM / 1e3:g} kohm, "
          f"4kTR at {kelvin:.2f} K gives {hand:.4f} nV/sqrt(Hz)")
    found = noise.run(CORNERS[corner], RESISTOR, SIZING, tmp_path / "noise")
    print(f"white {found['white_nv']:.4f} nV/sqrt(Hz), at 10 kHz {found['flicker_nv']:.4f} nV/sqrt(Hz)")
    assert found["white_nv"] == pytest.approx(hand, rel=0.02)
    assert found["flicker_nv"] == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("corner", CORNERS)
def test_real_ota_reads_white_and_flicker(tmp_path, corner):
    cell = netlist.write_cell("ota", SIZING, tmp_path / "netlist")
    print(f"running ota_noise at {corner} on {cell.name}")
    found = noise.run(CORNERS[corner], cell, SIZING, tmp_path / "noise")
    print(f"white {found['white_nv']:.2f} nV/sqrt(Hz), at 10 kHz {found['flicker_nv']:.2f} nV/sqrt(Hz)")
    assert 0 < found["white_nv"] < found["flicker_nv"]


# Reader on synthetic records

def write_record(path, frequency, density):
    rows = "".join(f" {f:.8e}  {d:.8e} \n" for f, d in zip(frequency, density))
    path.write_text(" frequency       density        \n" + rows)
    return path


def flicker_and_white(start=1e3, stop=100e6, white=10e-9, corner_hz=1e6):
    frequency = np.logspace(math.log10(start), math.log10(stop), 1 + 50 * round(math.log10(stop / start)))
    return frequency, white * np.sqrt(1 + corner_hz / frequency)


def test_white_is_the_rms_over_the_band(tmp_path):
    frequency, density = flicker_and_white()
    found = noise.figures(write_record(tmp_path / "noise.txt", frequency, density))

    # Integrate white ** 2 * (1 + fc / f) from 1 MHz to 10 MHz by hand
    white = 1e9 * 10e-9 * math.sqrt((9e6 + 1e6 * math.log(10)) / 9e6)
    flicker = 1e9 * 10e-9 * math.sqrt(1 + 1e6 / 10e3)
    print(f"white {found['white_nv']:.4f} against {white:.4f}, flicker {found['flicker_nv']:.4f} "
          f"against {flicker:.4f} nV/sqrt(Hz)")
    assert found["white_nv"] == pytest.approx(white, rel=1e-3)
    assert found["flicker_nv"] == pytest.approx(flicker, rel=1e-6)


def test_missing_result_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="no .noise result") as raised:
        noise.figures(tmp_path / "noise.txt")
    print(raised.value)
    assert "noise.txt" in str(raised.value) and "noise density" in str(raised.value)


@pytest.mark.parametrize("row", [" 1.1e8  nan \n", " 1.1e8  2e-8  3e-8 \n", " 1.1e8  volts \n"])
def test_garbled_row_fails(tmp_path, row):
    path = write_record(tmp_path / "noise.txt", *flicker_and_white())
    path.write_text(path.read_text() + row)
    with pytest.raises(noise.NoiseError, match="is not a frequency and a density") as raised:
        noise.figures(path)
    print(raised.value)
    assert len(str(raised.value).splitlines()) == 1 and "noise.txt:253:" in str(raised.value)


@pytest.mark.parametrize("start, stop", [(20e3, 100e6), (1e3, 1e6), (1e3, 9e6)])
def test_record_short_of_the_band_fails(tmp_path, start, stop):
    frequency, density = flicker_and_white()
    inside = (frequency >= start) & (frequency <= stop)
    path = write_record(tmp_path / "noise.txt", frequency[inside], density[inside])
    with pytest.raises(noise.NoiseError, match="not over 10 kHz to 10 MHz") as raised:
        noise.figures(path)
    print(raised.value)
    assert "noise.txt: white and flicker noise" in str(raised.value)


def test_cut_short_record_fails(tmp_path):
    path = write_record(tmp_path / "noise.txt", *flicker_and_white())
    path.write_text(path.read_text()[:-5])
    with pytest.raises(noise.NoiseError, match="cut short"):
        noise.figures(path)
