"""Flicker coefficients and the ota's hand figure"""

import math

import numpy as np
import pytest

from gurds import ROOT, characterize, flicker, gmid, netlist, sizing, spice, verify

SIZING = sizing.load(ROOT / "designs/frontend/sizing.toml")
CORNERS = {corner["name"]: corner for corner in characterize.corners()}
GARBLED = ROOT / "tests/cases/flicker_garbled.txt"
# ota_noise at typical, density at 10 kHz
SIMULATED_TYPICAL_NV = 146.7


def write_record(path, frequency, density):
    rows = "".join(f" {f:.8e}  {d:.8e} \n" for f, d in zip(frequency, density))
    path.write_text(" frequency        density         \n" + rows)
    return path


# Extraction on a synthetic record

def test_fit_recovers_known_coefficient(tmp_path):
    k_v2um2, exponent, white_v2, width_um, length_um = 3e-10, 0.9, 1e-17, 20.0, 0.5
    frequency = np.logspace(0, 7, 36)
    power = k_v2um2 / (width_um * length_um * frequency ** exponent) + white_v2
    path = write_record(tmp_path / "flicker.txt", frequency, np.sqrt(power))

    # Hand value: 3e-10 V^2 um^2 over 10 um^2 is 3e-11 V^2/Hz at 1 Hz
    a, found_exponent, found_white = flicker.fit(*flicker.read_record(path), path)
    print(f"fitted {a:.4e} V^2/Hz at 1 Hz, af {found_exponent:.4f}, white {found_white:.3e} V^2/Hz")
    assert a == pytest.approx(3e-11, rel=1e-3)
    assert a * width_um * length_um == pytest.approx(k_v2um2, rel=1e-3)
    assert found_exponent == pytest.approx(exponent, abs=1e-3)
    assert found_white == pytest.approx(white_v2, rel=1e-2)


def test_fit_refuses_a_spectrum_it_cannot_explain(tmp_path):
    frequency = np.logspace(0, 7, 36)
    density = 1e-8 * (1 + 0.3 * np.sin(frequency))
    print("fitting a rippled spectrum")
    with pytest.raises(flicker.FlickerError, match="misses the spectrum"):
        flicker.fit(frequency, density, "ripple")


# Hand formula

def test_gate_density_by_hand():
    found = flicker.Coefficient("sg13_lv_nmos", "typical", 20.0, 0.5, 1e-4, 0.37, 1.3e-3, 2e-10, 1.0, 1e-17, 2e-10)

    # 2e-10 V^2 um^2 over 10 um^2 and 1e4 Hz
    print(f"S_vg at 10 kHz {found.density_v2(1e4):.4e} V^2/Hz")
    assert found.density_v2(1e4) == pytest.approx(2e-15, rel=1e-12)


def test_ota_density_by_hand():
    gm = {"m1a": 1e-3, "m4a": 5e-4, "m3a": 2e-4}
    gate_power = {"m1a": 1e-14, "m4a": 4e-14, "m3a": 1e-13}

    # 2 (1e-14 + 0.25 * 4e-14 + 0.04 * 1e-13)
    found = flicker.ota_density(gm, gate_power)
    print(f"ota density {found:.4e} V^2/Hz against 4.8e-14")
    assert found == pytest.approx(4.8e-14, rel=1e-12)


def test_ota_density_weighs_halves_as_the_white_figure():
    op = {"m1a_gm": 6e-4, "m4a_gm": 4.5e-4, "m3a_gm": 2.5e-4}
    kelvin = 27 + verify.KELVIN
    thermal = {device: 4 * verify.BOLTZMANN * kelvin * verify.GAMMA / op[f"{device}_gm"]
               for device in flicker.FIRST_STAGE}
    gm = {device: op[f"{device}_gm"] for device in flicker.FIRST_STAGE}
    found = 1e9 * math.sqrt(flicker.ota_density(gm, thermal))
    print(f"thermal gate densities through ota_density {found:.4f}, white_density_nv "
          f"{verify.white_density_nv(op, 27):.4f} nV/sqrt(Hz)")
    assert found == pytest.approx(verify.white_density_nv(op, 27), rel=1e-12)


# Damaged run results

def test_missing_record_names_the_file(tmp_path):
    path = tmp_path / "flicker.txt"
    print(f"reading {path}, which does not exist")
    with pytest.raises(flicker.FlickerError) as error:
        flicker.read_record(path)
    assert str(path) in str(error.value) and "\n" not in str(error.value)


def test_garbled_record_names_the_file_and_row():
    print(f"reading {GARBLED}, which has nan on its fifth line")
    with pytest.raises(flicker.FlickerError) as error:
        flicker.read_record(GARBLED)
    assert f"{GARBLED}:5:" in str(error.value) and "\n" not in str(error.value)


def test_log_without_a_figure_names_the_file(tmp_path):
    log = tmp_path / "run.log"
    print(f"parsing {log} without point_gm")
    figures = spice.parse_figures("point_id = 1.0e-04\n", log)
    with pytest.raises(spice.SpiceError) as error:
        figures["point_gm"]
    assert str(log) in str(error.value) and "\n" not in str(error.value)


def test_unreachable_current_names_the_log(tmp_path):
    print("asking a 5 um PMOS for 300 uA")
    with pytest.raises(flicker.FlickerError) as error:
        flicker.measure("sg13_lv_pmos", "typical", 5.0, 0.5, 1, 300e-6, 0.6, tmp_path / "run")
    assert str(tmp_path / "run/run.log") in str(error.value) and "\n" not in str(error.value)


# Kit

@pytest.mark.parametrize("device", flicker.DEVICES)
def test_kit_flicker_scales_with_area(tmp_path, device):
    wide = flicker.measure(device, "typical", 20.0, 0.5, 4, 100e-6, 0.6, tmp_path / "wide")
    narrow = flicker.measure(device, "typical", 5.0, 0.5, 1, 25e-6, 0.6, tmp_path / "narrow")
    print(f"{device}: K {wide.k_v2um2:.4e} at 20 um, {narrow.k_v2um2:.4e} V^2 um^2 at 5 um, "
          f"af {wide.exponent:.4f}, K of sfl {wide.model_k_v2um2:.4e}")
    assert narrow.k_v2um2 == pytest.approx(wide.k_v2um2, rel=0.01)
    assert wide.model_k_v2um2 == pytest.approx(wide.k_v2um2, rel=0.01)
    assert wide.exponent == pytest.approx(1.0, abs=0.01)


def test_ota_prediction_at_typical(tmp_path):
    corner = CORNERS["typical"]
    cell = netlist.write_cell("ota", SIZING, tmp_path / "netlist")
    print("running the operating point of the phase-2 fixture at typical")
    point = gmid.ota_operating_point(corner, cell, SIZING, tmp_path / "op")

    # Drop what the operating point of gurds.verify does not hold
    op = {key: value for key, value in point.items() if not key.endswith(("_vsb", "_vgs"))}
    predicted = flicker.density_nv(op, SIZING, corner, tmp_path / "flicker")
    ratio = predicted / SIMULATED_TYPICAL_NV
    print(f"predicted {predicted:.2f} nV/sqrt(Hz) at 10 kHz, simulated {SIMULATED_TYPICAL_NV} nV/sqrt(Hz), "
          f"ratio {ratio:.3f}")
    assert verify.LOW <= ratio <= verify.HIGH
