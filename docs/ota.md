# OTA of the first integrator

The ota is a fully differential two-stage Miller amplifier. An NMOS input pair with NMOS cascodes drives PMOS loads, and a PMOS common-source second stage drives the outputs against NMOS sinks. The sinks are driven by the control input cmfb, which the switched-capacitor CMFB of the integrator sets. A transmission gate in series with each Miller capacitor acts as the nulling resistor. The bias is derived from the 10 uA reference current at ibias.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, common mode 0.6 V |
| outp, outn | output | differential output, common mode held at vcm by the CMFB |
| cmfb | input | gate of the output sinks; a higher voltage lowers the output common mode |
| vbn | output | gate voltage of the NMOS mirrors, the reference level for the CMFB |
| ibias | input | 10 uA into the cell; the node sits at the cascode gate voltage (0.77 V to 0.88 V) |
| vdd, vss | supply | 1.08 V to 1.32 V, and ground |

A rising inp raises outp, so the integrator closes its feedback from outp to inn through Ci.

## Circuit

| Devices | Group | Function |
|---|---|---|
| mb1 | bias | diode that sets vbn from ibias |
| mb2 | cascode_bias | diode stacked on mb1, so ibias sits at the cascode gate voltage |
| m0 | tail | tail current source, 4.3 times ibias |
| m1a, m1b | input | input pair |
| m2a, m2b | cascode | cascodes of the input pair, gate at ibias |
| m3a, m3b, m4a, m4b | load | split PMOS loads of the first stage |
| m6a, m6b | output | second-stage PMOS, a mirror of the loads |
| m7a, m7b | sink | second-stage NMOS sinks, gate at cmfb |
| mza, mzc, mzb, mzd | null_p, null_n | always-on transmission gates, the nulling resistors |
| xcca, xccb | cc_w_um, cc_l_um | Miller capacitors, cap_cmim, bottom plate on the output |

The input pair is NMOS because the input common mode is 0.6 V and the supply falls to 1.08 V at slow_hot. A PMOS pair would need its tail source above 1.05 V there.

The NMOS devices of the kit have an intrinsic gain of only about 25, even at 1 um length. A simple first stage would therefore give less than 30 dB, so the input pair is cascoded. The cascode gate is the ibias node itself. The reference current flows through mb2 and mb1 in series, so this node sits one mb2 gate voltage above vbn.

Each first-stage load is split into two halves. The half with its gate on its own drain is a diode for the common mode, and the half with its gate on the other side cancels that diode for the difference. The first stage thus defines its own output common mode at one PMOS gate voltage below vdd, while its differential gain is set by the output conductances alone. The second-stage PMOS devices have the same length as the loads and see the same gate voltage, so their current is 12.5 times the load current.

The CMFB acts on the sinks of the second stage. A switched-capacitor CMFB senses the output common mode with positive sign, and a rising cmfb pulls both outputs down, so the loop has negative feedback. A CMFB on the first stage would see two inversions and positive feedback. The common-mode loop runs through the second stage only, and the Miller capacitors do not load it because the first-stage outputs are low-impedance for the common mode.

The nulling resistor is an NMOS with its gate at vdd in parallel with a PMOS with its gate at vss. The NMOS carries most of the conductance. Its resistance falls as the first-stage output rises at fast_cold, where the PMOS also conducts more, so the resistance moves only between about 1.7 kOhm and 1.9 kOhm over the corners (operating points of `make characterize`). It is larger than 1/gm6 (0.5 kOhm), so the zero lies in the left half plane near 600 MHz and adds phase at the loop crossing.

## Sizing

The sizing is in designs/frontend/sizing.toml. Widths are the total of all fingers.

| Group | Type | W (um) | L (um) | nf | Current (uA) |
|---|---|---|---|---|---|
| bias | nmos | 4 | 1 | 2 | 10 |
| cascode_bias | nmos | 1.6 | 0.5 | 1 | 10 |
| tail | nmos | 16 | 1 | 4 | 40 |
| input | nmos | 16 | 0.5 | 4 | 20 each |
| cascode | nmos | 8 | 0.2 | 4 | 20 each |
| load | pmos | 4 | 0.2 | 2 | 10 each |
| output | pmos | 50 | 0.2 | 10 | 125 each |
| sink | nmos | 50 | 1 | 10 | 125 each |
| null_p | pmos | 1 | 0.2 | 1 | 0 |
| null_n | nmos | 8 | 0.2 | 2 | 0 |

The Miller capacitors are 12 um by 12 um of cap_cmim, 216 fF at 1.5 fF/um2. The design supply current is 10 + 40 + 2 x 125 = 300 uA, below the 380 uA that the ota may take of the 500 uA of the whole integrator.

## Load and feedback factors

Each half circuit of the integrator has Cs = 7 units and Ci = 14 units of 32 um2, or 336 fF and 672 fF. The input capacitance Cin of the ota (gate of one input device) plus 20 fF of wiring is about 54 fF.

| Phase | Connection | Feedback factor | Load at each output |
|---|---|---|---|
| 2 | Cs and Ci on the summing node | Ci / (Ci + Cs + Cin) = 0.63 | Ci in series with Cs + Cin, plus wiring, 267 fF |
| 1 | Ci alone in feedback, integrator 2 samples the output | Ci / (Ci + Cin) = 0.93 | Cs of integrator 2, Ci in series with Cin, and wiring, 406 fF |

## Hand calculation

The hand figures use the small-signal parameters of each device at the operating point of the corner, as the schematic runs of `make characterize` print them, and the equations below. The values quoted in this section are those at the typical corner.

DC gain. The first stage sees the two load halves and the cascoded input device:

A1 = gm1 / (gds3 + gds4 + gds1 gds2 / gm2) = 415 uS / (3.98 + 3.98 + 3.01) uS = 37.8 (31.6 dB)

A2 = gm6 / (gds6 + gds7) = 1846 uS / (45.4 + 53.9) uS = 18.6 (25.4 dB)

A0 = A1 A2 = 703, or 56.9 dB.

GBW. With Cc = 216 fF, GBW = gm1 / (2 pi Cc) = 415 uS / (2 pi 216 fF) = 306 MHz.

Phase margin. The second pole, the zero of the nulling resistor and the pole of the nulling resistor with the first-stage node capacitance C1 are

p2 = gm6 / (2 pi (CL + C1 + CL C1 / Cc)), z = 1 / (2 pi Cc (Rz - 1/gm6)), p3 = 1 / (2 pi Rz C1)

with C1 = Cgg6 + 2 Cgg3 + 10 fF = 62 fF and Rz = 1 / (gds of the two gate devices) = 1.80 kOhm. In phase 1 (CL = 406 fF) this gives p2 = 503 MHz, z = 586 MHz in the left half plane and p3 = 1.43 GHz. The loop gain beta A crosses unity where beta GBW / f |1 + jf/z| / (|1 + jf/p2| |1 + jf/p3|) = 1, which is 270 MHz for beta = 0.93. The phase margin is

PM = 90 - atan(f/p2) - atan(f/p3) + atan(f/z) = 90 - 28.2 - 10.7 + 24.7 = 75.8 degrees

at the phase-1 factor, against the 65 degrees that the design keeps there. In phase 2 the load is lighter and the factor smaller, and the margin is 85.6 degrees.

Slew rate. The first stage slews at I0 / Cc = 43 uA / 216 fF = 199 V/us. The sinks could slew the output at I7 / (CL + Cc) = 136 uA / 483 fF = 282 V/us, so the first stage sets the rate.

Settling. A full-scale step moves each output by 0.25 V. Slewing takes 0.25 V / 199 V/us = 1.26 ns, and the linear part settles with the phase-2 crossing of 195 MHz over the remaining 8.74 ns, so the error at 10 ns is exp(-2 pi 195 MHz 8.74 ns) = 0.002 %. The single-pole form ignores the doublet of the nulling zero and p2, and the simulation below settles more slowly.

Output swing. Each output must move 0.25 V either side of 0.6 V. At slow_hot the PMOS output device has Vds - Vdsat = 0.30 V of headroom at vcm and the sink 0.42 V, so both stay in saturation over the swing.

Supply current. 10 uA of ibias, 40 uA of tail and 2 x 125 uA in the second stage, 300 uA.

## Hand and simulated figures per corner

The simulated figures come from `make characterize`. It runs five testbenches at each corner, first on the schematic and then on the netlist that `signoff extract` writes from the layout: ota_fixture (the open-loop setup of ota_ac) with the phase-2 load and with the phase-1 load, the same with one output held 0.25 V above vcm and the other 0.25 V below, the common-mode loop, and ota_step. Phase margins are taken from the open-loop response multiplied by the feedback factor. The extracted runs take the input capacitance and the feedback factors from the schematic run, because the extracted devices are renumbered and cannot be probed by name.

ota_step integrates a charge packet of 0.5 V per side on Cs into Ci, which steps the differential output by the full scale of 0.5 V, and reads the settling error 10 ns to 11.5 ns after the step as the settling testbench of the integrator will. Its slew rate is the steepest slope of the voltage across each Miller capacitor (outp to za, outn to zb), which is the slope that the first stage sets, and the slower half is kept. It also reports the steepest slope of each output after the first 0.3 ns, where the summing node kicks the outputs through Ci. The summing nodes float through the step, so charge that the solver loses stays in the output. The extraction adds only capacitance, so the extracted step must end where the schematic's does. Where it ends more than 0.1 mV away, its settling error is shown as unresolved and `make characterize` ends with an error.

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

The hand and simulated DC gain agree within 0.4 dB. The hand GBW is 6 % to 33 % above the simulated unity-gain frequency, and the hand crossings are 14 % to 37 % high, because the model leaves out the cascode node of the first stage and the drain capacitance of the output devices. The extracted wiring lowers the unity-gain frequency by 1 % to 2 % and the phase-1 margin by about 2.2 degrees. At fast_cold the extracted margin is 65.9 degrees, only 0.9 degrees above the 65 degrees that the design keeps at the phase-1 factor.

The slew rate is read on both halves of the step and the slower one is kept. That is the rising half (outn to zb) at every corner. Across the Miller capacitor it is 8 % to 27 % below the hand value I0 / Cc on the schematic, and 16 % to 32 % below it extracted, where the wiring at za and zb takes part of the first-stage current. The falling half reads 1 % to 12 % below I0 / Cc on the schematic, so the hand model, which gives both halves the whole tail current, is optimistic for the rising one. The steepest output slope of the slower half is 1.1 to 1.5 times the hand value. It is larger than the Miller slope, probably because the output also follows the summing node as the kick through Ci dies away. tests/test_benches.py holds the hand slew rate against the Miller slope of ota_step at typical, within a factor of 2.

The simulated settling error is 1.6 to 5.4 times the hand value, because the single-pole form leaves out the doublet. At slow_hot it is 0.064 % on the schematic and 0.059 % extracted, below the 0.1 % limit by a factor of only 1.6 to 1.7, so the switches and the wiring of integrator1 must be kept fast.

The summing nodes of ota_step are held at vcm by ideal switches that open 1 ns into the run. An earlier version held them through 1 GH inductors, as ota_ac does. With the extracted netlist that version lost charge on the floating nodes, and its result moved with the solver settings, from 0.007 % to 0.22 % at typical, while the schematic read the same error to three digits under every setting. A 1 GOhm resistor in place of the inductor also removed the loss, so the inductor's badly scaled branch equation is the likely cause, but this was not proven. With the switches, the extracted steps end within 0.03 mV of the schematic's at every corner.

The common-mode loop was measured with the control input driven through a 1 F hold, and a capacitive sense of 100 fF from each output to a node loaded by the gate capacitance of both sinks (about 580 fF). This stands in for the switched-capacitor CMFB, which is not built yet. The loop has a single pole at the outputs, a gain of 16 dB and more than 110 degrees of phase margin at every corner. The sink gates load the sense node heavily, so the loop crosses at only 25 MHz to 41 MHz. The cmfb cell must size its sense capacitors against that load.

The input pair runs with Vds 5 mV to 13 mV below its Vdsat at typical and fast_cold, because the cascode gate voltage that keeps the cascodes in saturation at slow_hot is low for the other corners. The gain stays above 55 dB at all three corners.

## Layout

The layout is written by gurds.layout as a Magic Tcl script (build/magic/ota.tcl), and Magic draws build/gds/ota.gds from it in batch mode with the kit's magicrc. Every device is a cell of the kit's Magic generators (sg13g2::sg13_lv_nmos, sg13g2::sg13_lv_pmos and sg13g2::cap_cmim). The writer draws the routing, the wells, the rings and the port labels itself. It refuses any size outside the range of a generator, and any width or length off the 10 nm grid, before Magic runs, because Magic would clamp such a size and only print a message.

The cell is 31.5 um wide and 43.0 um high (the bounding box of build/gds/ota.gds as `make` draws it). The two Miller capacitors sit side by side at the top. Below them a single n-well holds every PMOS device, with its own n+ ring tied to vdd. The NMOS devices sit below the n-well in two columns. The second stage and its nulling gates take the left column, and the first stage and the bias take the right one. A p+ ring tied to vss runs around the whole cell. Metal2 strips rise from the contacts to Metal3 tracks along each row, Metal4 trunks join the rows vertically, and tabs of Metal5 and TopMetal1 reach the top plates of the capacitors. The ports are labelled on Metal3 over their tracks, and vdd and vss on the Metal1 of their rings.

| Devices | Arrangement |
|---|---|
| m1a, m1b | one row of two-finger units, A B B A, common centroid, with a dummy at each end |
| m3a, m4a, m3b, m4b | one row, 3a 4a 3b 4b 4b 3b 4a 3a, drains shared in pairs, common centroid |
| m6a, m6b | one row of two-finger units, A B B A A B B A A B, with dummies |
| m7a, m7b | two rows of two-finger units, checkerboard over the rows, with dummies |
| m2a, m2b, m0, mb1, mb2 | one row each in the right column, with dummies on m0 and mb1 |
| mza to mzd | one row each, the PMOS halves beside the output row and the NMOS halves below the n-well |

The 14 dummy fingers (counted in the netlist of `signoff extract`) have gate, source, drain and bulk on their rail, so LVS drops them. The output and sink arrays have five units of each device, an odd count, so their centroids coincide only along the row. An even count of units would make them exact.

## Sign-off figures

`signoff run signoff/frontend.toml` checks the layout in DRC and LVS, extracts its wiring capacitance, and runs ota_ac on the extracted netlist at the three corners. ota_ac is rendered from templates/ota_ac.sp.j2 into benches/ota_ac.sp. It holds the ota with an ideal common-mode loop through a 1 GH inductor on cmfb, 1 GH inductors in the differential DC path and the phase-2 load, and stops with an error when the output common mode is more than 30 mV from vcm. The figures below are from that run, read from its report and the logs of its ota_ac runs.

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| DC gain (dB), at least 50 | 56.81 | 55.33 | 57.84 |
| GBW (MHz) | 252.1 | 193.4 | 345.0 |
| Output common mode (V) | 0.59998 | 0.59998 | 0.59999 |

| Figure | Value |
|---|---|
| Area of the ota (um2) | 1351.5 |
| Wiring capacitance (fF) | 164.6 |
| DRC | no violation |
| LVS | 21 devices and 9 ports match |

The verdict is SIGNOFF OPEN, because the rows of the loop, loop_gain and settling testbenches wait for blocks that are not built yet. They are listed in signoff/pending. Only a last line of SIGNOFF PASS is signed off.
