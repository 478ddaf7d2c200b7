"""Planted faults in the ota"""

import os
import shutil
import subprocess
import sys

import pytest

from gurds import ROOT, characterize, netlist, sizing, spice

SIZING = sizing.load(ROOT / "designs/frontend/sizing.toml")
TYPICAL = next(c for c in characterize.corners() if c["name"] == "typical")
REGENERATIVE = "REGENERATIVE the first stage is regenerative because the gain at 10 Hz is not positive"


def patched_templates(folder, patch):
    copy = folder / "copy"
    shutil.copytree(ROOT / "templates", copy / "templates")
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults" / patch)],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy / "templates"


def run_ota_ac(folder, templates=ROOT / "templates"):
    cell = folder / "netlist/ota.spice"
    cell.parent.mkdir(parents=True)
    cell.write_text(netlist.render_cell("ota", SIZING, templates))
    body = (ROOT / "benches/ota_ac.sp").read_text().split("\n", 1)[1]
    deck = spice.at_corner(body, TYPICAL, cell, "ota_ac")
    return spice.parse_figures(spice.run(deck, folder / "run"), folder / "run/run.log")


def test_regenerative_first_stage_fails_the_gain_row(tmp_path):
    templates = patched_templates(tmp_path, "regenerative_first_stage.patch")
    print("running ota_ac at typical with cross-coupled first-stage loads")
    figures = run_ota_ac(tmp_path, templates)
    log = (tmp_path / "run/run.log").read_text()
    print(f"dc_gain_db {figures['dc_gain_db']}, dc_gain_real {figures['dc_gain_real']:.3g}, "
          f"gain_10hz_db {figures['gain_10hz_db']:.2f}")
    assert REGENERATIVE in log
    assert figures["dc_gain_real"] <= 0
    assert figures["dc_gain_db"] == -120
    assert "gbw_mhz" not in figures


def test_unpatched_first_stage_runs(tmp_path):
    print("running ota_ac at typical on the design")
    figures = run_ota_ac(tmp_path)
    print(f"dc_gain_db {figures['dc_gain_db']:.2f}, dc_gain_real {figures['dc_gain_real']:.1f}")
    assert figures["dc_gain_real"] > 0
    assert figures["dc_gain_db"] >= 50
    assert figures["dc_gain_db"] == figures["gain_10hz_db"]


# Changes to the tools and the hand model, each with the tests that must fail on it
CHANGES = {
    "hand_settling_exponent_halved.patch": ["tests/test_characterize.py::test_settling_at_one_point"],
    "hand_phase1_wiring_dropped.patch": ["tests/test_characterize.py::test_phase_loads_at_one_point",
                                         "tests/test_characterize.py::test_margin_of_the_figures[phase1-78.28-18.71]",
                                         "tests/test_characterize.py::test_hand_loop_at_one_point"],
    "hand_phase2_factor_in_phase1.patch": ["tests/test_characterize.py::test_phase_loads_at_one_point",
                                           "tests/test_characterize.py::test_margin_of_the_figures[phase1-78.28-18.71]",
                                           "tests/test_characterize.py::test_hand_loop_at_one_point"],
    "wiring_allowance_halved.patch": ["tests/test_characterize.py::test_phase_loads_at_one_point"],
    "step_end_at_the_limit.patch": [
        "tests/test_characterize.py::test_step_end_shift_decides_the_settling_figure[-0.4989--0.499-True]",
        "tests/test_characterize.py::test_step_end_shift_decides_the_settling_figure[-0.499--0.4989-True]"],
    "loop_voltage_injection_only.patch": [
        f"tests/test_benches.py::test_loop_probe_against_the_hand_loop[{case}]"
        for case in ("phase2", "phase1", "phase1_open")],
    "hand_second_stage_21_log10.patch": ["tests/test_characterize.py::test_stage_gains_in_db_add_up_to_the_dc_gain"],
    "phase1_beta_subtracts_cin.patch": ["tests/test_benches.py::test_feedback_factors_are_capacitive_dividers",
                                        "tests/test_benches.py::test_loop_probe_against_open_loop_times_beta"],
    "open_f180_divided_by_2e6.patch": ["tests/test_benches.py::test_f180_against_the_loop_probe"],
    "doc_table_column_shifted.patch": ["tests/test_characterize.py::test_doc_table_places_each_figure"],
    "doc_table_extracted_reads_hand.patch": ["tests/test_characterize.py::test_doc_table_places_each_figure"],
    "main_prints_no_tables.patch": ["tests/test_characterize.py::test_main_prints_every_table"],
    "main_exit_code_inverted.patch": [
        "tests/test_characterize.py::test_main_prints_every_table",
        "tests/test_characterize.py::test_main_ends_with_an_error_only_when_a_figure_is_unresolved[resolved]",
        "tests/test_characterize.py::test_main_ends_with_an_error_only_when_a_figure_is_unresolved[unresolved]"],
    "ac_row_garbled_index_passed_over.patch": [
        "tests/test_characterize.py::test_ac_row_index_must_be_a_whole_number[12a-True]"],
    "step_divides_by_kicked_output.patch": ["tests/test_step.py::test_divisor_is_the_ideal_step[1]",
                                            "tests/test_step.py::test_divisor_is_the_ideal_step[-1]"],
    "slew_reads_0_to_100.patch": ["tests/test_slew.py::test_current_limit_against_the_hand_slew_rate",
                                  "tests/test_slew.py::test_ramp_reads_its_rate",
                                  "tests/test_slew.py::test_kick_against_the_edge_is_passed_over",
                                  "tests/test_slew.py::test_file_round_trip"],
    "symmetry_floor_in_kohm.patch": ["tests/test_symmetry.py::test_path_resistance_limit[floor-inside]",
                                     "tests/test_symmetry.py::test_failing_figures_are_named"],
    "run_ignores_exit_code.patch": ["tests/test_spice.py::test_a_nonzero_exit_fails_after_its_figures"],
    "dwa_on_strobe.patch": ["tests/test_dwa.py::test_every_pointer_with_every_code",
                            "tests/test_dwa.py::test_random_codes_match_the_model",
                            "tests/test_dwa.py::test_code_selects_contiguous_units[sweep]",
                            "tests/test_dwa.py::test_code_selects_contiguous_units[random]",
                            "tests/test_dwa.py::test_pointer_is_the_running_sum[sweep]",
                            "tests/test_dwa.py::test_pointer_is_the_running_sum[random]",
                            "tests/test_dwa.py::test_reset_clears_the_pointer_and_the_selects"],
    "budget_ktc_second_phase_dropped.patch": ["tests/test_budget.py::test_split_against_the_committed_file",
                                              "tests/test_budget.py::test_cs_at_68_db_against_the_hand_derivation"],
    "gmid_kt_at_27c.patch": ["tests/test_gmid.py::test_slope_factor_of_an_exponential_curve[False]",
                             "tests/test_gmid.py::test_slope_factor_of_an_exponential_curve[True]",
                             "tests/test_gmid.py::test_plateau_follows_the_temperature_on_the_excerpt"],
    "budget_failure_exit_half.patch": ["tests/test_budget.py::test_failing_budget_exits_with_1"],
    "step_kick_window_without_settle.patch": [
        f"tests/test_inputs.py::test_step_kick_refuses_a_record_that_ends_too_soon[{after}]" for after in (60, 99)],
    "gmid_falling_axis_passed.patch": ["tests/test_gmid.py::test_a_falling_axis_is_refused_as_such"],
    "budget_sndr_check_dropped.patch": [f"tests/test_budget.py::test_sndr_is_checked_before_the_run[{word}]"
                                        for word in ("nan", "inf", "-3", "0")],
    "gmid_derive_width_temperature_swapped.patch": [
        "tests/test_gmid.py::test_sweep_takes_its_own_width_and_temperature"],
}
COPIED = ("gurds", "tests", "templates", "designs", "signoff", "benches", "rtl", "pyproject.toml")


def package_copy(folder, patch=None):
    """A copy of the package and its tests, with the patch applied when one is given."""
    copy = folder / "copy"
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, copy / name)
    if patch:
        done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults" / patch)],
                              cwd=copy, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return copy


def run_tests(copy, nodes):
    """Exit code and summary of pytest on the copy, which must import its own package."""
    env = dict(os.environ, PYTHONPATH=str(copy))
    where = subprocess.run([sys.executable, "-c", "import gurds; print(gurds.ROOT)"], cwd=copy, env=env,
                           capture_output=True, text=True)
    assert where.stdout.strip() == str(copy), where.stdout + where.stderr
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rf", "-p", "no:cacheprovider", *nodes],
                          cwd=copy, env=env, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def test_unpatched_copy_passes_every_named_test(tmp_path):
    nodes = sorted({node for named in CHANGES.values() for node in named})
    print(f"running {len(nodes)} tests on an unpatched copy")
    status, output = run_tests(package_copy(tmp_path), nodes)
    assert status == 0, output
    assert f"{len(nodes)} passed" in output, output


@pytest.mark.parametrize("patch", CHANGES)
def test_planted_change_fails_its_tests(tmp_path, patch):
    nodes = CHANGES[patch]
    print(f"running {len(nodes)} tests with {patch}")
    status, output = run_tests(package_copy(tmp_path, patch), nodes)
    failed = [line.split()[1] for line in output.splitlines() if line.startswith("FAILED ")]
    print("\n".join(failed))
    assert status == 1, output
    assert sorted(failed) == sorted(nodes), output
