# OTA of the first integrator

The ota is a fully differential two-stage amplifier. Its first stage is a folded cascode: an NMOS input pair drives the sources of two PMOS cascodes, which feed the first-stage outputs o1a and o1b against NMOS current-source loads. The loads share one gate, which a replica common-mode loop of the first stage sets. The second stage is an NMOS common-source pair with PMOS loads, and the control input cmfb drives those loads, so the switched-capacitor CMFB of the integrator closes its loop through the second stage only. Each half is Miller compensated: a capacitor from the output and a P+ poly resistor in series with it return to o1 of that half. The resistor moves the zero of the capacitor's feed-forward path into the left half plane, where it sits near the output pole. The bias is derived from the 10 uA reference current at ibias.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, common mode 0.6 V (0.55 V to 0.65 V) |
| outp, outn | output | differential output, common mode held at vcm by the CMFB |
| cmfb | input | gate of the PMOS output loads; a higher voltage lowers the output common mode |
| vbp | output | gate voltage of the PMOS mirrors at their design current, the reference level for the CMFB |
| ibias | input | 10 uA into the cell. The node is the gate of the diode mb1, which the NMOS mirrors share. It sits at 0.30 V to 0.33 V at the three corners of the specification and follows the NMOS threshold, from 0.236 V on fast devices at 85 C to 0.397 V on slow devices at -40 C (Bias level and supply current, below). |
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
| xrza, xrzb | rz_w_um, rz_l_um | nulling resistors, rppd, from o1a and o1b to mza and mzb, body on vss |
| xcca, xccb | cc_w_um, cc_l_um | compensation capacitors, cap_cmim, top plate on mza and mzb, bottom plate on the outputs |

The input pair is NMOS because the input common mode is 0.6 V and the supply falls to 1.08 V. The first stage is folded because a telescopic stack does not fit there. In a telescopic stage the output o1 sits one PMOS gate voltage below vdd, and the tail, the input device and its cascode must all lie below it with 50 mV of margin each, while the tail follows the input common mode over 100 mV. At 85 C each of these devices needs about 0.15 V of Vdsat (the vdss of m0 and m1a in the slow_hot run of `make characterize`), so the stack needs o1 near 0.7 V, while one PMOS gate voltage below vdd is only 0.51 V at slow_hot (vbp in the same run). In the folded stage the input pair has only its tail below it, the two PMOS devices of each half share the headroom above the folding node, and o1 sits one NMOS gate voltage above vss (0.44 V to 0.49 V), which the single NMOS load needs.

The gain of the first stage does not rest on cancelling two conductances. Both loads take their gate from ng and neither is cross-coupled, so each output sees the output conductance of its load beside the cascoded side, about 8 uS at typical. A mismatch between the loads moves the common mode of o1, not its differential conductance, and 1 % more gds on one load moves the DC gain by 0.07 dB (the hand figure below). With the cross-coupled loads of the earlier design, whose differential conductance was G0 + gm3 - gm4 with G0 about 11 uS and gm3 about 146 uS, 1 % of gm3 moved the gain by 1.15 dB, and 30 seeded mismatch samples spread it from 51 dB to 72 dB (Design review of the GURDS architecture, section Review of the ota as landed).

The common mode of o1 is held by a loop of its own. msa and msb are copies of m6a and m6b at the same length, so their summed current is a fixed fraction of the second-stage current. mps and mpm mirror it into mng, which is a scaled copy of m3a and m3b and sets their gate. If the common mode of o1 rises, the sense current rises, ng rises and the loads pull o1 down. The loop settles where the loads carry the folded-branch current, so the second-stage current follows from the folded-branch current by device ratios, and the output devices need no length of their own to match the loads. The loop has 32 dB of gain and crosses at 13 MHz to 22 MHz with more than 110 degrees of phase margin (schematic runs of `make characterize`, in which the loop is broken at the load gates).

The CMFB acts on the loads of the second stage. A switched-capacitor CMFB senses the output common mode with positive sign, and a rising cmfb cuts the current of m7a and m7b, so the outputs fall and the loop has negative feedback. m7a and m7b run at the current density of mpd, so cmfb sits at vbp when the output common mode is at vcm.

## Compensation

Each compensation capacitor Cc runs from an output to o1 of its half through a nulling resistor Rz. The capacitor's bottom plate, which has the larger capacitance to the substrate, is on the output, where the output stage drives it. The resistor is an rppd of the kit, 0.5 um wide and 3.0 um long, about 1.66 kohm at typical, 1.51 kohm at bcs and 1.82 kohm at wcs (the sheet values of the kit's model with its end resistance, which tests/test_characterize.py::test_compensation_parts_against_the_kit holds against ngspice). A poly resistor is used because a MOS nulling device barely conducts at o1, which sits one NMOS gate voltage above vss, and its resistance would follow the process of the output stage.

The loop gain of each connection has the dominant pole of the Miller capacitor, the output pole p2 = gm6 Cc / (2 pi (C1 CL + C1 Cc + Cc CL)), the zero 1 / (2 pi Cc (Rz - 1/gm6)), and the pole of Rz against the capacitance C1 at o1. Above the crossing, the folding node and the gate-drain feedthrough of the input pair add phase lag. The zero can cancel p2 for only one load. In phase 1 integrator 2's capacitor loads the output (about 500 fF with the CMFB sense and the wiring), and in the 0.5 ns of non-overlap before it connects the load is about 190 fF. A zero placed for the larger load gives the larger phase margin in phase 1 and less gain margin with the smaller load, so the phase-1 margin and the gain margin of phase 1 without integrator 2 are the two figures that Rz and Cc trade.

The earlier design returned each capacitor to its folding node, where the cascode buffered the current into o1. Its gain margin in phase 1 was set by the ratio gm5 Cc / (beta gm1 (Cc + Cfa)), which hardly moves with any size. In exploratory schematic runs, not kept in the project, it reached 8.7 dB at fast_cold with twice the cascode current, while the DC gain fell to 48 dB to 52 dB, and a resistor in series with the capacitor at the folding node raised the phase margin and lowered the gain margin further. A Miller connection to o1 through a resistor gave 11 dB to 20 dB of gain margin with the DC gain and the supply current unchanged, so the design moved to it.

The sizes were first chosen on the extracted layout of each candidate with A B B A rows, with ota_loop at the corners and crossings where the margins are least and ota_step at slow_hot, slow_cold_low and ss_bcs, in exploratory runs that were not kept. That design (Cc 11.85 um, Rz 4.45 um, a 40 uA tail and 106 uA in each output device) settled to 0.048 % at slow_hot in the one step polarity that ota_step ran. Run in both polarities, its extracted step left 0.101 % in the other one, while the schematic gave 0.087 % in both. The mirrored layout took the polarity difference away (0.093 % and 0.095 % at slow_hot, extracted), which left the design itself too slow at slow_hot.

The settling error at 10 ns is set mostly by the damping of the phase-2 loop, whose margin is 80 to 90 degrees, because Cc and Rz are chosen for the heavier phase-1 load. A larger tail current helps most: the 25 % more tail of 40 fingers cut the error at slow_hot from 0.087 % to 0.006 % on the schematic, and cost about 5 degrees of phase-1 margin. Output devices 40 % wider win that margin back through a higher output pole, and a shorter Rz keeps the zero near that pole and lifts the gain margin at ff_wcs, which falls as gm1 times Rz rises. The schematic grid below was run by ota_step at slow_hot and slow_cold_low and by ota_loop at the three corners and every crossing of a row, with the tail and bias mirrors at L = 1 um, on sizings written outside the project (not kept). The least phase-1 margin leaves out fast_hot_low, which has no row.

| Tail (uA) | Output W (um) | Rz length (um) | Cc (um) | Settling at slow_hot / slow_cold_low (%) | Least phase-1 margin, ss_bcs / fast_hot_low (deg) | Least gain margin, ff_wcs (dB) |
|---|---|---|---|---|---|---|
| 40 | 12 | 4.45 | 11.85 | 0.087 / 0.041 | 69.5 / 66.5 | 10.61 |
| 45 | 12 | 4.45 | 11.85 | 0.027 / 0.022 | 66.6 / 63.4 | 10.53 |
| 45 | 15.2 | 3.25 | 11.85 | 0.030 / 0.016 | 67.6 / 64.3 | 11.61 |
| 45 | 15.2 | 3.0 | 12.2 | 0.045 / 0.019 | 67.8 / 64.5 | 12.45 |
| 45 | 16.8 | 3.0 | 11.85 | 0.036 / 0.016 | 68.9 / 65.7 | 11.57 |
| 45 | 16.8 | 3.25 | 11.85 | 0.046 / 0.019 | 70.3 / 67.1 | 10.80 |
| 50 | 16.8 | 3.0 | 11.85 | 0.011 / 0.010 | 66.1 / 62.6 | 11.53 |
| 50 | 18.4 | 3.0 | 11.85 | 0.019 / 0.012 | 68.5 / 65.1 | 10.81 |

Extraction of the mirrored layout costs about 3 degrees of phase-1 margin and 0.6 dB to 0.9 dB of gain margin, and raises the settling error by about a tenth, so a candidate needs about 68 degrees at ss_bcs and 10.9 dB at ff_wcs on the schematic and a settling error well under 0.05 %. The design takes a 45 uA tail (18 fingers), output devices of 16.8 um with loads of 60.8 um (about 155 uA each), Rz of 3.0 um and Cc of 11.85 um. Of the lower-current candidates, none held both the margins and the settling error. The larger tail current lowers the tail node, and at slow_cold_low with the input common mode at 0.55 V it left m0 only 57.8 mV above Vdsat, within 20 % of the 50 mV that the crossings hold. The tail and the NMOS bias mirrors therefore take L = 0.8 um in place of 1 um, which gives m0 62.2 mV there on the schematic and moves the margins and the settling error by less than a degree and 0.004 %. The supply current rises from about 355 uA to about 455 uA on the schematic at typical (457 uA at fast_cold), which leaves about 9 % of the 500 uA row for the rest of integrator1 at typical with nominal devices. Cold at 1.32 V on slow NMOS the ota alone draws up to 491 uA extracted (Bias level and supply current, below), and with device mismatch it draws more than 500 uA in some samples at each of the three corners. The extracted figures of this design are those of the figures block below. The phase-1 margin at fast_hot_low (ff, 1.08 V, 85 C, bcs) stays under the 65-degree target and above the 60-degree row, and the gap is listed in signoff/pending as gurds:crossing:phase_margin.

The CMFB sense capacitors of the switched-capacitor CMFB are part of every load here. Each is a cap_cmim of 8.2 um by 8.2 um (about 101 fF, sizing keys cmfb.sense_w_um and cmfb.sense_l_um), from each output to cmfb. The gates of the output loads m7a and m7b put about 300 fF on cmfb at typical (2 x Cgg of m7a in the same run), so this size passes about 40 % of the output common mode to cmfb, and the common-mode loop keeps about 20 dB of gain (the figures below). Smaller sense capacitors would weaken that loop further, and larger ones load the outputs. In the schematic grid, plates of 7 um in place of 8.2 um gained about 1 degree of phase-1 margin and lost about 0.6 dB of gain margin and a little settling.

## Sizing

The sizing is in designs/frontend/sizing.toml. Widths are the total of all fingers.

| Group | Type | W (um) | L (um) | nf | Current (uA) |
|---|---|---|---|---|---|
| bias | nmos | 8 | 0.8 | 4 | 10 and 12.4 (mb1, mb2) |
| bias_p | pmos | 4 | 0.5 | 1 | 12.4 |
| cascode_bias | nmos | 4 | 0.8 | 2 | 5 |
| cascode_bias_p | pmos | 0.55 | 1.15 | 1 | 5 |
| tail | nmos | 36 | 0.8 | 18 | 44 |
| input | nmos | 20 | 0.5 | 4 | 22 each |
| source | pmos | 17 | 0.5 | 4 | 50 each |
| cascode | pmos | 16 | 0.13 | 4 | about 28 each |
| load | nmos | 8 | 2 | 4 | about 28 each |
| sense | nmos | 0.65 | 0.2 | 1 | about 4 each |
| sense_mirror | pmos | 2 | 0.5 | 2 | about 9 |
| sense_load | nmos | 2.4 | 2 | 1 | about 9 |
| output | nmos | 16.8 | 0.2 | 4 | about 155 each |
| output_load | pmos | 60.8 | 0.5 | 8 | about 155 each |

The compensation capacitors are 11.85 um by 11.85 um of cap_cmim, 211 fF at 1.5 fF/um2, and the nulling resistors are rppd 0.5 um wide and 3.0 um long. The currents are those of the schematic at typical (`make characterize`). The tail and the bias mirror share a finger width of 2 um. The cascode bias diode sets vcp so that every signal-path device keeps at least 57 mV above Vdsat at every crossing, the least being the tail device m0 at slow_cold_low with the input common mode at 0.55 V (docs/crossings.md), and it leaves mb3 57 mV above Vdsat at slow_hot (the slow_hot run of `make characterize`). The supply current is 10 uA of ibias, about 18 uA in the bias branches, 2 x 50 uA in the first stage, about 17 uA in the sense branch and 2 x 155 uA in the second stage, 455 uA in all at typical on the schematic and 449 uA extracted. The rest of integrator1 (the switched-capacitor CMFB, the switches and the code inverters) draws current from vdd only when it switches, and the supply_current row of 500 uA will be measured on the whole integrator.

### Bias level and supply current

The level of the ibias node and the current of the vdd source (reference included) at the operating point, extracted, with the phase-2 load and the input common mode at 0.6 V. The figures come from ota_fixture rendered with gurds.characterize.fixture at each corner and crossing, a run outside the project on main at 405c10a whose script was not kept. Passives do not move the operating point, so the crossings that differ from a corner only in their passives are not repeated. The schematic reads the ibias node 1.3 mV to 1.5 mV lower and the supply current 5 uA to 9 uA higher.

| Process, vdd, temperature | ibias (V) | Supply current (uA) |
|---|---|---|
| tt, 1.2 V, 27 C (typical) | 0.315 | 449 |
| ss, 1.08 V, 85 C (slow_hot) | 0.328 | 442 |
| ff, 1.32 V, -40 C (fast_cold) | 0.305 | 451 |
| ss, 1.08 V, -40 C (slow_cold_low) | 0.397 | 441 |
| ss, 1.32 V, -40 C | 0.397 | 489 |
| sf, 1.2 V, 27 C (sf) | 0.338 | 469 |
| sf, 1.32 V, -40 C | 0.374 | 491 |
| fs, 1.2 V, 27 C (fs) | 0.292 | 429 |
| fs, 1.08 V, 85 C | 0.258 | 412 |
| ff, 1.08 V, 85 C (fast_hot_low) | 0.236 | 418 |
| ff, 1.32 V, 85 C | 0.236 | 447 |

A reference source into ibias therefore needs its compliance down to 0.24 V. The supply current is largest cold at the high supply on slow NMOS, where the ota alone leaves 9 uA to 11 uA of the 500 uA row at nominal devices. The row is held at the three corners only, so this is not a miss of the row, but the rest of integrator1 draws its switching current on top, and it is listed with frontend:spec:supply_current.

## Load and feedback factors

Each half circuit of the integrator has Cs = 7 units and Ci = 14 units of 32 um2, or 336 fF and 672 fF. The input capacitance Cin of the ota (gate and overlaps of one input device) plus 20 fF of wiring is about 68 fF. Every output carries 20 fF of wiring and the CMFB sense capacitor, and every switch of the integrator is taken as 300 ohm (integrator.switch_ohm) until the switches cell is drawn.

| Case | Connection | Feedback factor | Load at each output |
|---|---|---|---|
| phase2 | Cs and Ci on the summing node, Cs through two switches | Ci / (Ci + Cs + Cin) = 0.62 | Ci in series with Cs + Cin, wiring and sense, 373 fF |
| phase1 | Ci alone in feedback, integrator 2 samples the output through two switches | Ci / (Ci + Cin) = 0.91 | Cs of integrator 2, Ci in series with Cin, wiring and sense, 518 fF |
| phase1_open | Ci alone in feedback, integrator 2's capacitor left off, as in the non-overlap | 0.91 | Ci in series with Cin, wiring and sense, 182 fF |

## Hand calculation

gurds.hand computes the hand figures from the small-signal parameters of each device at the operating point of the corner, as the schematic runs of `make characterize` print them. The values quoted here are those at the typical corner of that run.

DC gain. The first stage sees its load beside the cascoded side, G1 = gds3 + gds5 (gds1 + gds4) / gm5, and A1 = gm1 / G1 is 32.9 dB. The second stage gives A2 = gm6 / (gds6 + gds7), 24.3 dB, so A0 = A1 A2 is 57.2 dB. A 1 % change of gds3 on one side moves A1 by gds3 / G1 x 1 %, which is 0.07 dB.

Loop. The hand model writes the loop gain of each case as a transfer function of the half circuit: the input pair drives fa with gm1 less its gate-drain feedthrough, m5a passes its share past the folding node to o1, Rz and Cc join o1 to the output beside m6a's own gate-drain overlap, and the output sees the load of the case, with integrator 2's capacitor and Cs behind their two switches. The phase and gain margins are read from that function, not from a product of poles. Its named poles at typical, for the phase-2 load, are GBW = gm1 / (2 pi Cc) = 319 MHz, p2 = 449 MHz, the zero at 453 MHz, the pole of Rz against C1 at 2.27 GHz and the folding pole at 2.78 GHz. The loop crosses at 173 MHz in phase 2 with 88.1 degrees of margin, at 227 MHz in phase 1 with 77.3 degrees, and at 287 MHz without integrator 2's capacitor with 91.7 degrees and 13.3 dB of gain margin. tests/test_characterize.py::test_hand_margins_against_ota_loop holds every case within 5 degrees and 3 dB of ota_loop at typical and fast_cold at run time.

Slew rate. The first stage charges each compensation capacitor with the folded-branch current that is left over on one side, the smaller of the load current and the source current less the load current, here 93 V/us. The output loads could slew CL + Cc faster, so the first stage sets the rate.

Settling. A full-scale step moves each output by 0.25 V. The output slews until the remaining step equals the slew rate divided by the loop's crossing in rad/s, and then settles with the modes of the closed loop of the same transfer function. At typical this gives 0.0013 % at 10 ns against 0.0098 % on the schematic, at slow_hot 0.024 % against 0.039 %, and at fast_cold 0.000006 % against 0.0044 % (`make verify`). The part that the hand model misses is a slow residue at the summing nodes. In the schematic step at typical the differential summing-node voltage falls with the fast mode to 72 uV at 8 ns, and then only to 30 uV at 10 ns and 21 uV at 11.5 ns, while the output common mode rings by 1 mV to 3 mV with a period of about 15 ns after the slewing (probes of v(inp), v(inn), v(outp) and v(outn) added to the step deck of `make characterize`, outside the project). 30 uV at the summing nodes is the 49 uV of output error, because the charge that has not yet moved from Cs to Ci is counted once at each. The schematic is symmetric, so the common-mode ringing can reach the differential loop only through a large-signal asymmetry, most likely the unequal small-signal gains of the two outputs at full scale (0.35 V and 0.85 V). That path was not isolated by a run, but the residue grows with the step as such a path would. At typical on the schematic, ota_step with step_v of 0.5, 0.25, 0.1 and 0.05 V (run outside the project) gives the errors below, against the hand figure of the same step.

| Step, of full scale | Simulated (%) | Hand (%) | Simulated less hand (%) |
|---|---|---|---|
| 1 | 0.0098 | 0.0013 | 0.0085 |
| 1/2 | 0.0028 | 0.0006 | 0.0022 |
| 1/5 | 0.00079 | 0.00056 | 0.00023 |
| 1/10 | 0.00048 | 0.00056 | -0.00008 |

For small steps the hand model holds (0.71 and 1.17 times the simulation). The excess grows as the square of the step in percent, so as its cube in volts, which is the order of an even-order common-mode disturbance times a common-mode-to-differential conversion that grows with the differential output. The two-pole differential model has no term for it. tests/test_benches.py keeps the factor-of-2 comparison as an expected failure, and the prediction check lists it (gurds:verify:settling).

First-stage common mode. The loop gain is 2 gm(msa) / gm(mng) x gm3 / gds3, 34.3 dB, which leaves out the output conductance of the cascoded side.

Output swing. Each output must move 0.25 V either side of 0.6 V. At slow_hot the PMOS load has Vds - Vdsat = 0.27 V at vcm and the NMOS output device 0.43 V, so both stay in saturation over the swing.

## Hand and simulated figures per corner

The simulated figures come from `make characterize`. It runs these testbenches at each corner, first on the schematic and then on the netlist that `signoff extract` writes from the layout with parasitics = "rc": ota_fixture (the open-loop setup of ota_ac) with the phase-2 load, which also gives the operating point, and with the loads of the phase1_open case, whose open loop times beta is the second reading of the loop; ota_loop with its three cases; the fixture with the outputs held 0.25 V either side of vcm; the common-mode loop through the output stage and the sense capacitors; the first-stage common-mode loop (schematic only); and ota_step. The extracted runs take the input capacitance and the feedback factors from the schematic run, because the extracted devices are renumbered and cannot be probed by name.

ota_loop breaks the loop at each output with a 0 V source and a current source (Middlebrook's double injection) and keeps the operating point. At typical on the schematic its phase-1 case without integrator 2 reads 91.1 degrees and 13.2 dB, and the open loop of ota_fixture times beta reads 91.4 degrees and 12.9 dB (tests/test_benches.py::test_loop_probe_against_open_loop_times_beta holds them within 0.5 degrees and 0.5 dB).

ota_step runs the integrator with its switches: reset and phase 1, then phase 2 with the full-scale charge packet of 0.5 V per side on Cs, then phase 1 again, in which integrator 2's empty capacitor connects to the outputs at +-0.25 V. The phases have 0.1 ns edges and 0.5 ns of non-overlap. The phase-2 error is the largest difference from the final output from 10 ns to 11.5 ns after the 50 % point of the phase-2 edge, divided by the settled move from the output held before the edge. The phase-1 error is read the same way after the phase-1 edge and divided by the full-scale output, because an ideal integrator returns to its held output after the kick. The overshoot, ringing frequency and decay time of that kick are read from the waveform by gurds.transient. The slew rate is the steepest slope of the voltage across each compensation capacitor (outp to mza, outn to mzb), and the slower half is kept. The extracted step is run a second time with tighter tolerances (reltol 1e-5, abstol 1e-14, vntol 1e-7), and where its end moves by more than 0.1 mV its settling error is shown as unresolved and `make characterize` ends with an error.

<!-- figures: written by python -m gurds.characterize --doc docs/ota.md -->

Simulated on the schematic ota.spice and the extracted ota.spice by `make characterize`.

| Figure | typical hand | typical schematic | typical extracted | slow_hot hand | slow_hot schematic | slow_hot extracted | fast_cold hand | fast_cold schematic | fast_cold extracted |
|---|---|---|---|---|---|---|---|---|---|
| Supply current (uA) | 429.7 | 455.5 | 448.9 | 425.6 | 447.8 | 441.6 | 434.1 | 457.3 | 450.5 |
| DC gain (dB) | 58.08 | 58.01 | 57.94 | 56.74 | 56.73 | 56.63 | 59.66 | 59.57 | 59.51 |
| DC gain shift per 1 % of one load's gds (dB) | 0.06941 |  |  | 0.06359 |  |  | 0.07276 |  |  |
| First stage gain (dB) | 33.72 |  |  | 33.43 |  |  | 33.97 |  |  |
| Second stage gain (dB) | 24.36 |  |  | 23.31 |  |  | 25.69 |  |  |
| GBW (MHz) | 347.2 | 304 | 298.2 | 262.8 | 227.5 | 223.1 | 487.9 | 426.6 | 418.3 |
| Input capacitance with wiring (fF) | 69.5 | 69.5 |  | 69.18 | 69.18 |  | 71.45 | 71.45 |  |
| Feedback factor, phase 2 |  | 0.6237 |  |  | 0.6239 |  |  | 0.6225 |  |
| Feedback factor, phase 1 |  | 0.9063 |  |  | 0.9067 |  |  | 0.9039 |  |
| Loop crossing, phase 2 (MHz) | 185 | 182.4 | 177.5 | 138.4 | 136.6 | 133 | 260.6 | 256.7 | 249.5 |
| Phase margin, phase 2 (deg) | 86.96 | 86.77 | 84.93 | 87.89 | 87.82 | 86.14 | 85.34 | 85.03 | 82.96 |
| Gain margin, phase 2 (dB) | 19.26 | 18.98 | 19.19 | 20.41 | 20.08 | 20.49 | 17.89 | 17.61 | 17.57 |
| Loop crossing, phase 1 (MHz) | 246 | 242.1 | 235.1 | 189.5 | 186.6 | 181.4 | 331.4 | 325.8 | 316.1 |
| Phase margin, phase 1 (deg) | 76.38 | 76.13 | 73.68 | 78.59 | 78.5 | 76.16 | 73.55 | 73.16 | 70.55 |
| Gain margin, phase 1 (dB) | 18.91 | 18.65 | 18.66 | 20.02 | 19.7 | 19.88 | 17.59 | 17.33 | 17.12 |
| Phase -180 degrees, phase 1 (MHz) | 2369 | 2286 | 1853 | 2076 | 1998 | 1617 | 2703 | 2605 | 2120 |
| Loop crossing, phase 1 without integrator 2 (MHz) | 287.5 | 282.2 | 276 | 211.8 | 208.4 | 203.4 | 414.4 | 406.2 | 397.9 |
| Phase margin, phase 1 without integrator 2 (deg) | 87.85 | 87.56 | 84.74 | 89.47 | 89.33 | 86.81 | 84.58 | 84.14 | 80.75 |
| Gain margin, phase 1 without integrator 2 (dB) | 14.26 | 14.04 | 13.54 | 15.07 | 14.8 | 14.52 | 13.24 | 13.01 | 12.3 |
| Phase -180 degrees, phase 1 without integrator 2 (MHz) | 2055 | 1993 | 1622 | 1809 | 1753 | 1429 | 2335 | 2260 | 1842 |
| Open loop times beta, phase margin, phase 1 without integrator 2 (deg) |  | 87.71 | 84.93 |  | 89.48 | 86.99 |  | 84.3 | 80.87 |
| Open loop times beta, gain margin, phase 1 without integrator 2 (dB) |  | 13.77 | 13.15 |  | 14.55 | 14.15 |  | 12.72 | 11.87 |
| First-stage common-mode loop gain (dB) | 34.23 | 32.52 |  | 34.54 | 32.35 |  | 33.84 | 32.46 |  |
| First-stage common-mode loop crossing (MHz) |  | 15.66 |  |  | 12.15 |  |  | 20.44 |  |
| First-stage common-mode loop phase margin (deg) |  | 108.9 |  |  | 105.8 |  |  | 113.2 |  |
| Common-mode loop gain, capacitive sense (dB) |  | 17.16 | 16.84 |  | 16.37 | 16.07 |  | 18.26 | 17.92 |
| Common-mode loop crossing (MHz) |  | 35.05 | 33.02 |  | 27.22 | 25.75 |  | 45.62 | 42.72 |
| Common-mode loop phase margin (deg) |  | 86.15 | 85.97 |  | 87.85 | 87.58 |  | 84.73 | 84.65 |
| Slew rate across the compensation capacitor, outp to mza (V/us) | 104.5 | 141.6 | 147.1 | 93.28 | 118.2 | 122.8 | 117.5 | 167.4 | 172.7 |
| Steepest output slope (V/us) |  | 407.1 | 365.5 |  | 379.9 | 339 |  | 429.6 | 386.6 |
| Settling error at 10 ns, phase 2, worse polarity (%) | 0.001289 | 0.00976 | 0.01063 | 0.02393 | 0.03923 | 0.03998 | 5.862e-06 | 0.004397 | 0.008737 |
| Settling error at 10 ns, phase 2, output difference falling (%) |  | 0.00976 | 0.01063 |  | 0.03923 | 0.03937 |  | 0.004397 | 0.008737 |
| Settling error at 10 ns, phase 2, output difference rising (%) |  | 0.00976 | 0.009895 |  | 0.03923 | 0.03998 |  | 0.004397 | 0.007582 |
| Error at 10 ns after the phase-1 kick, of the full-scale output, worse polarity (%) |  | 0.00233 | 0.003215 |  | 0.002004 | 0.002353 |  | 0.001151 | 0.0009774 |
| Error after the phase-1 kick, output difference falling (%) |  | 0.00233 | 0.003215 |  | 0.002004 | 0.002353 |  | 0.001151 | 0.0009461 |
| Error after the phase-1 kick, output difference rising (%) |  | 0.00233 | 0.002962 |  | 0.002004 | 0.002201 |  | 0.001151 | 0.0009774 |
| Phase-1 kick overshoot (mV) |  | 170.1 | 168.9 |  | 173.2 | 171.8 |  | 166.2 | 165.2 |
| Phase-1 kick ringing frequency (MHz) |  | 463 | 454.5 |  | 400 | 396.8 |  | 537.6 | 531.9 |
| Phase-1 kick decay time (ns) |  | 0.6728 | 0.7172 |  | 0.7409 | 0.7819 |  | 0.604 | 0.6377 |
| End of the step, shift from the schematic (mV) |  |  | 0.0153 |  |  | 0.028 |  |  | 0.0176 |
| End of the step, shift with tighter tolerances (mV) |  |  | 0.0141 |  |  | 0.011 |  |  | 0.013 |
| Output headroom above vcm (V) | 0.4141 |  |  | 0.2676 |  |  | 0.5654 |  |  |
| Output headroom below vcm (V) | 0.4483 |  |  | 0.4316 |  |  | 0.469 |  |  |
| Gain with the outputs at vcm +-0.25 V (dB) |  | 57.2 | 57.11 |  | 54.58 | 54.39 |  | 58.97 | 58.9 |

<!-- end of figures -->

The hand and simulated DC gain agree within 0.1 dB. The hand GBW lies within 16 % of the simulated unity-gain frequency, and the hand crossings, phase margins and gain margins lie within 2 %, 0.5 degrees and 0.35 dB of ota_loop on the schematic. Extraction of the mirrored layout lowers the phase margins by 1.7 to 3.4 degrees and moves the gain margins by less than 0.75 dB.

The least margins at the three corners are those of fast_cold, extracted: 70.6 degrees in phase 1 and 12.3 dB in phase 1 without integrator 2. The -180-degree points lie at 1.4 GHz to 2.7 GHz. The phase-1 kick rings at 400 MHz to 540 MHz and decays with a time constant of 0.6 ns to 0.8 ns, and 10 ns after the edge the output is within 0.004 % of full scale of its value before the kick in either polarity. The overshoot of about 170 mV is the charge that integrator 2's empty capacitor takes from the output at the edge.

ota_step runs the full-scale step in both polarities. With polarity 1 the charge packet drives the output difference down, and with -1 up. The settling error of the phase-2 step at slow_hot is 0.039 % extracted with the output difference falling and 0.040 % with it rising, under the 0.05 % that the ota keeps of the 0.1 % row, and 0.039 % on the schematic, where the two polarities give the same figure. At every crossing it is at most 0.020 % in either polarity (docs/crossings.md).

The extracted step ends 0.015 mV to 0.028 mV from the schematic's at every corner, and moves by no more than 0.015 mV with the tighter tolerances, so the shift is a property of the extracted circuit and not charge lost by the solver. The slew rate across the compensation capacitor is 1.3 to 1.4 times the hand value on the schematic, and tests/test_benches.py holds it, the DC gain, the GBW, the crossings of both phases and the first-stage common-mode gain within a factor of 2 of the hand figures, which it computes from the operating point of its own run at typical. The settling error is the expected failure named above.

The couplings between the two halves of each differential pair of nets, read from the extracted netlist by gurds.characterize.coupling in the same run, are below 2.1 fF:

| Pair | Capacitance (fF) |
|---|---|
| o1a / o1b | 0.0521 |
| fa / fb | 0.127 |
| outp / outn | 0.326 |
| cmfb / outp | 2.01 |
| cmfb / outn | 2.01 |

The crossings of the specification's ranges are run by `make crossings` and reported in docs/crossings.md.

## Mismatch

30 seeded mismatch samples of ota_loop at fast_cold on the extracted netlist (`signoff sim signoff/frontend.toml ota_loop --corner fast_cold --samples 30`, outside CI) give these margins. They are a score, not a row.

| Case | Phase margin, least / median / most (deg) | Gain margin, least / median / most (dB) |
|---|---|---|
| phase2 | 76.4 / 83.8 / 88.1 | 15.9 / 17.4 / 19.0 |
| phase1 | 66.3 / 70.7 / 74.7 | 16.1 / 17.1 / 18.3 |
| phase1_open | 70.6 / 80.4 / 85.3 | 11.0 / 12.4 / 13.7 |

Every sample keeps at least 65 degrees and 10 dB.

## Layout

The layout is written by gurds.layout as a Magic Tcl script (build/magic/ota.tcl), and Magic draws build/gds/ota.gds from it in batch mode with the kit's magicrc. Every device is a cell of the kit's Magic generators (sg13g2::sg13_lv_nmos, sg13g2::sg13_lv_pmos, sg13g2::cap_cmim and sg13g2::rppd). The writer draws the routing, the wells, the rings and the port labels itself. It refuses any size outside the range of a generator, and any width or length off the 10 nm grid, before Magic runs, because Magic would clamp such a size and only print a message.

The two compensation capacitors sit side by side at the top. Each nulling resistor lies on its side under the lower edge of its capacitor's plate, outside the n-well, with its inner end joined by a trunk to the island of the top plate and its outer end by a trunk to o1 of its half. The resistors are generated before any other cell, because a 4.4 um rppd generated after the devices came out 4.3 um long. Magic writes rppd without the EXTBlock layer (111/0) that the kit's rule Rppd.d asks for, so after Magic has written the GDS, klayout/extblock.py adds EXTBlock 0.18 um around the poly of each resistor in KLayout's batch mode and reports the length of each body, and gurds.layout fails unless the bodies are exactly those of the schematic. Below them one n-well holds the three PMOS tiers, with its own n+ ring tied to vdd, and the four NMOS tiers follow below it. A p+ ring tied to vss runs around the whole cell. Metal2 strips rise from the contacts to Metal3 tracks along each tier, Metal4 trunks join the tiers vertically, and tabs of Metal5 and TopMetal1 reach the top plates of the capacitors. The ports are labelled on Metal3 over their tracks, and vdd and vss on the Metal1 of their rings.

### Mirror symmetry

The cell is drawn as two mirror images about its vertical axis, the a half on the left and the b half on the right. Each a and b pair shares one diffusion with its source in the middle, m?a on the left half of the row and m?b on the right, and both have their gate contacts on the same side. The row is then its own mirror image with the halves swapped, so every net of one device has its twin at the mirrored place.

| Tier, from the top | Rows |
|---|---|
| output_load | m7a then m7b, with dummies on vdd |
| source | mpc, then m4a then m4b with dummies on vdd, then mpd |
| cascode | m5a with a dummy at each end on its own diffusion (gate, source and drain on fa), then one finger of mps, the two of mpm and the other of mps, then m5b mirrored |
| output | msa, then m6a then m6b with dummies on vss, then msb mirrored |
| load | m3a then m3b with dummies on vss, then mng |
| input | mb3, then m1a then m1b with a dummy at each end on the shared diffusion (gate, source and drain on tail) |
| tail | one diffusion with dummies on vss: half of m0, mb1, the two fingers of m0 left over when its halves are odd, mb2, and the other half of m0 |

The router joins the tiers of a net with Metal4 trunks. The two nets of each pair (inp and inn, fa and fb, o1a and o1b, outp and outn, mza and mzb) are routed together: every trunk of the a net is placed only where its twin fits at the mirrored x, and both are drawn. The router stops with an error when a line of a pair has no mirror image among its twin's lines. A net of its own, such as ns or vcp, takes a second trunk at the mirrored x where its lines allow it, and its two tracks in one tier become one track across the axis when they are mirror images (the drains of msa and msb), so that it couples alike to both halves. Its trunks keep 1.2 um from the trunks of a pair, twice the trunk pitch, and 2.0 um where the two run side by side past two tiers or more, and its bridges under the capacitors keep 1.2 um from the bridges of a pair. Where the keep-out leaves a net of its own no way through, that net is routed again at the plain pitch, and the symmetry check below judges the result. This lets the planted regenerative_first_stage fault, whose loads take their gates from o1a and o1b, still be drawn. On the tracks and gate levels of a tier, the lines of pairs and the lines centred on the axis take their places first. The sense mirror is drawn as one finger of mps, the two fingers of mpm and the other finger of mps, so that ns lies at both ends of its row and ng in the middle, and the sizing gives each of them two fingers of 1 um for this. Drawn as one finger each, ns faced only o1a and ng only o1b. The rest of the bias devices are placed so that no bias net needs a bridge under a capacitor: mpd above mb2 and mpc above mb3.

The common-centroid interleaving of the earlier rows (A B B A) was given up for this, because in one row it puts the drains of a at the ends and those of b in the middle, and no routing of such a row is a mirror image. The centroids of each pair now lie apart by 3.5 um (m1, m4), 2.3 um (m6), 7.0 um (m7), 8.8 um (m5) and 9.5 um (m3), so a linear gradient across the cell acts on each pair through that distance. The input pair's offset is no figure of the integrator, because the modulator's loop takes it as a small DC input.

`make symmetry` extracts the ota and runs `python -m gurds.symmetry` on build/extracted/ota.spice, and `make test` runs it after the sign-off. For each pair it compares the wire resistance along the path, as the largest and the mean effective resistance between the net's device terminals and port labels in its extracted resistor network, and the capacitance to every other net, where C(inp, fa) is held against C(inn, fb). A figure fails when the two differ by more than 10 % of the larger or by more than 50 ohm or 0.5 fF, whichever limit is larger. The sum of a net's resistor segments is printed but not judged, because Magic meshes the diffusion under a row of shared contacts differently in two mirrored nets: on the mirrored layout o1a sums 2.6 kohm against 9.9 kohm on o1b, while their effective resistances agree within 0.01 ohm.

| Pair | Path resistance (ohm), before / after | Capacitance (fF), before / after |
|---|---|---|
| inp / inn | 35.2 / 34.0, 34.0 / 34.0 | 3.56 / 3.12, 3.01 / 3.01 |
| fa / fb | 63.7 / 82.9, 83.6 / 82.3 | 20.15 / 19.72, 18.71 / 18.72 |
| o1a / o1b | 137.6 / 120.5, 119.5 / 119.5 | 19.26 / 27.04, 15.23 / 15.30 |
| outp / outn | 60.0 / 59.2, 57.8 / 57.8 | 25.63 / 24.01, 23.77 / 23.79 |
| mza / mzb | 54.0 / 54.0, 54.0 / 54.0 | 3.54 / 3.71, 3.56 / 3.56 |

The figures before come from the extracted netlist of the layout with A B B A rows, where 15 of the 82 judged figures failed and the worst, C(o1a, vcp) against C(o1b, vcp), missed by 6.9 times its limit. Those after come from the final layout, where all 78 judged figures pass and the worst, C(o1a, vcp) against C(o1b, vcp) at 0.62 fF and 0.26 fF, uses 73 % of its limit. Both were read by `python -m gurds.symmetry`. tests/test_layout.py holds every trunk and line of each pair at the mirrored place, the refusal of a line without a mirror image, the keep-out in both orders and the merged track, beside the dummies and the shared row and finger width of the tail and bias mirror.

## Sign-off figures

`signoff run signoff/frontend.toml` checks the layout in DRC and LVS, extracts it with parasitics = "rc", and runs ota_ac on the extracted netlist. ota_ac is rendered from templates/ota_ac.sp.j2 into benches/ota_ac.sp. It holds the ota with an ideal common-mode loop through a 1 GH inductor on cmfb, 1 GH inductors in the differential DC path and the phase-2 load, and stops with an error when the output common mode is more than 30 mV from vcm. When the gain at 10 Hz is not positive, which a regenerative first stage gives, it prints a line that begins with REGENERATIVE and gives the DC gain as -120 dB, a floor that fails every gain row, because a run that stops would give the sign-off no figure to judge. Its parameters vicm and vod move the input common mode and hold the differential output away from zero.

ota_loop is rendered from templates/ota_loop.sp.j2 into benches/ota_loop.sp. It holds one ota for each case of the loop (phase2, phase1 and phase1_open), each in its closed integrator connection with its switches as 300 ohm resistors, the CMFB sense capacitors and an ideal common-mode loop through a 1 GH inductor, and stops when an output common mode is more than 30 mV from vcm. It prints the phase margin, gain margin, crossing and -180-degree frequency of each case.

Besides the dc_gain row of the specification, signoff/frontend.toml holds rows of the project's own on the same figure, each at least 50 dB:

| Row | Runs |
|---|---|
| dc_gain_mismatch | 30 seeded mismatch samples at typical, slow_hot and fast_cold |
| dc_gain_output_swing | vod = -0.5 V and +0.5 V at the three corners |
| dc_gain_input_cm | vicm = 0.55 V and 0.65 V at the three corners |
| dc_gain_hot_low | 1.08 V and 85 C at the three corners |
| dc_gain_cold_low | 1.08 V and -40 C at the three corners |
| dc_gain_own_corners | the corners sf, fs, tt_bcs, ss_bcs and ff_wcs of signoff/frontend.toml |

The rows loop_pm_CASE (at least 65 degrees) and loop_gm_CASE (at least 10 dB) hold each case of ota_loop at the three corners and at sf, fs, tt_bcs, ss_bcs and ff_wcs. The rows ending in _cold_low hold them at slow_hot moved to -40 C (the crossing slow_cold_low), and those ending in _hot_low at fast_cold moved to 1.08 V and 85 C (fast_hot_low). These are design targets of the project, not rows of the specification. The phase-1 margin at fast_hot_low has no row, because it misses the target (64.2 degrees extracted, `make crossings`).

The [[fault]] regenerative_first_stage applies tests/faults/regenerative_first_stage.patch, which cross-couples the first-stage loads, rebuilds the copy, and must fail the dc_gain row, where it reads -120 dB.

