# OTA of the first integrator

The ota is a fully differential two-stage amplifier. Its first stage is a folded cascode: an NMOS input pair drives the sources of two PMOS cascodes, which feed the first-stage outputs o1a and o1b against NMOS current-source loads. The loads share one gate, which a replica common-mode loop of the first stage sets. The second stage is an NMOS common-source pair with PMOS loads, and the control input cmfb drives those loads, so the switched-capacitor CMFB of the integrator closes its loop through the second stage only. Each compensation capacitor runs from an output back to the folding node of its half (fa or fb), where the cascode buffers its current into o1. The bias is derived from the 10 uA reference current at ibias.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, common mode 0.6 V (0.55 V to 0.65 V) |
| outp, outn | output | differential output, common mode held at vcm by the CMFB |
| cmfb | input | gate of the PMOS output loads; a higher voltage lowers the output common mode |
| vbp | output | gate voltage of the PMOS mirrors at their design current, the reference level for the CMFB |
| ibias | input | 10 uA into the cell; the node sits at the gate voltage of the NMOS mirrors (0.31 V to 0.33 V) |
| vdd, vss | supply | 1.08 V to 1.32 V, and ground |

A rising inp raises outp, so the integrator closes its feedback from outp to inn through Ci.

## Circuit

| Devices | Group | Function |
|---|---|---|
| mb1 | bias | diode that sets the NMOS mirror gate at ibias |
| mb2, mpd | bias, bias_p | 10 uA into the PMOS diode that sets vbp |
| mb3, mpc | cascode_bias, cascode_bias_p | 5 uA into the PMOS diode that sets the cascode gate vcp |
| m0 | tail | tail current source, 4 times ibias, in one row with mb1 and mb2 |
| m1a, m1b | input | input pair, drains on the folding nodes fa and fb |
| m4a, m4b | source | PMOS sources of the folding nodes, gate at vbp |
| m5a, m5b | cascode | PMOS cascodes from fa and fb to o1a and o1b, gate at vcp |
| m3a, m3b | load | NMOS loads of the first stage, gate at ng |
| msa, msb | sense | copies of the output devices at 1/18 of their width, gates on o1a and o1b |
| mps, mpm | sense_mirror | PMOS mirror of the summed sense current |
| mng | sense_load | diode at ng, a scaled copy of the loads |
| m6a, m6b | output | NMOS second stage, gates on o1a and o1b |
| m7a, m7b | output_load | PMOS loads of the second stage, gate at cmfb |
| xcca, xccb | cc_w_um, cc_l_um | compensation capacitors, cap_cmim, top plate on fa and fb, bottom plate on the outputs |

The input pair is NMOS because the input common mode is 0.6 V and the supply falls to 1.08 V. The first stage is folded because a telescopic stack does not fit there. In a telescopic stage the output o1 sits one PMOS gate voltage below vdd, and the tail, the input device and its cascode must all lie below it with 50 mV of margin each, while the tail follows the input common mode over 100 mV. At 85 C each of these devices needs about 0.15 V of Vdsat (the vdss of m0 and m1a in the slow_hot run of `make characterize`), so the stack needs o1 near 0.7 V, while one PMOS gate voltage below vdd is only 0.51 V at slow_hot (vbp in the same run). In the folded stage the input pair has only its tail below it, the two PMOS devices of each half share the headroom above the folding node, and o1 sits one NMOS gate voltage above vss (0.44 V to 0.49 V), which the single NMOS load needs.

The gain of the first stage does not rest on cancelling two conductances. Both loads take their gate from ng and neither is cross-coupled, so each output sees the output conductance of its load beside the cascoded side, about 8 uS at typical. A mismatch between the loads moves the common mode of o1, not its differential conductance, and 1 % more gds on one load moves the DC gain by 0.07 dB (the hand figure below). With the cross-coupled loads of the earlier design, whose differential conductance was G0 + gm3 - gm4 with G0 about 11 uS and gm3 about 146 uS, 1 % of gm3 moved the gain by 1.15 dB, and 30 seeded mismatch samples spread it from 51 dB to 72 dB (Design review of the GURDS architecture, section Review of the ota as landed).

The common mode of o1 is held by a loop of its own. msa and msb are copies of m6a and m6b at the same length, so their summed current is a fixed fraction of the second-stage current. mps and mpm mirror it into mng, which is a scaled copy of m3a and m3b and sets their gate. If the common mode of o1 rises, the sense current rises, ng rises and the loads pull o1 down. The loop settles where the loads carry the folded-branch current, so the second-stage current follows from the folded-branch current by device ratios, and the output devices need no length of their own to match the loads. The loop has 32 dB of gain and crosses at 12 MHz to 21 MHz with more than 110 degrees of phase margin (schematic runs of `make characterize`, in which the loop is broken at the load gates).

The compensation capacitors return to the folding nodes rather than to o1. The current through each capacitor then reaches o1 through the cascode, so the capacitor has no feed-forward path to the output and needs no nulling resistor. A MOS nulling resistor would also not serve here, because o1 sits at one NMOS gate voltage, where a device gated from a rail barely conducts at ss, -40 C and 1.08 V. In an exploratory run, not kept in the project, a Miller connection to o1 with an NMOS nulling device gated from vdd lost its phase margin at that crossing. The loop of the cascode and the output stage leaves a lightly damped pair of poles near 1 GHz, which sets the gain margin of the phase-1 connection (below).

The CMFB acts on the loads of the second stage. A switched-capacitor CMFB senses the output common mode with positive sign, and a rising cmfb cuts the current of m7a and m7b, so the outputs fall and the loop has negative feedback. m7a and m7b run at the current density of mpd, so cmfb sits at vbp when the output common mode is at vcm.

## Sizing

The sizing is in designs/frontend/sizing.toml. Widths are the total of all fingers.

| Group | Type | W (um) | L (um) | nf | Current (uA) |
|---|---|---|---|---|---|
| bias | nmos | 8 | 1 | 4 | 10 each (mb1, mb2) |
| bias_p | pmos | 4 | 0.5 | 1 | 10 |
| cascode_bias | nmos | 4 | 1 | 2 | 5 |
| cascode_bias_p | pmos | 0.55 | 1.15 | 1 | 5 |
| tail | nmos | 32 | 1 | 16 | 40 |
| input | nmos | 20 | 0.5 | 4 | 20 each |
| source | pmos | 17 | 0.5 | 4 | 42.5 each |
| cascode | pmos | 16 | 0.13 | 4 | about 29 each |
| load | nmos | 8 | 2 | 4 | about 29 each |
| sense | nmos | 0.65 | 0.2 | 1 | about 4.5 each |
| sense_mirror | pmos | 2 | 0.5 | 1 | about 9 |
| sense_load | nmos | 2.4 | 2 | 1 | about 9 |
| output | nmos | 12 | 0.2 | 4 | about 106 each |
| output_load | pmos | 44 | 0.5 | 8 | about 106 each |

The compensation capacitors are 12.7 um by 12.7 um of cap_cmim, 242 fF at 1.5 fF/um2. The tail and the bias mirror share a finger width of 2 um. The cascode bias diode sets vcp so that every signal-path device keeps at least 61 mV above Vdsat at every crossing (docs/crossings.md), and it leaves mb3 57 mV above Vdsat at slow_hot (the slow_hot run of `make characterize`). The design supply current is 10 uA of ibias, 15 uA in the bias branches, 2 x 42.5 uA in the first stage, about 18 uA in the sense branch and about 2 x 106 uA in the second stage, near 350 uA, below the 380 uA that the ota may take of the 500 uA of the whole integrator.

## Load and feedback factors

Each half circuit of the integrator has Cs = 7 units and Ci = 14 units of 32 um2, or 336 fF and 672 fF. The input capacitance Cin of the ota (gate of one input device) plus 20 fF of wiring is about 50 fF.

| Phase | Connection | Feedback factor | Load at each output |
|---|---|---|---|
| 2 | Cs and Ci on the summing node | Ci / (Ci + Cs + Cin) = 0.635 | Ci in series with Cs + Cin, plus wiring, 266 fF |
| 1 | Ci alone in feedback, integrator 2 samples the output | Ci / (Ci + Cin) = 0.93 | Cs of integrator 2, Ci in series with Cin, and wiring, 403 fF |

## Hand calculation

gurds.hand computes the hand figures from the small-signal parameters of each device at the operating point of the corner, as the schematic runs of `make characterize` print them. The values quoted here are those at the typical corner of that run.

DC gain. The first stage sees its load beside the cascoded side:

G1 = gds3 + gds5 (gds1 + gds4) / gm5 = 7.72 uS + 31.8 uS x (16.9 + 13.0) uS / 528 uS = 9.52 uS

A1 = gm1 / G1 = 423 uS / 9.52 uS = 44.4 (32.9 dB)

A2 = gm6 / (gds6 + gds7) = 1365 uS / (70.5 + 12.8) uS = 16.4 (24.3 dB)

A0 = A1 A2 = 729, or 57.3 dB. A 1 % change of gds3 on one side moves A1 by gds3 / G1 x 1 %, which is 0.07 dB.

GBW. With Cc = 242 fF, GBW = gm1 / (2 pi Cc) = 423 uS / (2 pi 242 fF) = 278 MHz.

Phase margin. With the compensation capacitor on the folding node, the output pole lies at

p2 = gm6 Cc / (2 pi C1 (CL + Cc))

where C1 = Cgg6 + Cgg of the sense device + 10 fF of wiring is the capacitance at o1. The folding node adds a pole at pf = gm5 / (2 pi Cf), where Cf is taken as the sum of the gate capacitances of m1a, m4a and m5a, because the probes give no junction capacitances. The loop gain beta GBW / f / (|1 + jf/p2| |1 + jf/pf|) crosses unity at 249 MHz in phase 1 (CL = 403 fF, beta = 0.93), with 71 degrees of margin, and at 173 MHz in phase 2, with 77 degrees. The model leaves out the damping of the pole pair of the cascode loop, so it gives neither the gain margin nor the last few degrees of phase margin.

Slew rate. The first stage charges each compensation capacitor with the folded-branch current that is left over on one side, the smaller of the load current and the source current less the load current, min(29.4, 49.1 - 29.4) uA / 242 fF = 81 V/us. The output loads could slew CL + Cc at 106 uA / 508 fF = 209 V/us, so the first stage sets the rate.

Settling. A full-scale step moves each output by 0.25 V. The output slews until the remaining step equals the slew rate divided by the loop's crossing in rad/s, where the linear response would fall as fast, and then settles as the second-order closed loop of beta GBW / s with the pole p2, which is written out in closed form. At typical this gives 0.0038 % at 10 ns.

First-stage common mode. The loop gain is 2 gm(msa) / gm(mng) x gm3 / gds3 = 2 x 60.4 uS / 78.7 uS x 260 uS / 7.72 uS = 51.8, or 34.3 dB, which leaves out the output conductance of the cascoded side.

Output swing. Each output must move 0.25 V either side of 0.6 V. At slow_hot the PMOS load has Vds - Vdsat = 0.27 V at vcm and the NMOS output device 0.43 V, so both stay in saturation over the swing.

## Hand and simulated figures per corner

The simulated figures come from `make characterize`. It runs six testbenches at each corner, first on the schematic and then on the netlist that `signoff extract` writes from the layout with parasitics = "rc": ota_fixture (the open-loop setup of ota_ac) with the phase-2 load and with the phase-1 load, the same with the outputs held 0.25 V either side of vcm, the common-mode loop through the output stage, the first-stage common-mode loop (schematic only), and ota_step. Phase and gain margins are taken from the open-loop response multiplied by the feedback factor. The extracted runs take the input capacitance and the feedback factors from the schematic run, because the extracted devices are renumbered and cannot be probed by name.

ota_step integrates a charge packet of 0.5 V per side on Cs into Ci, which steps the differential output by the full scale of 0.5 V, and reads the largest settling error 10 ns to 11.5 ns after the step, as the settling testbench of the integrator will. Its slew rate is the steepest slope of the voltage across each compensation capacitor (outp to fa, outn to fb) from 0.5 ns after the step, because the charge packet kicks fa and its own capacitance first drives a short current spike through Cc, and the slower half is kept. The summing nodes float through the step, so charge that the solver loses there would stay in the output. The extracted step is therefore run a second time with tighter tolerances (reltol 1e-5, abstol 1e-14, vntol 1e-7), and where its end moves by more than 0.1 mV its settling error is shown as unresolved and `make characterize` ends with an error.

<!-- figures: written by python -m gurds.characterize --doc docs/ota.md -->

Simulated on the schematic ota.spice and the extracted ota.spice by `make characterize`.

| Figure | typical hand | typical schematic | typical extracted | slow_hot hand | slow_hot schematic | slow_hot extracted | fast_cold hand | fast_cold schematic | fast_cold extracted |
|---|---|---|---|---|---|---|---|---|---|
| Supply current (uA) | 350 | 355 | 350.3 | 346.4 | 352.4 | 348 | 353.9 | 355.2 | 349.9 |
| DC gain (dB) | 57.25 | 57.18 | 57.11 | 55.84 | 55.85 | 55.76 | 58.89 | 58.8 | 58.74 |
| DC gain shift per 1 % of one load's gds (dB) | 0.07041 |  |  | 0.06471 |  |  | 0.0735 |  |  |
| First stage gain (dB) | 32.95 |  |  | 32.59 |  |  | 33.26 |  |  |
| Second stage gain (dB) | 24.29 |  |  | 23.25 |  |  | 25.63 |  |  |
| GBW (MHz) | 278.1 | 280.3 | 285.4 | 231.9 | 210.1 | 211.9 | 352 | 403.4 | 420 |
| Input capacitance with wiring (fF) |  | 49.8 |  |  | 50.13 |  |  | 51.07 |  |
| Feedback factor, phase 2 |  | 0.6353 |  |  | 0.6351 |  |  | 0.6345 |  |
| Feedback factor, phase 1 |  | 0.931 |  |  | 0.9306 |  |  | 0.9294 |  |
| Loop crossing, phase 2 (MHz) | 173.4 | 170.9 | 169.6 | 144.5 | 129.2 | 128 | 218.7 | 240.9 | 239.9 |
| Phase margin, phase 2 (deg) | 77.2 | 82.05 | 81.3 | 77.35 | 83.12 | 82.48 | 76.3 | 80.01 | 79 |
| Gain margin, phase 2 (dB) |  | 8.498 | 7.577 |  | 9.056 | 8.257 |  | 7.748 | 6.69 |
| Loop crossing, phase 1 (MHz) | 249.1 | 261.4 | 267.5 | 207.5 | 195.6 | 198 | 313.3 | 375.9 | 394.9 |
| Phase margin, phase 1 (deg) | 71.09 | 74.81 | 72.24 | 71.4 | 77.21 | 75.34 | 69.74 | 69.94 | 65.34 |
| Gain margin, phase 1 (dB) |  | 5.294 | 4.169 |  | 5.863 | 4.858 |  | 4.572 | 3.367 |
| Phase -180 degrees, phase 1 (MHz) |  | 981.8 | 793 |  | 857.2 | 691.2 |  | 1127 | 913.6 |
| First-stage common-mode loop gain (dB) | 34.27 | 32.55 |  | 34.63 | 32.41 |  | 33.86 | 32.47 |  |
| First-stage common-mode loop crossing (MHz) |  | 15.94 |  |  | 12.41 |  |  | 21.09 |  |
| First-stage common-mode loop phase margin (deg) |  | 121.4 |  |  | 116.5 |  |  | 128.3 |  |
| Common-mode loop gain, 100 fF sense (dB) |  | 20.63 | 20.4 |  | 19.81 | 19.59 |  | 21.75 | 21.51 |
| Common-mode loop crossing (MHz) |  | 38.39 | 36.9 |  | 30.54 | 29.44 |  | 48.95 | 46.83 |
| Common-mode loop phase margin (deg) |  | 79.25 | 79.66 |  | 79.88 | 80.17 |  | 78.97 | 79.49 |
| Slew rate across the compensation capacitor, outp to fa (V/us) | 81.18 | 90.51 | 109.6 | 79.89 | 83.36 | 109.2 | 82.07 | 78.11 | 89.18 |
| Steepest output slope (V/us) |  | 266.7 | 449.4 |  | 186.9 | 462.4 |  | 249.1 | 231.3 |
| Settling error at 10 ns (%) | 0.003784 | 0.004377 | 0.004054 | 0.0181 | 0.0368 | 0.04341 | 0.0003273 | 0.002571 | 0.004081 |
| End of the step, shift from the schematic (mV) |  |  | 0.096 |  |  | 0.098 |  |  | 0.088 |
| End of the step, shift with tighter tolerances (mV) |  |  | 0.001 |  |  | 0.005 |  |  | 0.005 |
| Output headroom above vcm (V) | 0.4177 |  |  | 0.2702 |  |  | 0.5695 |  |  |
| Output headroom below vcm (V) | 0.4494 |  |  | 0.432 |  |  | 0.4706 |  |  |
| Gain with the outputs at vcm +-0.25 V (dB) |  | 56.39 | 56.32 |  | 53.78 | 53.64 |  | 58.21 | 58.15 |

<!-- end of figures -->

The hand and simulated DC gain agree within 0.1 dB, and the hand GBW lies within 14 % of the simulated unity-gain frequency. The hand crossings lie within 17 % of the simulated ones. The hand phase margins are 0.2 to 6 degrees below the schematic's, because the model leaves out the zeros of the folding node. The extracted wiring lowers the phase-1 margin by 1.9 to 4.6 degrees, to 65.3 degrees at fast_cold, just above the 65 degrees that the design keeps there.

The gain margin of the phase-1 connection is small, 3.4 dB extracted at fast_cold and 4.2 dB to 4.9 dB at the other corners, at the -180 degree point near 700 MHz to 900 MHz. It comes from the pole pair of the loop that runs from the output through Cc, the folding node and the cascode to o1 and back through m6a. A wider cascode adds source-drain coupling between fa and o1a in the layout (10.6 fF at 32 um), which pushes that pair lower, so the cascode was kept at 16 um. The extracted phase-2 connection has 6.7 dB to 8.3 dB.

The simulated settling error at slow_hot is 0.037 % on the schematic and 0.043 % extracted, 2 to 2.4 times the hand value, because the linear part settles with the pole pair of the cascode loop, which the hand model does not have. It stays below the 0.05 % that the ota keeps of the 0.1 % row, so the switches and wiring of integrator1 keep half of the row.

The extracted step ends 0.09 mV to 0.1 mV further from zero than the schematic's at every corner, and moves by no more than 0.005 mV with the tighter tolerances, so the shift is a property of the extracted circuit and not charge lost by the solver. The slew rate across the compensation capacitor is 0.95 to 1.1 times the hand value on the schematic, and tests/test_benches.py holds it, the DC gain, the GBW, the crossings of both phases, the settling error and the first-stage common-mode gain within a factor of 2 of the hand figures, which it computes from the operating point of its own run at typical.

The couplings between the two halves of each differential pair of nets, read from the extracted netlist by gurds.characterize.coupling in the same run, are below 2 fF:

| Pair | Capacitance (fF) |
|---|---|
| o1a / o1b | 0.154 |
| fa / fb | 0.400 |
| outp / outn | 0.307 |
| cmfb / outp | 1.54 |
| cmfb / outn | 1.56 |

The crossings of the specification's ranges are run by `make crossings` and reported in docs/crossings.md.

## Layout

The layout is written by gurds.layout as a Magic Tcl script (build/magic/ota.tcl), and Magic draws build/gds/ota.gds from it in batch mode with the kit's magicrc. Every device is a cell of the kit's Magic generators (sg13g2::sg13_lv_nmos, sg13g2::sg13_lv_pmos and sg13g2::cap_cmim). The writer draws the routing, the wells, the rings and the port labels itself. It refuses any size outside the range of a generator, and any width or length off the 10 nm grid, before Magic runs, because Magic would clamp such a size and only print a message.

The two compensation capacitors sit side by side at the top. Below them one n-well holds the three PMOS tiers, with its own n+ ring tied to vdd, and the four NMOS tiers follow below it. A p+ ring tied to vss runs around the whole cell. Every tier is centred on the vertical axis of the cell, and each a device has its b twin at the mirrored place, so the two halves are mirror images. Metal2 strips rise from the contacts to Metal3 tracks along each tier, Metal4 trunks join the tiers vertically, and tabs of Metal5 and TopMetal1 reach the top plates of the capacitors. The ports are labelled on Metal3 over their tracks, and vdd and vss on the Metal1 of their rings.

| Tier, from the top | Rows |
|---|---|
| output_load | m7a and m7b in two-finger units, A B B A A B B A, with dummies on vdd |
| source | mpd, then m4a and m4b in two-finger units, A B B A, with dummies on vdd, then mpc |
| cascode | m5a with a dummy at each end on its own diffusion (gate, source and drain on fa), mps and mpm, then m5b mirrored |
| output | msa, then m6a and m6b in two-finger units, A B B A, with dummies on vss, then msb mirrored |
| load | m3a and m3b in two-finger units, A B B A, with dummies on vss, then mng |
| input | m1a and m1b in two-finger units, A B B A, with a dummy at each end on the shared diffusion (gate, source and drain on tail) |
| tail | mb1, m0 and mb2 on one diffusion with dummies on vss, then mb3 |

The output and output_load arrays have two and four units of each device, even counts, so their centroids coincide with the cell's axis. The dummies of the rows on rails have gate, source and drain on their rail, and those of the input and cascode rows on the net of the row's end, so LVS drops every dummy. tests/test_layout.py checks the dummies, the mirror symmetry of every a and b pair, the shared row and finger width of the tail and bias mirror, and the even unit counts.

## Sign-off figures

`signoff run signoff/frontend.toml` checks the layout in DRC and LVS, extracts it with parasitics = "rc", and runs ota_ac on the extracted netlist. ota_ac is rendered from templates/ota_ac.sp.j2 into benches/ota_ac.sp. It holds the ota with an ideal common-mode loop through a 1 GH inductor on cmfb, 1 GH inductors in the differential DC path and the phase-2 load, and stops with an error when the output common mode is more than 30 mV from vcm, and when the gain at 10 Hz is not positive, which a regenerative first stage gives. Its parameters vicm and vod move the input common mode and hold the differential output away from zero.

Besides the dc_gain row of the specification, signoff/frontend.toml holds rows of the project's own on the same figure, each at least 50 dB:

| Row | Runs |
|---|---|
| dc_gain_mismatch | 30 seeded mismatch samples at typical, slow_hot and fast_cold |
| dc_gain_output_swing | vod = -0.5 V and +0.5 V at the three corners |
| dc_gain_input_cm | vicm = 0.55 V and 0.65 V at the three corners |
| dc_gain_hot_low | 1.08 V and 85 C at the three corners |
| dc_gain_cold_low | 1.08 V and -40 C at the three corners |
| dc_gain_own_corners | the corners sf, fs, tt_bcs, ss_bcs and ff_wcs of signoff/frontend.toml |

The [[fault]] regenerative_first_stage applies tests/faults/regenerative_first_stage.patch, which cross-couples the first-stage loads, rebuilds the copy, and must fail the dc_gain row.

