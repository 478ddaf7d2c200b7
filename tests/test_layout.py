"""Layout writer tests"""

import copy
import re
import shutil

import pytest

from gurds import ROOT, layout, netlist, sizing

SIZING = sizing.load(ROOT / "designs/frontend/sizing.toml")


def resized(**changes):
    data = copy.deepcopy(SIZING)
    for key, value in changes.items():
        if key.startswith(("cc_", "rz_")):
            data["ota"][key] = value
        else:
            group, name = key.split("__")
            data["ota"]["group"][group][name] = value
    return data


@pytest.mark.parametrize("model, w_um, l_um", [
    ("cap_cmim", 1.99, 12.0),
    ("cap_cmim", 12.0, 1.99),
    ("cap_cmim", 30.01, 12.0),
    ("sg13_lv_nmos", 2.0, 0.12),
    ("sg13_lv_pmos", 2.0, 0.12),
    ("sg13_lv_nmos", 0.14, 1.0),
    ("sg13_lv_pmos", 29.01, 0.2),
    ("rppd", 0.49, 4.0),
    ("rppd", 0.5, 0.49),
    ("rppd", 2.01, 4.0),
    ("rppd", 0.5, 20.01),
])
def test_size_outside_the_generator_refused(model, w_um, l_um):
    with pytest.raises(layout.LayoutError, match="outside .* the range of Magic's sg13g2::"):
        layout.check_size(model, w_um, l_um)


@pytest.mark.parametrize("model, w_um, l_um", [
    ("cap_cmim", 2.0, 2.0),
    ("cap_cmim", 30.0, 30.0),
    ("sg13_lv_nmos", 0.15, 0.13),
    ("sg13_lv_pmos", 2.0, 0.13),
    ("sg13_lv_nmos", 29.0, 29.0),
    ("rppd", 0.5, 0.5),
    ("rppd", 2.0, 20.0),
])
def test_size_inside_the_generator_passes(model, w_um, l_um):
    assert layout.check_size(model, w_um, l_um) == (round(w_um * 1000), round(l_um * 1000))


def test_size_off_the_grid_refused():
    with pytest.raises(layout.LayoutError, match="off the 10 nm grid"):
        layout.check_size("sg13_lv_nmos", 3.333, 0.2)


@pytest.mark.parametrize("changes, name", [
    ({"cc_w_um": 1.99}, "xcca"),
    ({"input__l_um": 0.12}, "xm1a"),
    ({"output__w_um": 1.4, "output__nf": 10}, "xm6a"),
])
def test_writer_stops_before_magic_on_a_clamped_size(tmp_path, changes, name):
    with pytest.raises(layout.LayoutError, match=f"{name}: .* outside"):
        layout.write_tcl("ota", resized(**changes), tmp_path / "ota.tcl")
    assert not (tmp_path / "ota.tcl").exists()


def test_script_labels_every_port_on_metal(tmp_path):
    script, gds = layout.write_tcl("ota", SIZING, tmp_path / "ota.tcl", tmp_path / "ota.gds")
    text = script.read_text()
    for port in netlist.CELL_PORTS["ota"]:
        assert re.search(rf"^pin {port} m\d ", text, re.M), port
    assert f"gds write {gds}" in text


def test_devices_come_from_the_kit_generators(tmp_path):
    script, _ = layout.write_tcl("ota", SIZING, tmp_path / "ota.tcl", tmp_path / "ota.gds")
    text = script.read_text()
    generators = set(re.findall(r"magic::gencell_makecell sg13g2::(\w+)", text))
    assert generators == {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"}
    assert "gds read" not in text and "getcell sg13" not in text


def plan():
    devices, capacitors = layout.schematic("ota", SIZING)
    return devices, layout.ota_plan(devices, capacitors)


def test_dummies_have_every_terminal_on_one_net():
    _, drawn = plan()
    for tier in drawn.tiers:
        for row in tier.rows:
            for index, finger in enumerate(row.fingers):
                if not finger.device:
                    ends = {finger.gate, row.contacts[index], row.contacts[index + 1]}
                    print(f"{tier.name}: dummy on {sorted(ends)}")
                    assert len(ends) == 1, (tier.name, ends)
                    if tier.name not in ("input", "cascode"):
                        assert ends <= {"vss", "vdd"}, (tier.name, ends)


@pytest.mark.parametrize("device", ["xm1a", "xm1b", "xm5a", "xm5b"])
def test_input_and_cascode_dummies_share_the_diffusion(device):
    _, drawn = plan()
    row = next(row for tier in drawn.tiers for row in tier.rows
               if any(finger.device == device for finger in row.fingers))
    print(f"{device}: row of {len(row.fingers)} fingers from {row.contacts[0]} to {row.contacts[-1]}")
    assert not row.fingers[0].device and not row.fingers[-1].device
    assert row.contacts[0] == row.contacts[1] and row.contacts[-1] == row.contacts[-2]


def centroids(drawn):
    found = {}
    for tier in drawn.tiers:
        for row in tier.rows:
            for index, finger in enumerate(row.fingers):
                if finger.device:
                    found.setdefault(finger.device, []).append((row.gate_x(index), tier.y))
    return {name: (sum(x for x, _ in places) / len(places), places[0][1]) for name, places in found.items()}


def test_halves_are_mirror_images():
    _, drawn = plan()
    axis = drawn.frame["right"] / 2
    found = centroids(drawn)
    pairs = [name for name in found if name.endswith("a") and name[:-1] + "b" in found]
    assert len(pairs) == 7, pairs
    for name in pairs:
        (xa, ya), (xb, yb) = found[name], found[name[:-1] + "b"]
        print(f"{name[1:-1]}: a at {xa - axis:+.0f} nm, b at {xb - axis:+.0f} nm from the axis")
        assert ya == yb
        assert abs((xa - axis) + (xb - axis)) <= 10


def test_mirror_check_sees_a_shifted_half():
    _, drawn = plan()
    row = next(row for tier in drawn.tiers for row in tier.rows if row.fingers[0].device == "xmsb")
    row.x += 20
    axis = drawn.frame["right"] / 2
    found = centroids(drawn)
    assert abs((found["xmsa"][0] - axis) + (found["xmsb"][0] - axis)) > 10


def test_tail_and_bias_mirror_share_a_row_and_finger_width():
    devices, drawn = plan()
    assert devices["xm0"].width == devices["xmb1"].width == devices["xmb2"].width
    row = next(row for tier in drawn.tiers for row in tier.rows
               if any(finger.device == "xm0" for finger in row.fingers))
    assert {finger.device for finger in row.fingers} >= {"xm0", "xmb1", "xmb2"}


@pytest.mark.parametrize("first, second", [("xm6a", "xm6b"), ("xm7a", "xm7b")])
def test_output_arrays_have_even_unit_counts(first, second):
    devices, _ = plan()
    for name in (first, second):
        count = layout.units(devices, name, 2)
        print(f"{name}: {count} units of two fingers")
        assert count % 2 == 0


def test_every_finger_is_drawn():
    devices, capacitors = layout.schematic("ota", SIZING)
    drawn = {}
    for tier in layout.ota_plan(devices, capacitors).tiers:
        for row in tier.rows:
            for finger in row.fingers:
                if finger.device:
                    drawn[finger.device] = drawn.get(finger.device, 0) + 1
    assert drawn == {name: device.fingers for name, device in devices.items()}


def test_magic_writes_the_gds(tmp_path):
    assert shutil.which("magic"), "Magic is not on PATH"
    script, gds = layout.write_tcl("ota", SIZING, tmp_path / "ota.tcl", tmp_path / "ota.gds")
    assert layout.finish("ota", SIZING, script, gds) == gds
    assert gds.stat().st_size > 10000


# Resistors

def lone_resistor(tmp_path, length_um):
    """A GDS of one rppd from the kit's generator, and the lengths that the marking must find."""
    script = tmp_path / "lone.tcl"
    gds = tmp_path / "lone.gds"
    script.write_text(f"""drc off
cellname create lone
load lone
set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l {length_um} m 1 nx 1 bar 0 guard 0 doports 0]
box values 0 0 0 0
getcell $cell child 0 0 parent 0um 0um
select top cell
gds write {gds}
puts "GDS WRITTEN"
quit -noprompt
""")
    return layout.run_magic(script, gds)


@pytest.mark.parametrize("lengths, found", [([4500], True), ([4400], False), ([4500, 4500], False), ([], False)])
def test_marking_finds_the_drawn_resistors(tmp_path, lengths, found):
    gds = lone_resistor(tmp_path, 4.5)
    if found:
        assert layout.mark_resistors(gds, lengths) == gds
    else:
        with pytest.raises(layout.LayoutError, match="KLayout found poly resistors of \\[4500\\] nm"):
            layout.mark_resistors(gds, lengths)


def test_marking_without_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(layout.shutil, "which", lambda name: None)
    with pytest.raises(layout.LayoutError, match="klayout is not on PATH"):
        layout.mark_resistors(tmp_path / "none.gds", [4500])


def test_marking_a_missing_gds_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="KLayout did not mark"):
        layout.mark_resistors(tmp_path / "none.gds", [4500])


def test_resistors_lie_under_their_caps():
    _, drawn = plan()
    for resistor in drawn.resistors:
        left, bottom, right, top = resistor.cap.metal5
        x1, y1, x2, y2 = resistor.implant
        print(f"{resistor.part.name}: implant {x1}..{x2}, {y1}..{y2} under plate {left}..{right}, {bottom}..{top}")
        assert left <= x1 and x2 <= right and bottom <= y1 and y2 <= top
    first, second = drawn.resistors
    axis = drawn.frame["right"] / 2
    assert first.y == second.y and abs((first.cap.x - axis) + (second.cap.x - axis)) <= 10


@pytest.mark.parametrize("length, refusal", [
    (10.5, None),
    (10.9, "no trunk joins o1a in caps"),
    (11.0, "xrza: at l = 11 um it leaves no room for a trunk"),
])
def test_resistor_longer_than_its_trunk_room_refused(length, refusal):
    data = resized(rz_l_um=length, cc_w_um=12.0, cc_l_um=12.0)
    devices, passives = layout.schematic("ota", data)
    if refusal:
        with pytest.raises(layout.LayoutError, match=refusal):
            layout.ota_plan(devices, passives)
    else:
        layout.ota_plan(devices, passives)


@pytest.mark.parametrize("change, message", [
    ({"second": "outp"}, "xrza must end on the top plate mza of xcca"),
])
def test_resistor_off_its_cap_refused(change, message):
    devices, passives = layout.schematic("ota", SIZING)
    for key, value in change.items():
        setattr(passives["xrza"], key, value)
    with pytest.raises(layout.LayoutError, match=message):
        layout.ota_plan(devices, passives)


@pytest.mark.parametrize("words, message", [
    ("xrza o1a mza vdd rppd w=0.5u l=4.4u b=0 m=1", "draws an rppd over vss"),
    ("xrza o1a mza vss rppd w=0.5u l=4.4u b=1 m=1", "no bend"),
    ("xrza o1a mza vss rppd w=0.5u l=4.4u b=0 m=2", "m=1"),
])
def test_resistor_the_writer_cannot_draw_refused(monkeypatch, words, message):
    text = layout.netlist.render_cell("ota", SIZING)
    line = next(line for line in text.splitlines() if line.startswith("xrza "))
    monkeypatch.setattr(layout.netlist, "render_cell", lambda cell, sizing: text.replace(line, words))
    with pytest.raises(layout.LayoutError, match=message):
        layout.schematic("ota", SIZING)


def test_device_without_a_generator_refused():
    with pytest.raises(layout.LayoutError, match="no Magic generator is known for nosuchdevice"):
        layout.check_size("nosuchdevice", 2.0, 1.0)


# Finger count

@pytest.mark.parametrize("changes, message", [
    ({"tail__m": 4}, "xm0: ng = 18 and m = 4 give 72 fingers, and the writer draws at most 64 of one device"),
    ({"tail__m": 1000000000}, "xm0: ng = 18 and m = 1000000000 give 18000000000 fingers, and the writer draws "
                              "at most 64 of one device"),
    ({"tail__nf": 65, "tail__w_um": 130.0}, "xm0: ng = 65 and m = 1 give 65 fingers, and the writer draws "
                                            "at most 64 of one device"),
])
def test_writer_refuses_too_many_fingers_before_it_allocates(tmp_path, changes, message):
    import tracemalloc

    # Go round the sizing reader, which refuses these first
    tracemalloc.start()
    with pytest.raises(layout.LayoutError) as raised:
        layout.write_tcl("ota", resized(**changes), tmp_path / "ota.tcl")
    peak = tracemalloc.get_traced_memory()[1]
    tracemalloc.stop()
    print(f"{raised.value} (peak {peak / 1e6:.2f} MB)")
    assert str(raised.value) == message
    assert peak < 10e6
    assert not (tmp_path / "ota.tcl").exists()


@pytest.mark.parametrize("changes", [{"tail__nf": 16, "tail__w_um": 32.0, "tail__m": 4},
                                     {"tail__nf": 64, "tail__w_um": 128.0}, {"load__m": 16}])
def test_writer_draws_the_most_fingers(tmp_path, changes):
    data = resized(**changes)
    sizing.check(data)
    devices, passives = layout.schematic("ota", data)
    largest = max(devices.values(), key=lambda device: device.fingers)
    print(f"{largest.name}: {largest.fingers} fingers")
    assert largest.fingers == layout.MOST_FINGERS
    script, _ = layout.write_tcl("ota", data, tmp_path / "ota.tcl", tmp_path / "ota.gds")
    assert "gds write" in script.read_text()


# Mirrored routing of the differential nets

def test_pairs_are_routed_as_mirror_images():
    _, drawn = plan()
    right = drawn.frame["right"]
    for first, second in layout.OTA_PAIRS:
        for kind in ("trunks", "lines"):
            if kind == "trunks":
                shapes = {net: sorted((trunk.x, *layout.trunk_ends(trunk)) for trunk in drawn.trunks if trunk.net == net)
                          for net in (first, second)}
                mirrored = sorted((right - x, low, high) for x, low, high in shapes[second])
            else:
                shapes = {net: sorted((line.kind, line.low, line.high, line.y) for line in drawn.lines if line.net == net)
                          for net in (first, second)}
                mirrored = sorted((kind_, right - high, right - low, y) for kind_, low, high, y in shapes[second])
            print(f"{first}/{second}: {len(shapes[first])} {kind}")
            assert shapes[first] or kind == "trunks", (first, kind)
            assert len(mirrored) == len(shapes[first])
            for mine, image in zip(shapes[first], mirrored):
                assert mine[0] == image[0] and mine[-1] == image[-1], (first, kind, mine, image)
                assert all(abs(a - b) <= layout.MIRROR_SLACK for a, b in zip(mine[1:-1], image[1:-1])), \
                    (first, kind, mine, image)


def test_a_line_without_a_mirror_image_is_refused():
    tier = layout.Tier("load", 6, [])
    frame = {"right": 10000}
    line = layout.Line("o1a", tier, "track", points=[2000, 3000])
    twin = layout.Line("o1b", tier, "track", points=[7000, 8010 + layout.MIRROR_SLACK])
    with pytest.raises(layout.LayoutError, match="has 0 mirror images among the lines of o1b"):
        layout.Mirror([line], [twin], frame)
    twin.points = [7000, 8000 + layout.MIRROR_SLACK]
    assert layout.Mirror([line], [twin], frame).twin[id(line)] is twin


@pytest.mark.parametrize("gap, paired, passed", [
    (layout.KEEP_OUT, (True, False), True),
    (layout.KEEP_OUT - 10, (True, False), False),
    (layout.KEEP_OUT - 10, (False, True), False),
    (layout.TRUNK_PITCH, (True, True), True),
    (layout.TRUNK_PITCH - 10, (False, False), False),
])
def test_trunks_of_paired_nets_keep_out_others(gap, paired, passed):
    tier = layout.Tier("cascode", 4, [])
    placed = layout.Line("o1a", tier, "track", paired=paired[0])
    trunks = [layout.Trunk("o1a", 5000, [placed])]
    candidate = layout.Line("ns", tier, "track", paired=paired[1])
    print(f"gap {gap} nm, paired {paired}: clear {layout.clear(5000 + gap, [candidate], trunks)}")
    assert layout.clear(5000 + gap, [candidate], trunks) == passed
    assert layout.clear(5000 - gap, [candidate], trunks) == passed


def test_island_trunks_keep_clear_of_the_top_tier():
    caps, top = layout.Tier("caps", 0, []), layout.Tier("output_load", 2, [])
    island = layout.Line("mzb", caps, "island")
    trunks = [layout.Trunk("mzb", 5000, [island])]
    assert not layout.clear(5400, [layout.Line("ns", top, "gate")], trunks)
    assert layout.clear(5400, [layout.Line("ns", layout.Tier("source", 3, []), "gate")], trunks)


def test_mirrored_tracks_of_a_net_of_its_own_become_one():
    tier = layout.Tier("output", 5, [])
    first = layout.Line("ns", tier, "track", points=[1000])
    second = layout.Line("ns", tier, "track", points=[9000])
    merged = layout.merge_mirrored([first, second], 10000, set())
    assert len(merged) == 1 and sorted(merged[0].points) == [1000, 9000]
    kept = layout.merge_mirrored([layout.Line("ns", tier, "track", points=[1000]),
                                  layout.Line("ns", tier, "track", points=[9020])], 10000, set())
    assert len(kept) == 2
    paired = layout.merge_mirrored([layout.Line("fa", tier, "track", points=[1000]),
                                    layout.Line("fa", tier, "track", points=[9000])], 10000, {"fa"})
    assert len(paired) == 2


def test_a_net_of_its_own_falls_back_to_the_plain_pitch(monkeypatch):
    real = layout.join
    tried = []

    def blocked_once(net, group, *args, **kwargs):
        if net == "ns" and not tried:
            tried.append(net)
            raise layout.LayoutError("no trunk joins ns in cascode to the rest of its net")
        return real(net, group, *args, **kwargs)
    monkeypatch.setattr(layout, "join", blocked_once)
    _, drawn = plan()
    relaxed = sorted({line.net for line in drawn.lines if line.relaxed})
    print(f"routed again at the plain pitch: {relaxed}")
    assert tried == ["ns"] and relaxed == ["ns"]


def test_a_pair_gets_no_fallback(monkeypatch):
    real = layout.join

    def blocked(net, group, *args, **kwargs):
        if net == "o1a":
            raise layout.LayoutError("no trunk joins o1a in caps to the rest of its net")
        return real(net, group, *args, **kwargs)
    monkeypatch.setattr(layout, "join", blocked)
    with pytest.raises(layout.LayoutError, match="no trunk joins o1a"):
        plan()


@pytest.mark.parametrize("relaxed, expected", [(False, layout.KEEP_OUT), (True, layout.TRUNK_PITCH)])
def test_relaxed_lines_keep_only_the_pitch(relaxed, expected):
    tier = layout.Tier("cascode", 4, [])
    other = layout.Trunk("o1a", 0, [layout.Line("o1a", tier, "track", paired=True)])
    lines = [layout.Line("ns", tier, "track", relaxed=relaxed)]
    assert layout.spacing(lines, other, 4, 4) == expected


@pytest.mark.parametrize("ranks, expected", [((3, 4), layout.KEEP_OUT), ((3, 5), layout.KEEP_OUT_LONG),
                                             ((5, 3), layout.KEEP_OUT_LONG)])
def test_long_side_by_side_runs_keep_further(ranks, expected):
    tiers = {rank: layout.Tier(f"t{rank}", rank, []) for rank in range(2, 8)}
    low, high = ranks
    other = layout.Trunk("o1b", 0, [layout.Line("o1b", tiers[min(ranks)], "track", paired=True),
                                    layout.Line("o1b", tiers[max(ranks)], "track", paired=True)])
    lines = [layout.Line("vbp", tiers[3], "track"), layout.Line("vbp", tiers[7], "track")]
    print(f"pair trunk over ranks {sorted(ranks)}: spacing {layout.spacing(lines, other, 3, 7)} nm")
    assert layout.spacing(lines, other, 3, 7) == expected
