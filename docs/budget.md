# Error budget

The error budget (gurds.budget) turns an SNDR target into requirements for the sizer. It starts from the signal power at the peak input level and the target plus a margin at slow_hot (ss, 1.08 V, 85 C), takes the quantisation noise of the ideal loop from the behavioural model, and divides what is left of the allowed in-band noise and distortion among the circuit's error sources. Each share is then turned into a requirement: Cs, the OTA's DC gain, GBW, slew rate and noise, the largest clock jitter, the unit capacitor, and the comparator's input pair. Finally the model is run with every source at its required value to show that the split holds.

The equations are those of the paper "Understanding the effect of circuit non-idealities on sigma-delta modulator", and the model is the one of docs/model.md.

## Running the budget

    gurds budget --sndr 68

The command prints the split, the scatter of one loop reading with the cost of each record length, the checks of the model and the requirements, and writes designs/frontend/requirements.toml. Its first line names the command that wrote it, so rerun the command rather than edit the file. The run took 81 s on three cores here, and it reports its progress through the long runs. It ends with exit code 1 and a line on stderr for each check that fails.

A target that the 3-bit loop at OSR 32 cannot reach with the margin is refused before any long run, with one line that gives the largest reachable target:

    gurds: a target of 75 dB needs 79.50 dB with the 4.5 dB margin, and the ideal 3-bit loop at OSR 32 reaches 79.14 dB at -1 dBFS, so the largest reachable target is 74.64 dB

The limit is where the quantisation noise alone fills the allowed power. Just inside it every other share tends to zero, so Cs, the OTA current and the area grow without bound, and the budget flags them.

## The split at 68 dB

Every figure in this section and the next comes from `gurds budget --sndr 68` and is kept in designs/frontend/requirements.toml. The ideal loop peaks at -1 dBFS with 79.14 dB of SNDR, averaged over tones of 61, 89, 127 and 157 cycles in 16384 samples. With the 4.5 dB margin the design aims at 72.5 dB at slow_hot, which allows 2.2335e-8 VREF^2 of noise and distortion in the band under a signal of 0.3972 VREF^2.

What is left after the quantisation noise is split by fixed fractions. kT/C noise and OTA thermal noise take most of it, because each costs area or current in about equal measure. A share whose requirement is set by a row or a floor of its own uses less than its allocation, and the difference goes to the OTA thermal share. The reserve is left unused, so the model's reading has about 0.2 dB of room.

| Share | Fraction of what is left | Allocated (VREF^2) | At the requirements (VREF^2) | Of the allowed power |
|---|---|---|---|---|
| Quantisation noise of the ideal loop | | 4.837e-9 | 4.837e-9 | 21.7 % |
| kT/C noise of both integrators | 0.40 | 6.999e-9 | 6.999e-9 | 31.3 % |
| OTA thermal noise | 0.36 | 6.299e-9 | 7.767e-9 | 34.8 % |
| OTA flicker noise | 0.06 | 1.050e-9 | 1.050e-9 | 4.7 % |
| Clock jitter | 0.04 | 7.00e-10 | 7.00e-10 | 3.1 % |
| Finite gain (leakage) | 0.04 | 7.00e-10 | 1.04e-10 | 0.5 % |
| Incomplete settling and slewing | 0.03 | 5.25e-10 | 0 | 0 |
| DAC unit mismatch with DWA | 0.02 | 3.50e-10 | 2.8e-12 | 0.01 % |
| Reserve | 0.05 | 8.75e-10 | 0 | 0 |
| Total | | 2.2335e-8 | 2.146e-8 | 96.1 % |

The split predicts 72.67 dB at the requirements.

## Requirements at 68 dB

| Requirement | Value | Set by |
|---|---|---|
| Cs of one half circuit (7 units) | 0.3578 pF | the kT/C share |
| Unit capacitor | 33.46 um2 | the kT/C share, above the 32 um2 floor of the Cs/Ci matching row |
| OTA DC gain at slow_hot | 50 dB | the dc_gain row (the leakage share alone needs far less) |
| OTA GBW at slow_hot | 220.8 MHz | the settling row, in both phases |
| Slew rate of each output | 88.1 V/us | the settling row, at the least supply current |
| Differential input-referred thermal density at slow_hot | 16.85 nV/sqrt(Hz) | the OTA thermal share |
| Differential input-referred flicker density at 10 kHz | 71.0 nV/sqrt(Hz) (corner 178 kHz) | the OTA flicker share |
| Clock jitter | 60.5 ps rms | the jitter share |
| Output swing of integrator 1, each side from vcm | 0.257 V | the model at the peak level |
| Output swing of integrator 2, each side from vcm | 0.334 V | the model at the peak level |
| Comparator offset sigma | 9.71 mV | the comparator_offset stretch row |
| Comparator input pair W x L | 0.658 um2 (W = 2.53 um at L = 0.26 um) | Pelgrom's law with the kit's mismatch |
| Estimated ota supply current | 332 uA | GBW, slew rate, noise and the load |
| Estimated area | 6745 um2 | the capacitor array and the ota as drawn now |

The feedback factors are 0.627 in phase 2 (Ci / (Ci + Cs + Cin)) and 0.913 in phase 1 (Ci / (Ci + Cin)). Each output carries 388 fF in phase 2 and 541 fF in phase 1, with integrator 2's Cs, the CMFB sense capacitor of 101 fF, the 20 fF wiring allowance and Cin = 67.8 fF (the landed ota's input with its wiring at slow_hot, used until the sizer sets the input pair).

Both rows of the specification on current and area keep room at 68 dB: the supply estimate leaves 34 % of the 500 uA row, and the area estimate leaves 66 % of the 20000 um2 row. Note that integrator 2's swing of 0.334 V lies above the 0.268 V of headroom above vcm that the ota keeps at slow_hot (docs/ota.md), and integrator 1's 0.257 V lies close to it. The amplifier of integrator 2 needs more headroom, or the loop testbench must apply its tone at a lower level than -1 dBFS.

## How each share becomes a requirement

### kT/C noise and Cs

Each clock leaves 4kT/Cs of differential noise on the input of an integrator (both phases in both half circuits, as docs/model.md counts them). At integrator 1 it is white and the band holds 1/OSR of it. Integrator 2 has the same 7-unit Cs, and its noise passes NTF2, whose mean power over the band is (8/pi)(pi/OSR - sin(pi/OSR)) = 4.014e-4. Cs at 68 dB is derived by hand as follows:

| Step | Value |
|---|---|
| Allowed power, 0.39719 / 10^(72.5/10) | 2.2335e-8 VREF^2 |
| Less the quantisation noise 4.8372e-9 | 1.7498e-8 VREF^2 |
| kT/C share, 0.40 of it | 6.9993e-9 VREF^2 |
| 4kT at 358.15 K | 1.97794e-20 J |
| In-band fraction, 1/32 + 4.014e-4 | 0.031651 |
| Cs = 4kT x 0.031651 / (VREF^2 x 6.9993e-9), with VREF = 0.5 V | 0.3578 pF |

With the kit's cap_cmim of 1.5 fF/um2 and 0.04 fF/um of perimeter, Cs/7 = 51.1 fF is a square unit of 33.46 um2. The Cs/Ci matching floor of 32 um2 gives 0.342 pF, so at 68 dB the kT/C share sets the unit, by 4.5 %. tests/test_budget.py::test_cs_at_68_db_against_the_hand_derivation holds the code within 1 % of this derivation.

### OTA thermal and flicker noise

The thermal share counts the ota's white input-referred noise as it appears on the summing node of each integrator at the instant the phase-2 switches open. The charge left on Ci changes by Cs times that voltage, as it does for the input, so the sample reaches the integrator input with a gain of 1. The integrator output during phase 2 carries the noise gain (Cs + Ci)/Cs, but it is neither sampled nor stored. The summing node sees the noise through the closed loop of phase 2, whose noise bandwidth is pi/2 x beta2 x GBW whatever the second pole, and all of it folds into the Nyquist range. One sample therefore has the variance

    sigma^2 = S x pi/2 x beta2 x GBW

with S the one-sided differential density in V^2/Hz. Integrator 1 puts sigma^2 / OSR in the band, and integrator 2, with its own feedback factor Ci2 / (Ci2 + Cs + Cin), puts its sample through NTF2. The noise present while the ota holds in phase 1 enters as a first difference and is left out. The budget gives this sigma to the model unchanged as ota_rms1 and ota_rms2, which the Behavioural model guide (section OTA thermal noise) adds at the integrator input. At 68 dB that is 248.5 uV in integrator 1.

`python -m gurds.noise_check` checks the relation on the ota itself. It renders the ota from the sizing and reads, with the phase-2 load of characterize, the open-loop gain, the GBW (the DC gain times the half-power frequency), Cin for beta2, and the ota's own density at 10 MHz from .noise. It then runs the clocked first integrator of the ota_step testbench at zero input for 400 clock cycles, with white noise of 20 times the ota's density in series with the ota's differential input. The noise record is drawn in Python with a fixed seed (7) and read by XSPICE's filesource, because ngspice 45 draws a new trnoise record on every run whatever seed is set. The transient has no device noise, so only the injected noise is seen. The source passes only while phase 2 is asserted, because the noise of phase 1 moves the output without changing the stored charge and would add a first difference of about the same size to every reading. The output is read late in each phase 1, and its change from cycle to cycle, divided by Cs/Ci, is the sample referred to the input. The time step is held at the 0.1 ns of the noise source, which keeps the source white to 5 GHz, far above the closed-loop bandwidth, and every clock edge lies halfway between two noise breakpoints, because ngspice stops with too small a time step where two breakpoints almost coincide. The check fails when the variance lies more than 1.5 dB from S x pi/2 x beta2 x GBW. It also prints S times the integral of |beta A / (1 + beta A)|^2 over the ac sweep, which does not assume the pole positions.

The run at typical gave the figures below (`python -m gurds.noise_check`, 400 cycles with seed 7, of which the first 4 are left out). The run repeats exactly with its seed, and one reading of 396 cycles scatters by about 0.3 dB from seed to seed.

| Figure | Value |
|---|---|
| Own density of the ota at 10 MHz | 14.71 nV/sqrt(Hz) |
| Injected density S | 294.1 nV/sqrt(Hz) |
| GBW, open loop with the phase-2 load | 291.5 MHz (DC gain 58.0 dB) |
| beta2 with Cin = 69.5 fF | 0.6237 |
| S x pi/2 x beta2 x GBW | 2.470e-5 V^2 |
| S times the closed-loop integral of the sweep | 2.905e-5 V^2 |
| Simulated variance of one sample | 2.107e-5 V^2 |
| Simulated against S x pi/2 x beta2 x GBW | -0.69 dB |
| Transient time on one thread | 39 s |

The run lies within the 1.5 dB limit, and low. Two earlier runs with trnoise sources, which could not be repeated, read -0.66 dB and -1.40 dB. The two switches in series with Cs (300 ohm each) filter the charge on Cs at 790 MHz, and with that pole the closed-loop integral of the sweep falls from +0.70 dB to -0.20 dB against the budget's figure. The rest of the offset, about 0.5 dB, is not explained yet. The budget's figure therefore does not understate the noise. tests/test_noise_check.py runs 40 cycles as a check of the testbench and the reader, and checks the reader against synthetic records of known variance.

The flicker share is given as the density at 10 kHz of a 1/f noise at integrator 1's input, with the same gain of 1. Its in-band power is summed from bin 2 (4.9 kHz) to 625 kHz of a Hann-windowed 16384-point record, because bins 0 and 1 are left out of every reading. The model has no flicker source of its own, so the budget runs it through gurds.budget.Loop, which adds a seeded 1/f record to integrator 1's input of each die.

### Jitter

The jitter share gives the largest clock jitter for a sine at the peak level at the 625 kHz band edge, where the slope is largest: (2 pi f A sigma)^2 / 2 / OSR. The model's tones lie between 149 kHz and 383 kHz, so in the model checks jitter takes less than its share.

### Leakage and DC gain

The OTA gain A is the same in both integrators. Eq. 3.4 gives G alpha and beta of each integrator, and the quantisation noise through NTF3 of eq. 3.9 grows by the ratio of its band power with A to that of the ideal loop. The leakage share allows 14 % more quantisation noise, which A = 39 dB would give, so the dc_gain row of 50 dB sets the gain, and at 50 dB the leakage takes 1.04e-10.

### Settling, GBW and slew rate

The ota keeps 0.05 % of the 0.1 % settling row, as in docs/ota.md, and the switches and wiring of integrator1 the rest. In phase 2 each output steps by 0.25 V. In phase 1 integrator 2's empty Cs connects to an output at full scale, which kicks it by 0.165 V with the phase-1 load, and the error must fall below 0.05 % of full scale in the same 10 ns. Each step slews until the remaining step equals the slew rate over the loop's crossing, and then settles with the two modes of a two-pole loop. The phase margin of that loop is taken at 65, 70, 75, 80, 85 and 89 degrees, and the GBW must hold at the worst of them, because the sizer may land anywhere above its 65-degree constraint. The slew rate is chosen on a grid from 20 V/us to 600 V/us for the least supply current.

The settling share counts only the part of the eq. 3.3 error that is not proportional to the step, because that part is a gain error of the integrator (eq. 3.5) and costs no SNDR. It is read from the steps of both integrators in the ideal loop at the peak level, with integrator 2's error through NTF2. At 88 V/us no step of the loop slews, so this share is zero and the settling row alone sets GBW and slew rate.

### DAC unit mismatch

The share is the mean in-band power of the DAC unit error of both integrators over 400 seeded dies with DWA at the 32 um2 floor, read from each die's codes and unit errors with the mean unit error taken out, because the mean is a Cs/Ci error. It scales as 1/area, so the share could also set the unit, but at 2.96e-12 VREF^2 (1.10e-11 on the 0.135th-percentile die from the top) it is far below its allocation.

### Comparator input pair

The comparator_offset stretch row holds 3 sigma under a quarter LSB, so sigma must be under 11.90 mV (LSB = 142.9 mV). Two standard errors of a 40-sample estimate of sigma are held under the row, as for the Cs/Ci matching floor, which gives 9.71 mV. The input pair is given half of that variance and the latch the other half, so the pair's offset sigma is 6.86 mV. The kit's mismatch model (sg13g2_moslv_mismatch.lib in $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models) gives sg13_lv_nmos a threshold sigma of sg13g2_lv_nmos_delvto_mm / sqrt(W L) with sg13g2_lv_nmos_delvto_mm = 0.0039 (3.9 mV um), and a current factor sigma of sg13g2_lv_nmos_factuo_mm = 0.005 over sqrt(W L), which enters the offset through ID/gm at an assumed 15 S/A. By Pelgrom's law the pair then needs W L = 2 (3.9^2 + (5/15)^2) / 6.86^2 = 0.650 um2. The kit also draws absolute width and length errors of 4 nm and 2 nm (dw_mm and dl_mm) that do not shrink with area. With them the pair needs W = 2.53 um at L = 0.26 um, or 0.658 um2. The offset of the comparators is shaped by NTF3, so it takes no SNDR share.

### Supply current and area

The supply estimate is that of a two-stage ota with a folded-cascode first stage, at slow_hot. gm of each input device follows from the thermal density as 16kT x 2 / (3 gm), where the folded-cascode sources and loads are taken to add as much noise as the pair. Cc follows as gm1 / (2 pi GBW), and each side of the pair carries the larger of gm1 / (gm/ID) and SR x Cc, with the cascode branch carrying SR x Cc. The output stage carries the larger of the gm that puts its pole at the phase-1 crossing times tan 65 degrees under the phase-1 load, and the current that slews its load and Cc at SR. 43 uA of ibias, bias and sense branches is added. The gm/ID values of 18 S/A for the input pair and 11 S/A for the output stage are assumptions taken from the landed ota at slow_hot (18.2 S/A and 11.4 S/A in the schematic run of `make characterize`), because the gm/ID tables are not used yet. Applied to the gm1, GBW and slew rate at slow_hot of the earlier sizing of the ota (40 uA tail, 12 um output devices), the estimate gives 383 uA against the 352 uA simulated (tests/test_budget.py::test_current_estimate_of_the_earlier_ota). The present sizing carries more output current than the estimate asks for, to keep 65 degrees after extraction: at slow_hot the estimate gives 407 uA and 1308 uS of gm6 against 448 uA and 1794 uS simulated (`make characterize`). The estimate is flagged when it leaves less than 20 % of the 500 uA row.

The area estimate is the capacitor array of both half circuits (42 units in a 7 by 6 grid with a ring of dummies, at a pitch of the unit side plus 2 um) plus the bounding box of the ota drawn from the present sizing (43.4 um by 54.9 um, build/gds/ota.gds of `make build`). The CMFB, the switches and the rings are not counted. The estimate is flagged when it leaves less than 20 % of the 20000 um2 row.

## Record and margin of the loop testbench

One reading of the loop testbench scatters, because its noise sources differ from run to run. A design whose expected SNDR meets the budget must read below 68 dB at any of the three corners in less than one CI run in 1000, which needs a margin of 3.40 sigma of one reading at each corner (a chance of 3.33e-4 at each of three corners). Each corner is taken with the noise of slow_hot, which overstates the chance at typical and fast_cold.

The scatter is measured with the model at the budget's levels: every source at its required value and no DAC unit mismatch, because the loop testbench has nominal units. Each of 400 seeded records runs two periods of the tone and reads the second, at -1 dBFS. The expected SNDR is the reading averaged over four tones and 16 dies at 16384 points, 72.69 dB. The margin that a record needs is the offset of its mean from the expected SNDR plus 3.40 times the upper 95 % confidence bound of its sigma. The cost of a record is the loop time and the Cs and supply current of the budget at the margin that record needs. The loop time is estimated at 0.5 s a cycle (about 100 time steps at 5 ms), with 16 settling cycles, because the loop testbench is not built yet. CI runs the loop at three corners on 2 cores in two rounds, and the cs_sixteenth fault reruns it in two more, beside 23 minutes of other steps.

| Codes | Cycles | Mean less expected (dB) | Sigma (dB) | Sigma bound (dB) | Least of 400 (dB) | Margin needed (dB) | Loop a corner (min) | CI run (min) | Cs (pF) | Supply (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1024 | 5 | -0.26 | 1.89 | 2.01 | -4.61 | 7.11 | 8.7 | 57.7 | 0.845 | 629 |
| 2048 | 9 | +0.03 | 1.15 | 1.23 | -3.71 | 4.15 | 17.2 | 91.8 | 0.342 | 318 |
| 4096 | 19 | -0.13 | 0.81 | 0.86 | -2.70 | 3.06 | 34.3 | 160.1 | 0.342 | 300 |

The record of 2048 codes with 9 cycles and a margin of 4.5 dB are chosen. The margin is the need of 4.15 dB rounded up to the next 0.5 dB. With it a met design fails the row in 1.3e-4 of CI runs (3.3e-4 at the sigma bound). The 1024-code record fits the CI budget, but its 7.1 dB margin needs 629 uA, more than the 500 uA row, so it is not chosen. The 4096-code record needs little margin, but its CI run of 160 minutes is more than twice the 60-minute budget.

The chosen record costs about 17 minutes a corner, twice the 9 minutes of the loop in the CI budget, and the CI run grows to about 92 minutes. This overrun is the budget's open item. The CI budget must be rebalanced from the other steps, for example by running the cs_sixteenth fault at one corner, and the loop's measured cost must replace the estimate once the loop testbench is built. The loop's length is not cut to fit.

At 2048 codes the median SFDR of one reading is 79.8 dB, and 0.5 % of the readings lie under the 75 dB of the sfdr stretch row.

## Checks on the model

The model is run with every source at its required value at slow_hot and at -1 dBFS: kT/C of Cs in both integrators, the OTA thermal and flicker noise, jitter, the DC gain of 50 dB in both integrators, eq. 3.3 with the slew rate and the single-pole time constant of each integrator over the 10 ns window, Cs/Ci errors of 3 sigma (0.24 %) and DAC units of 33.46 um2 with DWA. Clipping takes no share, because the swing requirement is the largest state of this run.

| Check | Limit | Result |
|---|---|---|
| SNDR averaged over four tones and 16 dies | at least 72.5 dB, the target and the margin | 72.65 dB |
| 0.135th percentile of 2000 seeded dies, one record of 127 cycles each | at least 68 dB, the target | 71.63 dB (median 72.80 dB, least 71.53 dB) |
| kT/C share doubled | the split's 1.254 dB within 0.3 dB | 1.206 dB |
| OTA thermal share doubled | the split's 1.372 dB within 0.3 dB | 1.401 dB |
| OTA flicker share doubled | the split's 0.213 dB within 0.3 dB | 0.225 dB |
| Jitter share doubled | the split's 0.029 dB within 0.3 dB | 0.028 dB |

The doubling runs use the same dies and tones as the run they are held against, and jitter is predicted at the tones of the run. The spread over dies comes mostly from the scatter of one 16384-point reading, not from the unit mismatch, which DWA shapes out of the band.

tests/test_budget.py checks the committed figures against short reruns: the ideal loop exactly, the DAC share over 50 dies, the split and every requirement against the file to 1e-6, the scatter of the chosen record over 100 records, the closed loop over 4 dies, 200 of the 2000 dies, and the kT/C doubling over 2 tones and 4 dies. The planted tests/faults/budget_ktc_second_phase_dropped.patch drops the second phase from the count of kT/C sampling events, and the hand derivation of Cs and the split against the file must fail on it. Note that the closed-loop checks pass under that patch, because the model and the budget move together.

## Stretch targets

The sfdr stretch row needs about 74 dB of SNDR at slow_hot (Design review of the GURDS architecture, DR13), which is a target of 69.5 dB with the 4.5 dB margin. The table gives the requirements that gurds.budget.split returns at other targets with the same margin and record, from the model figures of designs/frontend/requirements.toml.

| Target (dB) | Cs (pF) | Unit (um2) | Density (nV/sqrt(Hz)) | Jitter (ps) | DC gain (dB) | Supply (uA) | Area (um2) |
|---|---|---|---|---|---|---|---|
| 68 | 0.358 | 33.5 | 16.85 | 60.5 | 50 | 332 | 6745 |
| 69.5 | 0.570 | 53.5 | 13.29 | 47.9 | 50 | 462 (flagged) | 8633 |
| 70 | 0.676 | 63.6 | 12.06 | 44.0 | 50 | 527 (over the row) | 9543 |
| 72 | 1.544 | 145.8 | 7.85 | 29.1 | 50 | 1056 (over the row) | 16642 (flagged) |
| 74 | 8.10 | 768 | 3.37 | 12.7 | 58.5 | 5056 (over the row) | 65961 (over the row) |

`gurds budget --sndr 69.5` passes every check (its requirements file was not kept): 74.15 dB averaged, 72.98 dB at the 0.135th percentile of 2000 dies, and the four doublings within 0.1 dB. Its supply estimate of 462 uA stays under the 500 uA row but leaves less than 20 % of it, so the sfdr stretch costs about 130 uA more than the binding target. At 74 dB the quantisation noise fills most of the allowed power and one reading scatters by 1.5 dB at 2048 codes, so the 4.5 dB margin no longer holds (6.4 dB needed) and the command ends with an error.
