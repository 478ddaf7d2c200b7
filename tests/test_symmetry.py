"""Mirror symmetry check of the differential nets"""

import math
import subprocess
import sys

import pytest

from gurds import ROOT, symmetry

CASES = ROOT / "tests/cases"
EXTRACTED = ROOT / "build/extracted/ota.spice"
FEMTO = 1e-15


def deck(devices=(), wires=(), couplings=()):
    """An extracted netlist of cell ota, each element numbered in its group."""
    lines = ["* symmetry case", ".subckt ota inp inn outp outn vdd vss"]
    lines += [f"X{k} {' '.join(nodes)} sg13_lv_nmos w=1u l=1u" for k, nodes in enumerate(devices)]
    lines += [f"Rw{k} {first} {second} {ohm}" for k, (first, second, ohm) in enumerate(wires)]
    lines += [f"Cw{k} {first} {second} {farad}" for k, (first, second, farad) in enumerate(couplings)]
    return "\n".join(lines + [".ends ota", ""])


def figures_of(text, pairs=(("fa", "fb"),)):
    return symmetry.pair_figures(symmetry.parse(text, "case"), pairs)


def figure(figures, name, pair="fa:fb"):
    return next(item for item in figures if item.pair == pair and item.name == name)


def command(capsys, *words):
    earlier = capsys.readouterr().out
    status = symmetry.main([str(word) for word in words])
    out, err = capsys.readouterr()
    print(earlier + out + err, end="")
    return status, out, err


def judged_both_ways(build, first, second, name):
    """The named figure of fa:fb with first on fa, and again with first on fb."""
    forward = figure(figures_of(build(first, second)), name)
    backward = figure(figures_of(build(second, first)), name)
    for item in (forward, backward):
        unit = "fF" if item.unit == "F" else "ohm"
        scale = 1 / FEMTO if item.unit == "F" else 1
        print(f"{name}: {item.first * scale:.4g} against {item.second * scale:.4g} {unit}, "
              f"limit {item.limit * scale:.4g} {unit}, {'pass' if item.passed else 'FAIL'}")
    assert forward.passed == backward.passed
    assert math.isclose(forward.first, backward.second) and math.isclose(forward.second, backward.first)
    assert math.isclose(forward.difference, backward.difference)
    assert math.isclose(forward.limit, backward.limit)
    return forward


# Wire resistance

def resistor_net(net, path_ohm, stub_ohm):
    """A net between two device terminals, with a stub that no terminal touches."""
    devices = [(net, "gate", "vss", "vss"), (f"{net}__a_4_4t0", "gate", "vss", "vss")]
    wires = [(net, f"{net}__a_4_4t0", path_ohm)]
    if stub_ohm:
        wires.append((f"{net}__a_4_4t0", f"{net}__a_4_4n1", stub_ohm))
    return devices, wires


def resistor_pair(first, second):
    first_devices, first_wires = resistor_net("fa", *first)
    second_devices, second_wires = resistor_net("fb", *second)
    return deck(first_devices + second_devices, first_wires + second_wires)


@pytest.mark.parametrize("first, second, passed", [
    ((1000, 0), (1000, 110), True),
    ((1000, 0), (1000, 112), False),
    ((100, 0), (100, 49), True),
    ((100, 0), (100, 51), False),
], ids=["relative-inside", "relative-past", "floor-inside", "floor-past"])
def test_resistance_sum_is_reported_only(first, second, passed):
    item = judged_both_ways(resistor_pair, first, second, "wire resistance sum")
    assert not item.judged and item.passed
    assert (item.difference <= item.limit) == passed
    assert figure(figures_of(resistor_pair(first, second)), "path resistance").passed


@pytest.mark.parametrize("first, second, passed", [
    ((1000, 500), (1110, 390), True),
    ((1000, 500), (1112, 388), False),
    ((100, 200), (149, 151), True),
    ((100, 200), (151, 149), False),
], ids=["relative-inside", "relative-past", "floor-inside", "floor-past"])
def test_path_resistance_limit(first, second, passed):
    item = judged_both_ways(resistor_pair, first, second, "path resistance")
    assert item.passed == passed
    assert figure(figures_of(resistor_pair(first, second)), "wire resistance sum").passed


def three_terminal_net(net, branches):
    """A star from the net's port node to three device terminals, one branch each."""
    devices = [(f"{net}__a_7_7t{k}", "gate", "vss", "vss") for k in range(3)]
    wires = [(net, f"{net}__a_7_7n0", 10)] + [(f"{net}__a_7_7n0", f"{net}__a_7_7t{k}", ohm)
                                             for k, ohm in enumerate(branches)]
    return devices, wires


def star_pair(first, second):
    first_devices, first_wires = three_terminal_net("fa", first)
    second_devices, second_wires = three_terminal_net("fb", second)
    return deck(first_devices + second_devices, first_wires + second_wires)


@pytest.mark.parametrize("first, second, passed", [
    ((1000, 1000, 1000), (1000, 1000, 710), True),
    ((1000, 1000, 1000), (1000, 1000, 690), False),
], ids=["inside", "past"])
def test_mean_path_resistance_limit(first, second, passed):
    # The longest path is 2000 ohm on both nets, and only the mean sees the short
    # branch: its mean lies 2 (1000 - x) / 3 below, against a limit of 200 ohm
    item = judged_both_ways(star_pair, first, second, "mean path resistance")
    assert item.passed == passed
    assert figure(figures_of(star_pair(first, second)), "path resistance").passed


def test_mean_path_resistance_by_hand():
    # Four terminals: the port node and three branches of 10 + 100, 200 and 300 ohm from a star point
    segments = [("fa", "fa__a_7_7n0", 10.0), ("fa__a_7_7n0", "fa__a_7_7t0", 100.0),
                ("fa__a_7_7n0", "fa__a_7_7t1", 200.0), ("fa__a_7_7n0", "fa__a_7_7t2", 300.0)]
    terminals = {"fa", "fa__a_7_7t0", "fa__a_7_7t1", "fa__a_7_7t2"}
    largest, mean = symmetry.effective_resistances(segments, terminals)
    by_hand = (110 + 210 + 310 + 300 + 400 + 500) / 6
    print(f"largest {largest:.6f} ohm, mean {mean:.6f} ohm, by hand 500 and {by_hand:.6f} ohm")
    assert math.isclose(largest, 500.0) and math.isclose(mean, by_hand)


def test_path_resistance_by_hand():
    series = [("fa__label0", "fa__a_5_5n1", 100.0), ("fa__a_5_5n1", "fa__a_5_5t0", 100.0)]
    parallel = [("fa__label0", "fa__a_5_5t0", 100.0), ("fa__a_5_5t0", "fa__label0", 100.0)]
    star = [("fa__label0", "fa__a_5_5n1", 100.0), ("fa__a_5_5n1", "fa__a_5_5t0", 30.0),
            ("fa__a_5_5n1", "fa__a_5_5t1", 50.0)]
    triangle = [("fa__label0", "fa__a_5_5t0", 300.0), ("fa__a_5_5t0", "fa__a_5_5t1", 300.0),
                ("fa__a_5_5t1", "fa__label0", 300.0)]
    two = {"fa__label0", "fa__a_5_5t0"}
    three = two | {"fa__a_5_5t1"}
    for name, segments, terminals, expected in (("series", series, two, 200.0),
                                                ("parallel", parallel, two, 50.0),
                                                ("star", star, three, 150.0),
                                                ("triangle", triangle, three, 200.0)):
        found = symmetry.path_resistance(segments, terminals)
        print(f"{name}: {found:.6f} ohm, by hand {expected} ohm")
        assert math.isclose(found, expected, rel_tol=1e-9)


def test_label_and_device_nodes_are_the_ends_of_the_path():
    # The stub end carries no label and touches no device, so only the series path counts
    text = deck(devices=[("fa__a_5_5t0", "gate", "vss", "vss"), ("fb__a_6_5t0", "gate", "vss", "vss")],
                wires=[("fa__label0", "fa__a_5_5n1", 100), ("fa__a_5_5n1", "fa__a_5_5t0", 100),
                       ("fa__a_5_5t0", "fa__a_5_5n2", 400),
                       ("fb__label1", "fb__a_6_5t0", 100), ("fb__a_6_5t0", "fb__label1", 100)])
    figures = figures_of(text)
    path, total = figure(figures, "path resistance"), figure(figures, "wire resistance sum")
    print(f"path {path.first} against {path.second} ohm, sum {total.first} against {total.second} ohm")
    assert math.isclose(path.first, 200.0) and math.isclose(path.second, 50.0)
    assert (total.first, total.second) == (600.0, 200.0)
    assert not path.passed and not total.judged


def test_port_node_is_an_end_of_the_path():
    text = deck(devices=[("inp__a_1_1t0", "gate", "vss", "vss"), ("inn__a_2_1t0", "gate", "vss", "vss")],
                wires=[("inp", "inp__a_1_1t0", 30), ("inn", "inn__a_2_1t0", 30)])
    item = figure(figures_of(text, (("inp", "inn"),)), "path resistance", "inp:inn")
    print(f"inp {item.first} ohm, inn {item.second} ohm from the port to the device")
    assert (item.first, item.second) == (30.0, 30.0)


# Capacitance

def capacitance_pair(first, second):
    couplings = [("fa", net, f"{farad}f") for net, farad in first.items()]
    couplings += [("fb__a_2_2t0", net, f"{farad}f") for net, farad in second.items()]
    return deck(couplings=couplings)


@pytest.mark.parametrize("first, second, passed", [
    ({"vss": 10, "vdd": 100}, {"vss": 11.1, "vdd": 98.9}, True),
    ({"vss": 10, "vdd": 100}, {"vss": 11.12, "vdd": 98.88}, False),
    ({"vss": 1, "vdd": 100}, {"vss": 1.49, "vdd": 99.51}, True),
    ({"vss": 1, "vdd": 100}, {"vss": 1.51, "vdd": 99.49}, False),
], ids=["relative-inside", "relative-past", "floor-inside", "floor-past"])
def test_capacitance_to_a_net_limit(first, second, passed):
    item = judged_both_ways(capacitance_pair, first, second, "C to vss")
    assert item.passed == passed
    figures = figures_of(capacitance_pair(first, second))
    assert figure(figures, "C to vdd").passed and figure(figures, "total capacitance").passed


@pytest.mark.parametrize("first, second, passed", [
    ({"vss": 10}, {"vss": 10, "x1": 0.36, "x2": 0.36, "x3": 0.36}, True),
    ({"vss": 10}, {"vss": 10, "x1": 0.38, "x2": 0.38, "x3": 0.38}, False),
    ({"vss": 1}, {"vss": 1, "x1": 0.24, "x2": 0.25}, True),
    ({"vss": 1}, {"vss": 1, "x1": 0.25, "x2": 0.26}, False),
], ids=["relative-inside", "relative-past", "floor-inside", "floor-past"])
def test_total_capacitance_limit(first, second, passed):
    item = judged_both_ways(capacitance_pair, first, second, "total capacitance")
    assert item.passed == passed
    others = [item for item in figures_of(capacitance_pair(first, second)) if item.name.startswith("C to")]
    assert others and all(other.passed for other in others)


def test_zero_against_the_floor():
    for farad, passed in ((0.49, True), (0.51, False), (20.0, False)):
        item = judged_both_ways(capacitance_pair, {"vss": 5, "x1": farad}, {"vss": 5}, "C to x1")
        assert item.passed == passed


def test_mirror_maps_each_pair_onto_the_other():
    text = deck(couplings=[("fa", "inp__label0xt1", "5f"), ("fb", "inn__label1xt1", "5f"),
                           ("fa", "fb", "1f"), ("inp", "inn", "2f"), ("inp", "vss", "3f"), ("inn", "vss", "3f")])
    mirrored = figures_of(text, (("inp", "inn"), ("fa", "fb")))
    for item in mirrored:
        if item.unit != "F":
            continue
        print(f"{item.pair} {item.name}: {item.first / FEMTO:.3f} against {item.second / FEMTO:.3f} fF")
    assert all(item.passed for item in mirrored)
    assert figure(mirrored, "C to inp / inn").first == 5 * FEMTO
    assert figure(mirrored, "C to fa / fb", "inp:inn").second == 5 * FEMTO
    assert figure(mirrored, "C to fb / fa").first == figure(mirrored, "C to fb / fa").second == 1 * FEMTO
    assert figure(mirrored, "C to inn / inp", "inp:inn").passed

    # Without inp:inn in the list, inp and inn are nets of their own
    alone = figures_of(text)
    print(f"fa:fb alone: C to inp {figure(alone, 'C to inp').first / FEMTO:.1f} against "
          f"{figure(alone, 'C to inp').second / FEMTO:.1f} fF")
    assert not figure(alone, "C to inp").passed and not figure(alone, "C to inn").passed


def test_pairs_in_either_order():
    netlist = CASES / "symmetry_balanced.spice"
    text = netlist.read_text().replace("Cw13 o1b vss 6.1f", "Cw13 o1b vss 8.1f")
    changed = symmetry.parse(text, netlist)
    forward = symmetry.pair_figures(changed, symmetry.DEFAULT_PAIRS)
    backward = {(item.pair, item.name): item
                for item in symmetry.pair_figures(changed, [pair[::-1] for pair in symmetry.DEFAULT_PAIRS])}
    print(f"{len(forward)} figures each way")
    assert len(forward) == len(backward)
    for one in forward:
        name = one.name
        if " / " in name:
            near, far = name.removeprefix("C to ").split(" / ")
            name = f"C to {far} / {near}"
        other = backward[(":".join(one.pair.split(":")[::-1]), name)]
        assert one.passed == other.passed
        assert (one.first, one.second) == (other.second, other.first)
    failed = [(item.pair, item.name) for item in forward if not item.passed]
    print(f"failing: {failed}")
    assert failed == [("o1a:o1b", "total capacitance"), ("o1a:o1b", "C to vss")]


# Values

@pytest.mark.parametrize("text, expected", [
    ("10", 10.0), ("2.2k", 2200.0), ("3meg", 3e6), ("3MEG", 3e6), ("800m", 0.8), ("4.7u", 4.7e-6),
    ("5n", 5e-9), ("0.5p", 0.5e-12), ("12f", 12e-15), ("12fF", 12e-15), ("1.5kohm", 1500.0),
    ("1e15", 1e15), ("3.14048e-15", 3.14048e-15), (".5", 0.5)])
def test_values_with_scales(text, expected):
    print(f"{text} reads as {symmetry.value(text):g}")
    assert math.isclose(symmetry.value(text), expected, rel_tol=1e-12)


@pytest.mark.parametrize("text", ["1.2.3", "abc", "k", "1e", "1.2x", "nan", "inf", "--1"])
def test_unreadable_values(text):
    print(f"{text!r} must be refused")
    with pytest.raises(ValueError):
        symmetry.value(text)


# Command

def test_balanced_case_passes(capsys):
    status, out, err = command(capsys, "--netlist", CASES / "symmetry_balanced.spice")
    assert status == 0, err
    assert err == "" and "FAIL" not in out
    for first, second in symmetry.DEFAULT_PAIRS:
        rows = [line for line in out.splitlines() if line.startswith(f"{first}:{second} ")]
        assert any("path resistance" in row for row in rows)
        assert any("total capacitance" in row for row in rows)


def test_failing_figures_are_named(capsys, tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text((CASES / "symmetry_balanced.spice").read_text()
                    .replace("Rw20 mza mza__a_12_50t0 53.96", "Rw20 mza mza__a_12_50t0 153.96"))
    status, out, err = command(capsys, "--netlist", path)
    assert status == 1
    assert err.splitlines() == [
        "gurds.symmetry: FAIL mza:mzb path resistance: 154.0 against 54.0 ohm, limit 50.0 ohm",
        "gurds.symmetry: FAIL mza:mzb mean path resistance: 154.0 against 54.0 ohm, limit 50.0 ohm"]
    assert out.count("FAIL") == 2
    assert "mza:mzb    wire resistance sum (ohm)" in out and "reported" in out


# Refused inputs

GOOD = deck(devices=[("fa", "gate", "vss", "vss"), ("fb", "gate", "vss", "vss")],
            wires=[("fa", "fa__a_1_1t0", 10), ("fb", "fb__a_2_1t0", 10)],
            couplings=[("fa", "vss", "1f"), ("fb", "vss", "1f")])


@pytest.mark.parametrize("line, words", [
    ("Rw9 fa__a_1_1t0 100", "two nodes and one value"),
    ("Rw9 fa__a_1_1t0", "two nodes and one value"),
    ("Cw9 fa vss", "two nodes and one value"),
    ("Cw9 fa vss 1f 2f", "two nodes and one value"),
    ("Cw9 fa vss 1.2x", "unreadable value"),
    ("Rw9 fa fa__a_1_1n1 ten", "unreadable value"),
    ("Rw9 fa fa__a_1_1n1 0", "not positive"),
    ("Rw9 fa fa__a_1_1n1 -5", "not positive"),
    ("Cw9 fa vss -1f", "negative capacitance"),
    ("Rw9 fa__a_1_1t0 fb__a_2_1t0 10", "joins net fa to net fb"),
    ("Rw9 fa fa__a_1_1n1 10\nX9 fa__a_1_1n7 gate vss vss sg13_lv_nmos", "net fa is open"),
    ("L9 fa vss 1n", "does not read"),
    ("Cw9 fa vss 1f m=2", "carries parameters (m=2)"),
    ("Rw9 fa fa__a_1_1n1 10\n+ m=2", "carries parameters (m=2)"),
], ids=["r-one-node", "r-no-value", "c-no-value", "c-two-values", "c-garbled-number", "r-word",
        "r-zero", "r-negative", "c-negative", "r-across-nets", "open-net", "unknown-element",
        "c-multiplier", "r-continued-multiplier"])
def test_refused_line(capsys, tmp_path, line, words):
    path = tmp_path / "ota.spice"
    path.write_text(GOOD.replace(".ends ota", f"{line}\n.ends ota"))
    status, out, err = command(capsys, "--netlist", path, "--pairs", "fa:fb")
    assert status == 1
    assert out == ""
    assert len(err.splitlines()) == 1 and err.startswith("gurds.symmetry: ") and words in err


@pytest.mark.parametrize("case", ["missing", "empty", "comments", "absent-net", "pairs-garbled", "pairs-twice"])
def test_refused_run(capsys, tmp_path, case):
    path = tmp_path / "ota.spice"
    pairs = "fa:fb"
    if case == "empty":
        path.write_text("")
    elif case == "comments":
        path.write_text("* ota, extracted by Magic\n.subckt ota inp inn\n.ends ota\n")
    elif case != "missing":
        path.write_text(GOOD)
        pairs = {"absent-net": "fa:fb,o1a:o1b", "pairs-garbled": "fa:fb:o1a", "pairs-twice": "fa:fb,fb:o1b"}[case]
    status, out, err = command(capsys, "--netlist", path, "--pairs", pairs)
    assert status == 1
    assert out == ""
    assert len(err.splitlines()) == 1 and err.startswith("gurds.symmetry: ")
    assert "Traceback" not in err


def test_refused_run_from_the_shell(tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text(GOOD.replace(".ends ota", "Rw9 fa fb 10\n.ends ota"))
    done = subprocess.run([sys.executable, "-m", "gurds.symmetry", "--netlist", str(path)],
                          cwd=ROOT, capture_output=True, text=True)
    print(f"exit {done.returncode}, stderr {done.stderr.strip()!r}")
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.count("\n") == 1 and done.stderr.startswith("gurds.symmetry: ")


# The drawn ota

def test_extracted_ota_prints_every_pair():
    done = subprocess.run([sys.executable, "-m", "gurds.symmetry"], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr, end="")
    if not EXTRACTED.exists():
        assert done.returncode == 1 and done.stdout == "" and done.stderr.startswith("gurds.symmetry: cannot read")
        return
    assert done.returncode in (0, 1), done.stderr
    assert "Traceback" not in done.stderr
    for first, second in symmetry.DEFAULT_PAIRS:
        names = [line.split()[1] for line in done.stdout.splitlines() if line.startswith(f"{first}:{second} ")]
        assert {"wire", "path", "mean", "total"} <= set(names), first
    failed_rows = sum(line.endswith("FAIL") for line in done.stdout.splitlines())
    named = [line for line in done.stderr.splitlines() if line.startswith("gurds.symmetry: FAIL ")]
    assert failed_rows == len(named) == len(done.stderr.splitlines())
    assert done.returncode == (1 if named else 0)
