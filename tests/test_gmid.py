"""gm/ID table tests"""

import math
import os
import struct
import zipfile

import numpy as np
import pytest

from gurds import ROOT, gmid

EXCERPTS = sorted((ROOT / "tests/cases").glob("gmid_*.csv"))
DEVICE = gmid.EXCERPT["device"]

# Devices of the ota that the table misses by more than gmid.OTA_LIMIT, the same at every corner
SHARED_OVERLAP = ("Cgg {}: the one-finger table counts in full the part of the overlap capacitance "
                  "that the device's four fingers share")
OTA_MISSES = {
    "m1a": SHARED_OVERLAP.format("+12 to +13 %"),
    "m5a": SHARED_OVERLAP.format("+12 to +13 %"),
    "m6a": SHARED_OVERLAP.format("+17 to +19 %"),
    "msa": "gds +11 to +12 %: a finger of 0.65 um, narrower than the 2 um of the table",
    "mpc": "gm -11 to -13 %: a finger of 0.55 um, narrower than the 2 um of the table",
}


@pytest.fixture(scope="module")
def excerpt(tmp_path_factory):
    """The excerpt of tests/cases written as tables in a folder of their own."""
    assert EXCERPTS, "tests/cases holds no gmid_*.csv excerpt"
    folder = tmp_path_factory.mktemp("excerpt")
    gmid.tables_from_excerpt(EXCERPTS, folder)
    return folder


def excerpt_table(folder, corner="typical"):
    return gmid.table_of(DEVICE, corner, folder)


# Excerpt

def test_excerpt_names_its_generator():
    for path in EXCERPTS:
        first = path.read_text().splitlines()[0]
        print(f"{path.name}: {first}")
        assert first.startswith("# Written by ") and "gurds.gmid --excerpt" in first


def test_excerpt_holds_the_grid_it_was_cut_from(excerpt):
    for corner in gmid.EXCERPT["corners"]:
        table = excerpt_table(excerpt, corner)
        for key in ("length", "vds", "vsb"):
            assert list(table.axes[key]) == pytest.approx(gmid.EXCERPT[key])
        assert table.axes["vgs"][-1] == pytest.approx(gmid.VGS_STOP)
        assert table.width == gmid.WIDTH_UM
        assert table.temperature == gmid.corner_of(corner)["temp"]


@pytest.mark.parametrize("damage, message", [
    ("missing row", "rows do not fill a grid"),
    ("garbled", "not a number"),
    ("missing column", "a column is missing"),
])
def test_a_damaged_excerpt_is_refused(tmp_path, damage, message):
    lines = EXCERPTS[0].read_text().splitlines()
    if damage == "missing row":
        del lines[7]
    elif damage == "garbled":
        fields = lines[7].split(",")
        fields[8] = "1.2.3e-6"
        lines[7] = ",".join(fields)
    else:
        lines = [",".join(line.split(",")[:-1]) if not line.startswith("#") else line for line in lines]
    path = tmp_path / EXCERPTS[0].name
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.GmidError) as raised:
        gmid.read_excerpt(path)
    print(raised.value)
    assert message in str(raised.value)


def test_lookup_at_a_grid_point_gives_the_grid_values(excerpt):
    table = excerpt_table(excerpt)
    ratio = table.arrays["gm_id"][1, 0, 0]
    index = gmid.strong_side(ratio) + 5
    value, vgs = gmid.lookup(DEVICE, "typical", "id_w", float(ratio[index]), 4.0, 0.1, 0.0, folder=excerpt)
    print(f"gm/ID {ratio[index]:.3f} /V: VGS {vgs:.4f} V, ID/W {value:.4g} A/um")
    assert vgs == pytest.approx(table.axes["vgs"][index], abs=1e-9)
    assert value == pytest.approx(table.arrays["id_w"][1, 0, 0, index], rel=1e-9)


def test_lengths_are_interpolated_on_a_log_scale(excerpt):
    table = excerpt_table(excerpt)
    _, middle = table.curve("id_w", 2.0, 0.1, 0.0)
    expected = np.sqrt(table.arrays["id_w"][0, 0, 0] * table.arrays["id_w"][1, 0, 0])
    assert middle == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("name, low, high", [("length", 1.0, 4.0), ("vds", 0.1, 0.5), ("vsb", 0.0, 0.2)])
@pytest.mark.parametrize("edge", ["low", "high"])
def test_each_edge_of_the_grid(excerpt, name, low, high, edge):
    step = 1e-3 * (high - low)
    value = low if edge == "low" else high
    outward = -step if edge == "low" else step
    point = {"length": 2.0, "vds": 0.3, "vsb": 0.1}

    # Just inside
    point[name] = value - outward
    found, vgs = gmid.lookup(DEVICE, "typical", "ft", 12.0, folder=excerpt, **point)
    print(f"{name} {point[name]:g}: fT {found / 1e9:.3f} GHz at VGS {vgs:.3f} V")
    assert found > 0

    # Just past
    point[name] = value + outward
    with pytest.raises(gmid.GmidError) as raised:
        gmid.lookup(DEVICE, "typical", "ft", 12.0, folder=excerpt, **point)
    print(raised.value)
    assert "outside the table's" in str(raised.value)


@pytest.mark.parametrize("end", ["peak", "top"])
def test_gm_id_at_each_end_of_the_strong_side(excerpt, end):
    table = excerpt_table(excerpt)
    low, high = table.gm_id_range(2.0, 0.3, 0.1)
    print(f"strong side from {low:.3f} to {high:.3f} /V")
    value, factor = (high, 1 + 1e-4) if end == "peak" else (low, 1 - 1e-4)
    inside = gmid.lookup(DEVICE, "typical", "id_w", value / factor, 2.0, 0.3, 0.1, folder=excerpt)
    assert inside[0] > 0
    with pytest.raises(gmid.GmidError) as raised:
        gmid.lookup(DEVICE, "typical", "id_w", value * factor, 2.0, 0.3, 0.1, folder=excerpt)
    print(raised.value)
    assert "strong-inversion side" in str(raised.value)


@pytest.mark.parametrize("arguments, message", [
    ((DEVICE, "typical", "gain", 12.0, 2.0, 0.3), "no quantity 'gain'"),
    ((DEVICE, "typical", "id_w", math.nan, 2.0, 0.3), "gm/ID nan is not a number"),
    ((DEVICE, "typical", "id_w", True, 2.0, 0.3), "gm/ID True is not a number"),
    ((DEVICE, "typical", "id_w", 12.0, "2", 0.3), "length '2' is not a number"),
    (("nokit_nmos", "typical", "id_w", 12.0, 2.0, 0.3), "no device 'nokit_nmos'"),
    ((DEVICE, "nominal", "id_w", 12.0, 2.0, 0.3), "corner 'nominal' was not swept"),
])
def test_a_bad_request_is_refused(excerpt, arguments, message):
    with pytest.raises(gmid.GmidError) as raised:
        gmid.lookup(*arguments, folder=excerpt)
    print(raised.value)
    assert message in str(raised.value)


def test_a_corner_missing_from_the_folder_is_refused(excerpt):
    assert "fast_cold" not in gmid.EXCERPT["corners"]
    with pytest.raises(gmid.GmidError) as raised:
        gmid.lookup(DEVICE, "fast_cold", "id_w", 12.0, 2.0, 0.3, folder=excerpt)
    print(raised.value)
    assert "no such table; run make gmid" in str(raised.value)


def test_a_missing_table_file_is_refused(tmp_path):
    with pytest.raises(gmid.GmidError) as raised:
        gmid.lookup(DEVICE, "typical", "id_w", 12.0, 2.0, 0.3, folder=tmp_path)
    print(raised.value)
    assert str(raised.value) == f"{tmp_path / (DEVICE + '_typical.npz')}: no such table; run make gmid"


@pytest.mark.parametrize("damage, message", [
    ("garbled", "not a table"),
    ("no ft", "the table has no ft"),
    ("nan", "cgg_w holds a value that is not a positive finite number"),
    ("short", "id_w has the shape"),
])
def test_a_damaged_table_file_is_refused(excerpt, tmp_path, damage, message):
    path = tmp_path / f"{DEVICE}_typical.npz"
    with np.load(excerpt / path.name) as data:
        arrays = {key: np.array(data[key]) for key in data.files}
    if damage == "garbled":
        path.write_bytes(b"PK\x03\x04 not a zip archive")
    else:
        if damage == "no ft":
            del arrays["ft"]
        elif damage == "nan":
            arrays["cgg_w"][0, 0, 0, 3] = math.nan
        else:
            arrays["id_w"] = arrays["id_w"][..., :-1]
        np.savez(path, **arrays)
    with pytest.raises(gmid.GmidError) as raised:
        gmid.lookup(DEVICE, "typical", "id_w", 12.0, 2.0, 0.3, folder=tmp_path)
    print(raised.value)
    assert message in str(raised.value)


def npy_member(header):
    """An .npy member of version 1.0 with this header and a few bytes of data."""
    header = header.encode()
    header += b" " * (117 - len(header)) + b"\n"
    return b"\x93NUMPY\x01\x00" + struct.pack("<H", len(header)) + header + bytes(64)


@pytest.mark.parametrize("damage, reason", [
    ("deflate stream", "invalid code"),
    ("one bit", "Bad CRC-32 for file 'id_w.npy'"),
    ("header", "EOF in multi-line statement"),
    ("huge shape", "Unable to allocate"),
])
def test_a_garbled_member_is_refused_in_one_line(excerpt, tmp_path, damage, reason):
    path = tmp_path / f"{DEVICE}_typical.npz"
    print(f"loading a table whose id_w member has a garbled {damage}")

    # Copy the archive, then damage the member id_w.npy
    with zipfile.ZipFile(excerpt / path.name) as archive, zipfile.ZipFile(path, "w", zipfile.ZIP_DEFLATED) as copy:
        for info in archive.infolist():
            data = archive.read(info)
            if info.filename == "id_w.npy" and damage == "header":
                data = npy_member("{'descr': '<f8', 'fortran_order': False, 'shape': (2, 2")
            elif info.filename == "id_w.npy" and damage == "huge shape":
                data = npy_member("{'descr': '<f8', 'fortran_order': False, 'shape': (99999999999999,), }")
            copy.writestr(info, data)
    if damage in ("deflate stream", "one bit"):
        data = bytearray(path.read_bytes())
        with zipfile.ZipFile(path) as archive:
            offset = archive.getinfo("id_w.npy").header_offset
        start = offset + 30 + sum(struct.unpack("<HH", data[offset + 26:offset + 30]))
        if damage == "deflate stream":
            data[start + 16:start + 48] = b"\xff" * 32
        else:
            data[start + 100] ^= 1
        path.write_bytes(bytes(data))

    with pytest.raises(gmid.GmidError) as raised:
        gmid.lookup(DEVICE, "typical", "id_w", 12.0, 2.0, 0.3, folder=tmp_path)
    print(raised.value)
    assert str(raised.value).startswith(f"{path.resolve()}: not a table (")
    assert reason in str(raised.value) and "\n" not in str(raised.value)


def test_a_falling_axis_is_refused_as_such(excerpt, tmp_path):
    path = tmp_path / f"{DEVICE}_typical.npz"
    with np.load(excerpt / path.name) as data:
        arrays = {key: np.array(data[key]) for key in data.files}
    arrays["vds"] = arrays["vds"][::-1]
    for key in gmid.QUANTITIES:
        arrays[key] = arrays[key][:, ::-1]
    np.savez(path, **arrays)
    print(f"looking up a table with VDS points {list(arrays['vds'])}")
    with pytest.raises(gmid.GmidError) as raised:
        gmid.lookup(DEVICE, "typical", "id_w", 12.0, 2.0, 0.3, folder=tmp_path)
    print(raised.value)
    assert str(raised.value) == f"{path.resolve()}: the vds points are not at least two rising numbers"


# Sweep output

POINTS = len(gmid.VDS_V) * (round(gmid.VGS_STOP / gmid.VGS_STEP) + 1)


def write_sweep(path, names=("v-sweep", "vgs_point", "vds_point", "p0_ids"), rows=POINTS, edit=None):
    lines = [" ".join(names)]
    for index in range(rows):
        words = [f"{index:e}", f"{0.01 * (index % 121):e}", "1.000000e-01", "1.000000e-06"]
        if edit and index == 40:
            words = edit(words)
        lines.append(" ".join(words))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_whole_sweep_is_read(tmp_path):
    names, data = gmid.read_sweep(write_sweep(tmp_path / "sweep_0.txt"), 3)
    assert names == ["vgs_point", "vds_point", "p0_ids"]
    assert data.shape == (POINTS, 3)


@pytest.mark.parametrize("case, message", [
    ("missing column", "3 columns, not the scale and 3 vectors"),
    ("short row", ":42: not 4 finite numbers"),
    ("nan", ":42: not 4 finite numbers"),
    ("garbled", ":42: not 4 finite numbers"),
    ("ended early", "points, not the"),
    ("empty", "empty"),
    ("absent", "the sweep wrote no table"),
])
def test_damaged_sweep_output_is_refused(tmp_path, case, message):
    path = tmp_path / "sweep_0.txt"
    if case == "missing column":
        write_sweep(path, names=("v-sweep", "vgs_point", "vds_point"))
    elif case == "short row":
        write_sweep(path, edit=lambda words: words[:-1])
    elif case == "nan":
        write_sweep(path, edit=lambda words: words[:-1] + ["nan"])
    elif case == "garbled":
        write_sweep(path, edit=lambda words: words[:-1] + ["1.0e-0x"])
    elif case == "ended early":
        write_sweep(path, rows=POINTS - 1)
    elif case == "empty":
        path.write_text("")
    with pytest.raises(gmid.GmidError) as raised:
        gmid.read_sweep(path, 3)
    print(raised.value)
    assert message in str(raised.value)


# Table quantities from the raw parameters

K = 1.380649e-23
RAW = {"ids": 4e-5, "gm": 6e-4, "gmb": 1.2e-4, "gds": 2e-5, "vth": 0.45, "vdss": 0.08, "cgg": 5e-15, "cgs": 3e-15,
       "cgd": 1e-15, "cdd": 2e-15, "csb": 1.5e-15, "cgsol": 0.4e-15, "cgdol": 0.4e-15, "cjd": 0.6e-15,
       "cjs": 0.6e-15, "sid": 2.5e-23, "sfl": 1e-21}


def test_derive_at_one_point_against_a_hand_calculation():
    # Width and temperature far apart, so that taking one for the other shows
    raw = {name: np.array([value]) for name, value in RAW.items()}
    table = gmid.derive(raw, 85.0, 4.0)
    gamma = 2.5e-23 / (4 * K * (85 + 273.15) * 6e-4)
    print(f"ID/W {table['id_w'][0]:.4g} A/um, gamma {table['gamma'][0]:.5f} against {gamma:.5f} by hand")
    assert table["id_w"][0] == pytest.approx(1e-5, rel=1e-12, abs=0)
    assert table["cgg_w"][0] == pytest.approx(5.8e-15 / 4, rel=1e-12, abs=0)
    assert table["flicker_w"][0] == pytest.approx(1e-21 / 1e5 / 4, rel=1e-12, abs=0)
    assert table["gamma"][0] == pytest.approx(gamma, rel=1e-12, abs=0)
    assert table["gm_id"][0] == pytest.approx(15.0, rel=1e-12, abs=0)


def test_sweep_takes_its_own_width_and_temperature(tmp_path, monkeypatch):
    # Two points on each axis but VGS, so the run takes about a second
    monkeypatch.setattr(gmid, "LENGTHS_UM", (1.0, 2.0))
    monkeypatch.setattr(gmid, "VDS_V", (0.3, 0.6))
    monkeypatch.setattr(gmid, "VSB_V", (0.0, 0.2))
    print(f"sweeping one {DEVICE} finger of 3 um at slow_hot")
    table = gmid.read_table(gmid.sweep(DEVICE, "slow_hot", tmp_path, width_um=3.0))
    assert (table.width, table.temperature) == (3.0, 85.0)

    # Read the raw parameters at VDS 0.6 V and VGS 0.6 V from the run's own file
    lines = (tmp_path / f"runs/{DEVICE}_slow_hot/sweep_0.txt").read_text().splitlines()
    names = lines[0].split()
    row = dict(zip(names, map(float, lines[1 + 121 + 60].split())))
    assert (row["vds_point"], row["vgs_point"]) == pytest.approx((0.6, 0.6))
    density = abs(row["p0_ids"]) / 3.0
    gamma = abs(row["p0_sid"]) / (4 * K * (85 + 273.15) * abs(row["p0_gm"]))
    print(f"ID/W {table.arrays['id_w'][0, 1, 0, 60]:.5g} A/um against {density:.5g}, "
          f"gamma {table.arrays['gamma'][0, 1, 0, 60]:.4f} against {gamma:.4f}")
    assert table.arrays["id_w"][0, 1, 0, 60] == pytest.approx(density, rel=1e-9, abs=0)
    assert table.arrays["gamma"][0, 1, 0, 60] == pytest.approx(gamma, rel=1e-9, abs=0)


# Worst of a check

@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_worst_takes_the_largest_magnitude_in_either_order(order):
    rows = [{"corner": "typical", "error": 0.02}, {"corner": "slow_hot", "error": -0.04},
            {"corner": "fast_cold", "error": None}]
    if order == "reversed":
        rows.reverse()
    assert gmid.worst(rows, "error")["corner"] == "slow_hot"


def test_worst_of_nothing_fails():
    with pytest.raises(gmid.GmidError):
        gmid.worst([{"error": None}], "error")


# Hand calculation

def exponential_table(factor, temperature, leakage=False):
    """A table of one EKV curve, ID = I ln^2(1 + exp((VGS - VT)/(2 n kT/q))), with its exact gm/ID."""
    thermal = 1.380649e-23 * (temperature + 273.15) / 1.602176634e-19
    vgs = np.linspace(0, 1.2, 121)
    exponent = (vgs - 0.5) / (2 * factor * thermal)
    softplus = np.logaddexp(0, exponent)
    current = 1e-6 * softplus ** 2
    ratio = np.exp(exponent - softplus) / (factor * thermal * softplus)
    if leakage:
        # A leakage point at VGS = 0 above the plateau, and a dip above it
        ratio[0], ratio[1:4] = 2.5 * ratio[0], 0.5 * ratio[1:4]
    shape = (2, 2, 2, len(vgs))
    arrays = {key: np.ones(shape) for key in gmid.QUANTITIES}
    arrays["id_w"] = np.broadcast_to(current, shape).copy()
    arrays["gm_id"] = np.broadcast_to(ratio, shape).copy()
    return gmid.Table({**arrays, "length": [1.0, 2.0], "vds": [0.1, 0.2], "vsb": [0.0, 0.2], "vgs": vgs,
                       "width": 2.0, "temperature": temperature}, "exponential"), 1 / (factor * thermal)


@pytest.mark.parametrize("leakage", [False, True])
def test_slope_factor_of_an_exponential_curve(leakage):
    table, plateau = exponential_table(1.3, 85.0, leakage)
    found = gmid.weak_inversion(table)
    print(f"S {found['slope_mv']:.2f} mV/decade, n {found['n']:.4f}, plateau {found['plateau']:.3f} /V "
          f"against {plateau:.3f} /V")
    assert found["n"] == pytest.approx(1.3, rel=5e-3)
    assert found["plateau"] == pytest.approx(plateau, rel=0.02)


def test_less_than_a_decade_of_weak_inversion_is_refused():
    table, _ = exponential_table(1.3, 27.0)
    table.arrays["gm_id"][..., 6:] = 0.5 * table.arrays["gm_id"][..., 6:]
    with pytest.raises(gmid.GmidError) as raised:
        gmid.weak_inversion(table)
    print(raised.value)
    assert "less than one" in str(raised.value)


def test_plateau_is_one_over_n_kt_on_the_excerpt(excerpt):
    for corner in gmid.EXCERPT["corners"]:
        found = gmid.weak_inversion(excerpt_table(excerpt, corner))
        print(f"{corner}: plateau {found['plateau']:.2f} /V, n {found['n']:.3f}, 1/(n kT/q) {found['hand']:.2f} /V")
        assert abs(found["error"]) <= gmid.PLATEAU_LIMIT


def test_plateau_follows_the_temperature_on_the_excerpt(excerpt):
    scaled = gmid.temperature_scaling(excerpt_table(excerpt, "typical"), excerpt_table(excerpt, "slow_hot"))
    print(f"slow_hot over typical {scaled['ratio']:.4f}, T ratio {scaled['temperature_ratio']:.4f}, "
          f"plateau {scaled['plateau']:.2f} /V against {scaled['predicted']:.2f} /V")
    assert abs(scaled["error"]) <= gmid.TEMPERATURE_LIMIT


# The swept tables, which make gmid writes before the unit tests

@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("corner", gmid.CORNERS)
def test_tables_hold_the_whole_grid(device, corner):
    table = gmid.table_of(device, corner)
    assert list(table.axes["length"]) == pytest.approx(gmid.LENGTHS_UM)
    assert list(table.axes["vds"]) == pytest.approx(gmid.VDS_V)
    assert list(table.axes["vsb"]) == pytest.approx(gmid.VSB_V)
    assert len(table.axes["vgs"]) == round(gmid.VGS_STOP / gmid.VGS_STEP) + 1
    assert table.temperature == gmid.corner_of(corner)["temp"]


@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("corner", gmid.CORNERS)
def test_plateau_is_one_over_n_kt(device, corner):
    found = gmid.weak_inversion(gmid.table_of(device, corner))
    print(f"S {found['slope_mv']:.1f} mV/decade, n {found['n']:.3f}, plateau {found['plateau']:.2f} /V, "
          f"1/(n kT/q) {found['hand']:.2f} /V, {100 * found['error']:+.2f} %")
    assert abs(found["error"]) <= gmid.PLATEAU_LIMIT


@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("corner", ["slow_hot", "fast_cold"])
def test_plateau_follows_the_temperature(device, corner):
    scaled = gmid.temperature_scaling(gmid.table_of(device, "typical"), gmid.table_of(device, corner))
    print(f"{corner} over typical {scaled['ratio']:.4f}, T ratio {scaled['temperature_ratio']:.4f}, "
          f"{100 * scaled['error']:+.2f} %")
    assert abs(scaled["error"]) <= gmid.TEMPERATURE_LIMIT


def test_plateau_is_read_above_the_leakage():
    table = gmid.table_of("sg13_lv_pmos", "fast_cold")
    _, ratio = table.curve("gm_id", 4.0, 1.2, 0.0)
    limit = 1 / gmid.thermal_voltage(table.temperature)
    high, low = gmid.weak_inversion(table, 4.0, 1.2), gmid.weak_inversion(table)
    print(f"gm/ID at VGS = 0 is {ratio[0]:.1f} /V, above 1/(kT/q) = {limit:.1f} /V; "
          f"plateau {high['plateau']:.2f} /V at VDS 1.2 V and {low['plateau']:.2f} /V at 0.1 V")
    assert ratio[0] > limit
    assert high["plateau"] == pytest.approx(low["plateau"], rel=0.01)


# Second simulation

def test_check_points_lie_between_the_grid():
    for _, length, vds in gmid.CHECK_POINTS:
        assert not any(math.isclose(length, value) for value in gmid.LENGTHS_UM)
        assert not any(math.isclose(vds, value) for value in gmid.VDS_V)
        assert gmid.LENGTHS_UM[0] < length < gmid.LENGTHS_UM[-1] and gmid.VDS_V[0] < vds < gmid.VDS_V[-1]


@pytest.mark.parametrize("corner", gmid.CORNERS)
def test_lookup_against_a_second_simulation(tmp_path, corner):
    print(f"running {len(gmid.CHECK_POINTS) * len(gmid.DEVICES)} single devices at {corner}")
    rows = gmid.against_simulation(corner, tmp_path, jobs=2)
    for row in rows:
        errors = ", ".join(f"{key[:-6]} {100 * row[key]:+.2f} %" for key in row if key.endswith("_error"))
        print(f"{row['device']} gm/ID {row['gm_id']:g} L {row['length']:g} VDS {row['vds']:g}: {errors}")
    for quantity, limit in gmid.SIMULATION_LIMITS.items():
        found = gmid.worst(rows, f"{quantity}_error")
        print(f"worst {quantity}: {100 * found[f'{quantity}_error']:+.2f} % ({found['device']}, "
              f"gm/ID {found['gm_id']:g})")
        assert abs(found[f"{quantity}_error"]) <= limit


# Ota

@pytest.fixture(scope="module")
def ota_rows(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota")
    found = {}

    def rows(corner):
        if corner not in found:
            print(f"running the ota's operating point at {corner}")
            found[corner] = {row["device"]: row for row in gmid.against_ota(corner, folder / corner)}
            worst = gmid.worst(list(found[corner].values()), "worst_error")
            print(f"worst device at {corner}: {worst['device']} at {100 * worst['worst_error']:.2f} %")
        return found[corner]
    return rows


OTA_CASES = [pytest.param(corner, device, marks=pytest.mark.xfail(strict=True, reason=OTA_MISSES[device]))
             if device in OTA_MISSES else pytest.param(corner, device)
             for corner in gmid.CORNERS for device in gmid.characterize.DEVICES]


@pytest.mark.parametrize("corner, device", OTA_CASES)
def test_ota_device_against_the_table(ota_rows, corner, device):
    row = ota_rows(corner)[device]
    assert row["refused"] is None, row["refused"]
    print(f"{device}: gm/ID {row['gm_id']:.2f} /V, L {row['length']:g} um, VDS {row['vds']:.3f} V, "
          f"VSB {row['vsb']:.3f} V: gm {100 * row['gm_error']:+.2f} %, gds {100 * row['gds_error']:+.2f} %, "
          f"Cgg {100 * row['cgg_error']:+.2f} %")
    for key in ("gm_error", "gds_error", "cgg_error"):
        assert abs(row[key]) <= gmid.OTA_LIMIT, key


# Command and figures

def test_command_refuses_bad_options_before_sweeping(tmp_path, capsys):
    assert gmid.main(["--jobs", "0", "--out", str(tmp_path / "tables")]) == 1
    target = tmp_path / "figures.png"
    target.write_text("")
    assert gmid.main(["--figures", str(target), "--out", str(tmp_path / "tables")]) == 1
    assert not (tmp_path / "tables").exists()
    print(capsys.readouterr().err)


def test_figures_are_written(tmp_path):
    written = gmid.figures(tmp_path)
    print("\n".join(str(path) for path in written))
    assert [path.name for path in written] == ["gm_id_vgs.png", "gm_gds.png", "ft.png"]
    assert all(path.stat().st_size > 10000 for path in written)
