# Review table

Each finding of the design review of the architecture (DR1 to DR46) is listed with the test or run that shows its fix holds. Where the part that carries the fix is not built yet, the row of signoff/pending that keeps it open is named instead.

| Key | Finding | Shown by, or kept open by |
|---|---|---|
| DR1 | The sizer needs a stability constraint, and settling must be predicted with two poles | Not built: the sizer (gurds:sizer:area_search). The hand calculation of the ota (gurds.hand) writes the loop of each case as a transfer function of the half circuit and reads the phase and gain margins from it, and predicts settling with the slew segment and the modes of the closed loop. tests/test_characterize.py checks the loop against a node-by-node direct evaluation, the modes against a numerical integration, and the margins against ota_loop at typical and fast_cold. `make verify` (gurds.verify, in `make test`) holds the hand DC gain, GBW and white noise within 0.5 to 2 of ota_ac and ota_noise at the three corners, and lists the settling error, whose ratio is 0.13 at typical and 0.0013 at fast_cold (gurds:verify:settling) |
| DR2 | Spectra need coherent sampling with a Hann window | gurds.spectrum refuses a tone that is not coherent or shares a factor with the record length, windows with the periodic Hann window and sums the signal over c - 2 to c + 2 with the DC bins left out. tests/test_modulator.py::test_ideal_snr_against_eq_2_11 reads the ideal loop at 16384 points within 0.39 dB of eq. 2.11 at -40 to -6 dBFS, and tests/test_spectrum.py reads a pure tone within 5e-10 dB and refuses records one sample short of coherence. The loop testbench is not built yet (gurds:loop:fft) |
| DR3 | The CMFB control node needs a DC path in the AC testbenches | ota_ac holds cmfb through an ideal loop with a 1 GH inductor and stops when the output common mode is more than 30 mV from vcm. tests/test_benches.py runs it with the loop shifted by 32 mV, which must stop, and by 28 mV, which must run. The loop_gain testbench is not built yet (frontend:spec:phase_margin) |
| DR4 | Settling is read over a window, and the input_pair_quarter fault can escape | Not built: the settling testbench (frontend:spec:settling_error, gurds:fault:input_pair_quarter). The ota's own step testbench (ota_step, `make characterize`) already reads the largest error from 10 ns to 11.5 ns |
| DR5 | The gain_pole_swap test must not call gurds.theory for its reference | tests/test_modulator.py::test_finite_gain_integrator_against_charge_balance steps the charges of both phases with the summing node at -vo/A and holds the loop's integrator states and eq. 3.4 of gurds.theory against them to 1e-12, for A = 10 to 1e6 and Cs/Ci = 0.25, 0.5 and 2. test_charge_balance_gives_the_hand_values checks pole 0.956522 and gain 0.434783. The [[fault]] gain_pole_swap of signoff/frontend.toml applies tests/faults/gain_pole_swap.patch to a copy and must fail that test at A = 10 and Cs/Ci = 0.5 |
| DR6 | Phase margin must be taken in both phases | The hand calculation and `make characterize` give the margin at the phase-2 factor (0.63) and at the phase-1 factor (0.93) with integrator 2's Cs as load, per corner, in docs/ota.md. The loop-gain probe is not built yet (frontend:spec:phase_margin) |
| DR7 | Magic clamps cap_cmim below 2 um without an error | gurds.layout stops on any size outside the generator's range. tests/test_layout.py tries sizes just outside and just inside the range |
| DR8 | cs_sixteenth must cut the unit capacitor, so Ci follows | Not built: the fault (gurds:fault:cs_sixteenth) |
| DR9 | integrator2 needs Ci of 3.5 units | Not built: the schematic second integrator (gurds:loop:integrator2) |
| DR10 | The SNDR row needs 4 dB of margin at slow_hot | gurds.budget sets the margin from the measured scatter of one reading: 4.5 dB with records of 2048 codes and 9 cycles (docs/budget.md, from `gurds budget --sndr 68`). tests/test_budget.py holds the split against designs/frontend/requirements.toml and the model with every source at its required value. The loop testbench is not built yet (frontend:spec:sndr_peak) |
| DR11 | The loop testbench must fit 9 minutes a corner | Not built: the loop testbench (gurds:loop:comparator, gurds:loop:integrator2, gurds:loop:noise_injection) |
| DR12 | The unit capacitor needs a floor of 32 um2 | designs/frontend/sizing.toml holds 32 um2 a unit, which sets the ota's load in ota_ac and `make characterize`. The sizer and cap_ratio are not built yet (gurds:sizer:requirements, gurds:stretch:cs_ci_sigma) |
| DR13 | SFDR at 1024 points is set by the largest noise bin | Not built: the loop testbench (gurds:stretch:sfdr) |
| DR14 | A DWA module clocked on the strobe adds a sample of delay | rtl/dwa.v registers the code 4 ns after the rising edge of phi1. tests/test_dwa.py::test_random_codes_match_the_model runs it in Icarus with the code changing 1 ns after each strobe and holds its selects against the model's for 1000 seeded codes. tests/test_faults.py applies tests/faults/dwa_on_strobe.patch, which registers on the strobe, and requires seven tests of test_dwa to fail, and the same patch is the [[fault]] dwa_on_strobe of signoff/frontend.toml. tests/test_sources.py::test_an_extra_sample_of_delay_makes_the_loop_unstable finds the poles of the delayed loop at 1.525. The comparison of the first 20 codes with the loop testbench is not built yet (gurds:loop:dwa) |
| DR15 | The settling testbench ramps before its step | Not built: the settling testbench (frontend:spec:settling_error) |
| DR16 | Nothing shows that DWA shapes the mismatch, and the pointer starts unknown | tests/test_sources.py::test_dwa_shapes_the_unit_errors_at_20_db_per_decade reads the DAC error of the model rising at 21.8 dB per decade with DWA and 6.1 with the fixed selection. tests/test_dwa.py::test_every_pointer_with_every_code holds rtl/dwa.v against the model bit for bit at every pointer with every code, test_pointer_is_the_running_sum and test_code_selects_contiguous_units hold the invariants, and test_reset_clears_the_pointer_and_the_selects shows the pointer at 0 and no unknown select after reset. The run of the loop testbench with the 0.135th-percentile die is not built yet (gurds:loop:dwa) |
| DR17 | Crossing rows with at = {vdd, temp} cannot hold the process and passive crossings | signoff/frontend.toml has the corners sf, fs, tt_bcs, ss_bcs and ff_wcs of its own, and the row dc_gain_own_corners runs ota_ac there. tests/test_crossings.py checks that these corners equal the crossings of gurds.crossings |
| DR18 | Resistive extraction everywhere breaks cap_array and the loop budget | The ota is extracted with parasitics = "rc" (signoff/frontend.toml), and every ota_ac row runs on that netlist. cap_array and the loop are not built yet (gurds:cell:cap_array, frontend:spec:sndr_peak) |
| DR19 | The first-stage gain rests on cancelling two equal conductances | The first stage is a folded cascode whose loads share one gate and are not cross-coupled (docs/ota.md, Circuit). The rows dc_gain_mismatch (30 samples at three corners) and dc_gain_output_swing hold the gain in CI |
| DR20 | The cascode bias does not track the first-stage output | The folded cascode leaves each signal-path device at least 61 mV above Vdsat at every corner and crossing with the input common mode at 0.55 V and 0.65 V (docs/crossings.md, from `make crossings`). The rows dc_gain_input_cm, dc_gain_hot_low, dc_gain_cold_low and dc_gain_own_corners hold the gain there in CI |
| DR21 | ota_ac cannot see a regenerative first stage | ota_ac prints the signed gain and its phase at 10 Hz and stops when the gain is not positive. tests/test_faults.py applies tests/faults/regenerative_first_stage.patch to a copy, which must stop ota_ac, and runs the design, which must pass. The same patch is the [[fault]] regenerative_first_stage of signoff/frontend.toml, which the dc_gain row must catch |
| DR22 | A refused size leaves a stale layout beside a new netlist | Every gurds step renders the netlist, the testbench and the Magic script of the cell in memory, and so checks every size, before it writes a file, and the layouts step looks for magic before it deletes the older GDS. tests/test_cli.py runs each step with a compensation capacitor 1.99 um wide, which must end in one line and leave older files byte for byte, and at 2.0 um, which must pass. It also runs the layouts step and `gurds all` with magic missing from PATH, which must do the same. `make`, `make characterize` and `make crossings` begin with `gurds tools`, which names a missing magic, netgen, ngspice, klayout or signoff |
| DR23 | Six changes to the hand model and the runner pass every test | The hand-model tests of tests/test_benches.py compute the hand figures with gurds.hand at run time and hold gain, GBW, both crossings, slew and the first-stage common-mode gain within a factor of 2 of the schematic at typical, and keep settling as an expected failure. tests/test_faults.py applies each of the six changes as a patch of tests/faults to a copy of the package and runs the tests named for it there, which must all fail, and the same tests on an unpatched copy, which must pass. The halved settling exponent fails the settling at one point. The dropped phase-1 wiring and the phase-2 factor in phase 1 fail the phase loads, the phase-1 margins and the loop at one point, and the halved wiring allowance fails the phase loads at one point. `>=` at the step-end limit fails the two cases at exactly 0.1 mV, and ignoring the exit code fails the run that prints its figure and quits with exit 3 |
| DR24 | The phase-1 loop has 3.7 dB of gain margin | The ota now takes Miller compensation through a poly resistor (docs/ota.md). benches/ota_loop.sp measures the loop by double injection in phase 2, in phase 1 with integrator 2's capacitor and with it left off, and the rows loop_pm_* (65 degrees) and loop_gm_* (10 dB) of signoff/frontend.toml hold each case on the extracted netlist at the three corners, at sf, fs, tt_bcs, ss_bcs and ff_wcs, and at slow_cold_low, and the gain margin at fast_hot_low. tests/test_benches.py::test_loop_probe_against_the_hand_loop holds the probe against a hand loop gain of a three-pole transconductor, and test_loop_probe_against_open_loop_times_beta holds it against ota_fixture's open loop times beta at typical. The planted tests/faults/loop_voltage_injection_only.patch must fail the first. The phase margin at fast_hot_low still misses 65 degrees (gurds:crossing:phase_margin) |
| DR25 | The loop testbenches of the ota leave out the CMFB sense load | Every case of ota_loop, the fixture runs of `make characterize` and ota_step carry the CMFB sense capacitors of the sizing key cmfb.sense_w_um by sense_l_um on each output, and integrator 2's capacitor through the switch resistance integrator.switch_ohm. tests/test_characterize.py::test_phase_loads_at_one_point holds the hand loads with them |
| DR26 | The ota's step testbench divides by an output inside the feedthrough kick | ota_step divides by the settled move from the output held before the phase-2 edge. tests/test_step.py::test_divisor_is_the_ideal_step holds the move and the divisor against Cs/Ci times the input step within 2 % on a single-pole transconductor, and the planted tests/faults/step_divides_by_kicked_output.patch must fail it |
| DR27 | The step testbench covers only phase 2, from an ideal edge | ota_step is clocked: reset, phase 1, phase 2 and phase 1 again with 0.5 ns of non-overlap, 0.1 ns edges and switches of integrator.switch_ohm, and it reads the error from 10 ns to 11.5 ns after the 50 % point of each edge. In the second phase 1 integrator 2's empty capacitor meets the full-scale outputs, and `make characterize` reports the overshoot, ringing frequency and decay of that kick beside the margins (docs/ota.md). tests/test_step.py reads the kick of synthetic waveforms and of the ota at typical |
| DR28 | One 1024-point SNDR reading scatters by 1.87 dB, not 1.2 dB | `gurds budget` measures the scatter with 400 seeded records each: 1.89 dB at 1024 codes, 1.15 dB at 2048 and 0.81 dB at 4096, and chooses 2048 codes with 9 cycles and a 4.5 dB margin, which fails a met design in 1.3e-4 of CI runs over three corners (docs/budget.md). tests/test_spectrum.py keeps the 1024-point scatter as an expected failure. The estimated loop cost of this record, about 17 minutes a corner, is over the CI budget and is the budget's open item |
| DR29 | Seven of sixteen fresh mutants pass every test | Each of the seven is a planted patch of tests/faults that tests/test_faults.py applies to a copy and that must fail its tests: phase1_beta_subtracts_cin fails tests/test_benches.py::test_feedback_factors_are_capacitive_dividers (and the probe against open loop times beta), open_f180_divided_by_2e6 fails test_f180_against_the_loop_probe, doc_table_column_shifted and doc_table_extracted_reads_hand fail tests/test_characterize.py::test_doc_table_places_each_figure, main_prints_no_tables fails test_main_prints_every_table, main_exit_code_inverted fails it and test_main_ends_with_an_error_only_when_a_figure_is_unresolved, and hand_second_stage_21_log10 fails test_stage_gains_in_db_add_up_to_the_dc_gain |
| DR30 | Unknown sizing keys are ignored, and some sizes have no bound | gurds.sizing refuses an unknown key or group in every section with one line that names it and the nearest known key, bounds nf x m to the 64 fingers that the layout draws of one device, cs_units and ci_units to 1 to 64 and every plate to the cap_cmim generator's range, before anything is allocated or written. `gurds model` refuses a --figures that names a file and a --gain under 1 before the run, and labels --mismatch with the value given. gurds.spice.parse_figures refuses a figure printed twice with two values, naming both lines, and gurds.characterize.ac_rows refuses an AC row whose index is not all digits, with file and line. tests/test_sizing.py, tests/test_cli.py, tests/test_layout.py, tests/test_spice.py and tests/test_characterize.py::test_ac_row_index_must_be_a_whole_number hold each limit just past and just inside, and tests/test_cli.py checks that every refused command exits 1 and leaves the build folder and the tracked files byte for byte |
| DR31 | The model refers the ota noise through a gain of 3 that the integrator does not have | The model's ota_rms1 and ota_rms2 are the rms of the summing-node voltage sampled as the phase-2 switches open, added with a gain of 1, and the budget passes its figure unchanged. tests/test_sources.py holds the model's in-band power against S pi/2 beta GBW / OSR and fails a slip by the noise gain. `python -m gurds.noise_check` (`make noise-check`, outside CI) runs the clocked integrator with white noise of 20 times the ota's density at its input for 400 cycles with a fixed seed, and reads -0.69 dB against S pi/2 beta GBW, inside 1.5 dB. tests/test_noise_check.py runs 40 cycles and checks the reader |
| DR32 | The amplifier cannot swing as far as integrator 2 must | Not built: the sizer's saturation constraint at 0.334 V per side (gurds:ota:integrator2_swing) |
| DR33 | The hand settling figure misses the slow tail of the first stage's common-mode loop | `make verify` compares the hand settling error with ota_step in both polarities at the three corners and lists the miss (gurds:verify:settling). docs/ota.md (Hand calculation) shows the tail as a residue at the summing nodes that grows faster than the step. tests/test_benches.py::test_hand_settling_within_factor_2 stays a strict expected failure |
| DR34 | At one corner the cs_sixteenth fault escapes in up to one run in ten | Not built: the loop testbench and its fault (gurds:fault:cs_sixteenth) |
| DR35 | Integrator 2's sampling capacitor sets the second stage's current | Not built: the sizer (gurds:sizer:area_search) |
| DR36 | The sizing reader and the layout writer import each other | Not built: the layout writer as a package, with the cap_array (gurds:cell:cap_array) |
| DR37 | The ota's step testbench runs one polarity, and the other settles twice as slowly | ota_step takes a polarity, and `make characterize` and `make crossings` run both and report each, the worse and its polarity. tests/test_step.py::test_divisor_is_the_ideal_step holds the move and the divisor in both polarities and the sense of each, tests/test_step.py::test_real_ota_prints_every_figure reads each slope on the output that moves that way, and tests/test_characterize.py::test_step_takes_the_worse_polarity_in_either_order and tests/test_crossings.py::test_worse_polarity_is_taken_in_either_order pick the worse with unequal values in both orders. On the mirrored layout and the new sizing the extracted step leaves at most 0.040 % in either polarity at slow_hot and 0.020 % at the crossings (`make characterize` and `make crossings`, in docs/ota.md and docs/crossings.md) |
| DR38 | The drawn ota's differential nets are not symmetric | gurds.layout draws each pair side by side in one row and routes the two nets of each pair as mirror images. `make symmetry`, which `make test` runs after the sign-off, holds the path and mean effective resistance and the capacitance to every other net of each pair within 10 % or 50 ohm and 0.5 fF with gurds.symmetry. tests/test_symmetry.py checks each limit just inside and just past, both orders, the mirror map, the hand values of the effective resistance and every refused input, and tests/faults/symmetry_floor_in_kohm.patch must fail two of them. tests/test_layout.py::test_pairs_are_routed_as_mirror_images holds every trunk and line of a pair at the mirrored place |
| DR39 | The budget, gm/ID and transient code have untested branches and unguarded writes | Each surviving change is a patch in tests/faults listed in tests/test_faults.py with the tests that must fail on it: budget_failure_exit_half, step_kick_window_without_settle, gmid_falling_axis_passed, budget_sndr_check_dropped and gmid_derive_width_temperature_swapped. tests/test_inputs.py refuses a table garbled inside its zip in one line, and checks that gmid, budget, the gurds steps, characterize, crossings and the layout command refuse an output they cannot write in one line before anything long runs. tests/test_cli.py bounds --dies at 100000 |
| DR40 | The transistor-level loop costs twice the plan's estimate | Not built: the loop testbench (gurds:loop:fft, frontend:spec:sndr_peak) |
| DR41 | The quantizer's thresholds move with integrator 2's common mode and the kickback | Not built: the comparators (gurds:loop:comparator, gurds:stretch:comparator_offset) |
| DR42 | The sizer held its constraints at three corners | Not built: the sizer (gurds:sizer:area_search) |
| DR43 | The acceptance margins fitted neither the hand model nor extraction | Not built: the sizer (gurds:sizer:area_search) |
| DR44 | The settling constraint was read on views that disagree with the row | Not built: the sizer. `make verify` reads the hand settling error against ota_step on the schematic in both polarities, and `make characterize` and `make crossings` read the extracted step in both polarities; the miss is listed (gurds:verify:settling) |
| DR45 | The switch resistance behind the margins had no lower bound | Not built: the switches (gurds:cell:switches) |
| DR46 | A sixteenth of the unit's area is not a sixteenth of its capacitance | Not built: the cs_sixteenth fault (gurds:fault:cs_sixteenth) |

## Second review of the plan

Five more cases were raised by reading the plan. Each was checked by the shortest run that shows it. The figures of cases 1, 2, 3 and 5 come from `python docs/studies/second_review.py`, a numpy model of the loop of the plan that does not use the gurds package. Case 4 comes from `make characterize`. Every case held for the plan. Each part that is not built yet carries the rule below, and the pending row of that part names it. Where the part is built, the last column also names the test that shows the rule.

| Case | What was run | Result | Rule for the part | Pending row, or the test that shows the rule |
|---|---|---|---|---|
| 1. DAC unit mismatch is in no budget or testbench | The loop at -3 dBFS with 16384 points, with the seven feedback units of the first DAC drawn with a sigma of 1 %/sqrt(32) per unit, averaged over both half circuits, for 100 dies | SNDR 77.9 dB without mismatch. With it, a median of 74.2 dB, 67.5 dB at the 5th percentile and 64.8 dB on the worst die, so the unit mismatch alone can break the 68 dB row | The behavioural model draws a mismatch for each DAC unit with the kit's sigma, the budget gives it a share, and the unit area or element rotation is chosen so that 68 dB holds at 3 sigma in seeded draws | shown by `gurds yield` (docs/model.md, Die yield): over 2000 seeded dies with the slow_hot kT/C noise, 32 um2 units give 63.9 dB at the 0.135th percentile at -3 dBFS with the fixed selection and 72.0 dB with DWA, and 73.8 dB with DWA at the peak level of -1 dBFS. tests/test_sources.py::test_dac_error_is_the_sum_over_the_selected_units holds the model's DAC error against the selected units, and test_unit_draws_follow_the_kit_sigma its draws against the kit's sigma. The budget share stays open (gurds:sizer:budget, gurds:sizer:yield) |
| 2. A 1024-point spectrum leaves out a third of the in-band noise | White noise of known power read with the Hann window, the signal lobe and DC bins left out, 400 records | The band noise reads 2.06 dB low, so SNDR reads 2 dB high | gurds.spectrum scales the noise of the bins it leaves out by the mean density of the neighbouring noise bins, and leaves harmonics unscaled. It is tested at 1024 points with white noise of known power | shown by tests/test_spectrum.py::test_white_noise_reads_its_power: 64 records at 1024 points read -0.10 dB restored and -2.15 dB unrestored. gurds:loop:fft stays until the loop testbench uses it |
| 3. The tone may put its third harmonic out of band | A 1024-point record with an HD3 of -60 dBc and no other error | SNDR 76.0 dB with 7 cycles, where HD3 falls in bin 21, and 59.9 dB with 5 cycles, where HD3 falls in bin 15 | The loop testbench applies 5 cycles in 1024 samples (195.3 kHz), so the second and third harmonics fall in bins 10 and 15 | shown by tests/test_spectrum.py::test_third_harmonic_in_band: HD3 in bin 15, THD -59.98 dB, SNDR 59.98 dB. gurds:loop:fft and frontend:spec:sndr_peak stay until the loop testbench applies 5 cycles |
| 4. The stability of the common-mode loop is never measured | The ota's common-mode loop through a 100 fF capacitive sense, loaded by the gates of the output loads, at all three corners | In this ota the CMFB drives the second-stage loads only, so the loop has 79 to 80 degrees of margin and crosses at 29 MHz to 47 MHz (extracted, `make characterize`). The first stage holds its own common mode with a loop of 32 dB that crosses at 12 MHz to 21 MHz with more than 110 degrees of margin (schematic). The case still holds for the integrator, because the real CMFB is not measured anywhere | loop_gain also probes the common-mode loop through the real CMFB capacitors in both phases, and phase_margin_deg is the least of all the margins it reads. The sizer takes the same constraint | frontend:spec:phase_margin, gurds:cell:cmfb |
| 5. The settling testbench ramps the output before the step | Eight periods of zero input into the first integrator of the plan | With code 4 held the output ends at -285.7 mV, so a 500 mV step ends at +214 mV. With codes 3 and 4 alternating it ends at 0 mV | The settling testbench alternates codes 3 and 4 over the eight periods and stops with an error when the differential output before the step is more than 10 mV from zero | frontend:spec:settling_error |

## Crossings of the specification's ranges

`make crossings` runs the ota's short testbenches, on the schematic and on the extracted netlist, at seven crossings that the three corners leave out, and writes docs/crossings.md. A crossing that fails a row or keeps less than 20 % of margin is mended or listed in signoff/pending.

| Crossing | Held in CI by | Open |
|---|---|---|
| ss, 1.08 V, -40 C, wcs passives | dc_gain_cold_low | |
| ff, 1.08 V, 85 C, bcs passives | dc_gain_hot_low | the phase-1 margin keeps less than 20 % over 60 degrees (gurds:crossing:phase_margin) |
| sf and fs, 1.2 V, 27 C | dc_gain_own_corners | |
| tt and ss transistors with bcs passives | dc_gain_own_corners | the same at both |
| ff transistors with wcs passives | dc_gain_own_corners | |

