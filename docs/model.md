# Behavioural model

The behavioural model (gurds.modulator) is the second-order loop of section 2 of the paper "Understanding the effect of circuit non-idealities on sigma-delta modulator". One record runs sample by sample in plain Python floats, and `Modulator.run_dies` runs the same loop on many dies at once with numpy arrays. Two delaying integrators with gains 0.5 and 2 feed a 3-bit quantizer, and the DAC level is fed back to both. Every signal is in units of VREF (0.5 V differential), so 0 dBFS is a sine of amplitude 1. Circuit values (capacitances, noise voltages, slew rates) are given in volts, farads and seconds, and the model converts them.

With each integrator written as G alpha z^-1 / (1 - beta z^-1), one sample n of the loop is

    y[n]    = level of the code of clip(v2[n] + e3[n])
    v2[n+1] = clip(settle(beta2 v2[n] + G2 alpha2 (v1[n] + e2[n] + w2[n] - d2[n] - e4[n])))
    v1[n+1] = clip(settle(beta1 v1[n] + G1 alpha1 (x[n] + e1[n] + w1[n] - d1[n] - e4[n])))

The codes 0 to 7 give the levels (2k - 7)/7, and the thresholds lie at 0, +-2/7, +-4/7 and +-6/7. A quantizer input exactly on a threshold takes the upper code. d1 and d2 are the levels of the two DACs, which equal y unless their units have errors. w1 and w2 are the white noise sources at the input of each integrator. settle applies eq. 3.3 to the step from the present state, and clip holds a state at its range. The errors e1 to e4 are added at the nodes of the paper's Figure 2.1: the input of integrator 1, the input of integrator 2, the quantizer input and the fed-back DAC level. A run returns the input, the codes, the output levels and both integrator states as they were when each code was taken, so overload and clipping can be read from the same record. Without the quantizer (`quantizer=False`) the loop is linear and its output is the quantizer input itself, which is how the transfer functions and the noise sources are checked.

## Error sources

Every error source has its own parameter of `Modulator` and is off by default. A setting outside its range stops the run with a one-line message.

| Parameter | Default | Model | Paper |
|---|---|---|---|
| gain1, gain2 | infinite | OTA DC gain A of each integrator | eq. 3.4 |
| mismatch1, mismatch2 | 0 | Cs/Ci error epsilon of each integrator, Cs/Ci = G (1 - epsilon), between -1 and 1 | eqs. 3.5 to 3.7 |
| ratio1, ratio2 | 0.5, 2 | nominal Cs/Ci, the gain G of each integrator | eqs. 2.2 and 2.3 |
| cs1, cs2, temperature | none, 27 C | kT/C noise of the sampling capacitor of one half circuit (F) | 3.1 |
| jitter | 0 | sigma of the input sampling instant (s) | 3.2, eq. 3.2 |
| ota_rms1, ota_rms2 | 0 | OTA thermal noise on the summing node, sampled when phase 2 ends (V rms, differential), added to the integrator input | 3.3 |
| slew1, slew2, tau1, tau2, phase_time | infinite, 0, 12 ns | slew rate of each output (V/s) and closed-loop time constant (s) over the phase | 3.4, eq. 3.3 |
| clip1, clip2, clip_quantizer | infinite | range of each integrator output and of the quantizer input, in units of VREF | 3.8 |
| unit_area, unit_errors, selection, seed | none, none, dwa, 0 | errors of the seven DAC units of each half circuit, drawn for a unit area (um2) or given, selected by DWA or fixed | none |

The argument `die` of `run` picks the seeded draws. Each source draws from its own stream, seeded by (seed, die, source), so switching one source on does not move the noise of another, and `run_dies(x, dies)` gives each die exactly the codes of its own `run(x, die=...)`.

gurds.theory holds the closed forms that the loop is held against: the transfer functions of eqs. 2.4 to 2.8, the in-band noise, signal power and peak SNR of eqs. 2.9 to 2.11, the integrator of eq. 3.4 with alpha and beta of eqs. 3.5 to 3.7, the STF and NTF with alpha and beta of eqs. 3.8 and 3.9, and the circuit sources below. The loop takes its integrator coefficients from gurds.theory, and the tests of eq. 3.4 build their reference from the charges of the integrator instead, so a fault in eq. 3.4 cannot move both sides of the comparison. The tests of the circuit sources write their hand values out with their own constants for the same reason.

### kT/C noise

Each half circuit samples the input on Cs in phase 1, which leaves kT/Cs of noise across Cs, and in phase 2 the charge that Cs passes to Ci is set through the reference and summing-node switches, which leaves another kT/Cs. The two half circuits are independent, so the differential input-referred noise of one clock is counted as four sampling events:

    sigma^2 = 4 k T / Cs    (V^2, differential, Cs of one half circuit)

The OTA's own noise during phase 2 is left to the OTA source, and the noise of the references is not modelled. At node 1 the noise passes NTF1 = z^-2, so its in-band power is sigma^2 / VREF^2 / OSR. At node 2 it passes NTF2 = 2 z^-1 (1 - z^-1) and is shaped to first order, and its in-band power is sigma^2 / VREF^2 times (8/pi) (pi/OSR - sin(pi/OSR)). The present sizing has Cs = 7 units of 32 um2 (0.342 pF with the kit's cap_cmim area and perimeter capacitance), which gives sigma = 240 uV at 85 C.

### Clock jitter

The input sample taken at the jittered instant is off by delta T dVin/dt (eq. 3.2), with delta T white and Gaussian of sigma `jitter`. The model takes the slope of the input record from its spectrum, treating the record as one period of a periodic signal, which is exact for a coherent tone. Only the input of integrator 1 sees it. For a sine of amplitude A at frequency f the in-band error power is (2 pi f A sigma)^2 / 2 / OSR.

### OTA thermal noise

The OTA source of each integrator is the differential voltage on its summing node at the instant the phase-2 switches open. At that instant the charge left on Ci changes by Cs times this voltage, exactly as it changes by Cs times the input, so ota_rms1 and ota_rms2 are added to the integrator input with a gain of 1. During phase 2 the integrator output carries the same noise multiplied by the noise gain (Cs + Ci)/Cs, which is 3 for integrator 1, but that output is neither sampled nor stored, and the noise gain does not apply.

The summing node sees the white thermal noise of the OTA through the closed loop of phase 2, whose noise bandwidth is pi/2 beta GBW. Here S is the one-sided input-referred density of the differential OTA (V^2/Hz), beta = Ci / (Ci + Cs + Cin) is the phase-2 feedback factor and GBW is the gain-bandwidth product in Hz. A second pole does not change the noise bandwidth of the loop, because the integral of the squared closed-loop response depends only on the first-order term of its denominator. Phase 2 lasts more than ten closed-loop time constants, so the samples are independent of each other and of phase 1, and the variance of one sample is

    sigma^2 = S pi/2 beta GBW    (V^2, `theory.sampled_ota_variance`)

At node 1 the in-band power is sigma^2 / VREF^2 / OSR. At node 2 it passes NTF2, as the kT/C noise does. For example, 20 nV/sqrt(Hz) at a GBW of 220 MHz and beta = 0.627 gives sigma = 294.4 uV and 1.083e-8 VREF^2 in the band of integrator 1. To set the parameter from a simulation, read the white density from .noise and apply the relation above. Do not give the model an rms integrated over the output noise of .noise, because that rms carries the noise gain and would be counted 9 times in power in integrator 1.

The noise that the OTA adds while it holds in phase 1 leaves the stored charge unchanged. It reaches integrator 2 as a first difference and is left out. Flicker noise is not modelled here, and the error budget adds it with its own source. The Error budget guide (section OTA thermal and flicker noise) gives the transistor-level check of this relation.

### Slew rate and linear settling

In phase 2 each integrator output steps towards its new value. The step of each output is half the differential step (a step of VREF moves each output by 0.25 V), and eq. 3.3 gives the error left after the phase time T:

| Step of one output, h | Branch | Error |
|---|---|---|
| h <= SR tau | linear | h exp(-T/tau) |
| SR tau < h < SR (T + tau) | slewing then linear | SR tau exp(-(T - tsl)/tau), with tsl = h/SR - tau |
| h >= SR (T + tau) | slewing | h - SR T |

Slewing lasts until the remaining step is SR tau, where the linear response would fall as fast as the slew, so the branches meet at h = SR tau. The state stops short of its target by the error. tau follows from GBW and the feedback factor as 1/(2 pi GBW beta) (`theory.time_constant`). The single-pole form of eq. 3.3 is the paper's. The sizer will predict settling with the two-pole response after the slew segment, because the single pole is off by a factor of 3 at 60 degrees of phase margin.

### Clipping

Each integrator state and the quantizer input are held within +-range, so a state past its range takes the range exactly (the paper's Figure 3.7). A range that the states never reach changes no code.

### DAC unit mismatch and data-weighted averaging

Cs of each half circuit is seven units, and in phase 2 unit k goes to vrefp or vrefn by select d_k, which makes Cs the 3-bit DAC. A unit of relative error delta_k gives a level of +-(1 + delta_k)/7, so the DAC level is

    d[n] = y[n] + (1/7) sum over k of delta_k s_k[n],    s_k = +1 when unit k is selected, -1 when not

Unit k of the positive half circuit goes to vrefp when unit k of the negative half goes to vrefn, so the differential charge of unit k scales with both of its errors, and delta_k is the mean of the two halves' errors. Each half has its own seven errors, so delta_k has sigma / sqrt(2). The mean error of the units also scales the sampled input, which is a Cs/Ci error and belongs to mismatch1 and mismatch2, so the input path is not scaled here. Both integrators have their own 28 errors.

The unit sigma comes from the kit's capacitor mismatch model, the mismatch corner of the kit's ngspice capacitor models (cap_typ_mismatch), whose cap_cmim draws cap_carea_mm = agauss(1, 0.01, 1) and scales each capacitor by 1 + (cap_carea_mm - 1)/sqrt(area in um2). The model therefore draws sigma = 1 %/sqrt(area in um2), which is 0.177 % for a 32 um2 unit.

With data-weighted averaging a pointer walks round the seven units. A code of n selects the n units from the pointer on, modulo 7, and the pointer then moves on by n. Reset puts the pointer on unit 0. The unit error of each sample is then a first difference of a bounded sequence, so it is shaped to first order and rises at 20 dB per decade in the band. With the fixed (thermometer) selection a code of n selects units 0 to n - 1, and the errors enter unshaped. `dwa_selects` and `fixed_selects` give the selects of a code record, and rtl/dwa.v holds the same algorithm in Verilog.

## Spectra

gurds.spectrum reads the in-band figures of one record. The tone must be coherent, with a whole number of cycles that shares no factor with the record length. The model uses a prime number of cycles, and the loop testbench will use exactly 5 cycles in 1024 samples (195.3 kHz), so that the second and third harmonics fall in bins 10 and 15, inside the band. The record is windowed with the periodic Hann window, which puts a coherent tone in exactly three bins. A bin's power is scaled so that a tone of amplitude a sums to a^2/2 and white noise of variance s^2 gives 2 s^2/N in each bin.

| Bins | Use |
|---|---|
| 1 to N/64 | the band, up to 625 kHz (bins 1 to 16 at 1024 points, 1 to 256 at 16384) |
| 0 and 1 | DC and its lobe, left out |
| c - 2 to c + 2 | the signal, summed, and left out of the noise |
| h - 1 to h + 1 | each harmonic of order 2 to 9 whose folded bin h lies in the band |
| the rest of the band | noise |

Each left-out bin is given the mean power of the four noise bins nearest to it, because at 1024 points the bins left out are a third of the band and the noise otherwise reads 2 dB low. The harmonic bins are counted as they are in the SNDR and the THD. In the SNR they are also given the noise of their neighbours. The SFDR is the ratio of the largest signal bin to the largest other bin of the band. A record is refused when it is missing, empty, garbled or non-finite, shorter than 1024 samples or not a multiple of 64 long, when its tone is not coherent to 1e-9 of a cycle or shares a factor with the length, when the signal lobe touches the DC bins or passes the band edge, when fewer than four noise bins are left, and when no tone stands out at the frequency given (the largest band bin lies outside the signal lobe, or the lobe peaks less than 10 dB above the mean noise bin).

Note that with 5 cycles in 1024 samples only bins 2, 8, 12 and 13 of the band are noise bins, because the signal lobe and the lobes of the second and third harmonics take the rest. One SNDR reading of white noise under a -6 dBFS tone then scatters by 1.87 dB (standard deviation over 400 seeded records), more than the 1.2 dB that the 4 dB margin of the SNDR budget assumes. tests/test_spectrum.py keeps this case as an expected failure until the budget or the loop testbench takes it up.

Eq. 2.10 takes full scale as Delta 2^N / 2 = 8/7 VREF, so a simulation at amplitude A is compared with eq. 2.11 after a shift of 20 log10(A / (8/7 VREF)), which is -1.16 dB at 0 dBFS. Code of gurds.theory gives eq. 2.11 as 82.189 dB for 3 bits at OSR 32.

## Running the model

`gurds model` prints the ideal loop against eq. 2.11 and the SNDR against input level from -80 dBFS to 0 dBFS for the ideal loop and for finite gain and Cs/Ci mismatch. `--gain A` (default 10, the 20 dB of the paper's Figure 4.11, at least 1) sets the OTA gain of the finite-gain runs, and `--mismatch EPS` (default 0.1) the Cs/Ci error of the mismatch runs, which the output names as given. `--figures DIR` also writes the two figures below into a folder, which is created if it does not exist. A gain under 1 or a --figures that names a file is refused before the model runs. A level where an idle tone of the loop stands above the signal has no SNDR, and the command prints `-` there and names the bin that was larger. `gurds effects` runs every error source in the manner of the paper's section 4, and `gurds yield` runs the die-yield study (`--dies N`, default 2000). `gurds benchmark` times the loop and the yield study. `make model` runs the first three with their defaults, and `make benchmark` the last on one core.

![Spectrum of the ideal loop](model/spectrum_ideal.png)

![SNDR against level](model/sndr_level.png)

Both figures were written by `gurds model --figures docs/model` with its defaults. The spectrum is that of the ideal loop at -6 dBFS with 331 cycles in 65536 samples (202 kHz). The SNDR curves use one tone of 127 cycles in 16384 samples (310 kHz), so they scatter by about 2 dB from level to level. At A = 10, finite gain in integrator 2 costs more than in integrator 1 (10.4 dB against 2.6 dB at -6 dBFS). A Cs/Ci error of 10 % costs 1 to 3 dB in integrator 1 and about 1 dB in integrator 2, because a second-order loop is not very sensitive to it (the paper's section 4.7).

## Checks against the paper

The figures below come from `make unit` (tests/test_theory.py, tests/test_modulator.py and tests/test_spectrum.py). The ideal SNR is taken with 16384 samples, and at each level the noise power is averaged over tones of 61, 89, 127 and 157 cycles, because one tone alone reads up to about 2 dB off eq. 2.11.

| Level (dBFS) | Simulated SNR (dB) | Eq. 2.11 shifted (dB) | Difference (dB) |
|---|---|---|---|
| -40 | 41.41 | 41.03 | +0.38 |
| -30 | 51.06 | 51.03 | +0.03 |
| -20 | 61.07 | 61.03 | +0.04 |
| -10 | 70.64 | 71.03 | -0.39 |
| -6 | 75.19 | 75.03 | +0.16 |

The limit is 1 dB at each level. The single tones lie from -2.09 dB to +1.21 dB off.

| Check | Limit | Result |
|---|---|---|
| Impulse response of the linear loop at nodes 1 to 4 and of the STF, against eqs. 2.4 to 2.8 | 1e-12 | 0 at nodes 1 to 4 |
| The same with Cs/Ci of +-10 % in either integrator, against eqs. 3.8 and 3.9 written out in the test | 1e-12 | 1.1e-16 at most, with the NTF moved by up to 0.54 |
| Each node with finite gain and mismatch together, against gurds.theory | 1e-12 | 8.0e-16 at most |
| Integrator states of the loop against the charge balance, A = 10 to 1e6, Cs/Ci = 0.25, 0.5 and 2, in each integrator | 1e-12 | 6.9e-16 at most, relative to the largest state |
| Eq. 3.4 at A = 10, Cs/Ci = 0.5, from the charges and from gurds.theory | hand values | pole 0.956522, gain 0.434783 |
| SQNR drop at -6 dBFS, A = 10 in both integrators, against the band integral of eq. 3.9 with the STF at each tone | 1.5 dB | 12.90 dB simulated, 12.19 dB predicted |
| The same at A = 20 | 1.5 dB | 6.25 dB simulated, 5.78 dB predicted |

The charge balance in the test solves the summing-node and output voltages of both phases with the summing node at -vo/A. It never calls gurds.theory. The fault gain_pole_swap of signoff/frontend.toml swaps A and 1/A in the pole term of eq. 3.4 (tests/faults/gain_pole_swap.patch), which moves the pole at A = 10 and Cs/Ci = 0.5 to 0.6875, and the charge-balance tests must fail on it.

The spectrum tests read records of known content. These are their figures.

| Case | Result |
|---|---|
| White noise of sigma 1e-3 under a -6 dBFS tone, 64 seeded records of 1024 points, 5 cycles | -0.10 dB restored, -2.15 dB with the left-out bins missing and the harmonic bins as they are |
| The same with 16384 points, 127 cycles | +0.07 dB restored, -0.04 dB unrestored |
| Pure tone at both lengths | its power within 5e-10 dB |
| HD3 of -60 dBc, 5 cycles in 1024 | in bin 15, THD -59.98 dB, SFDR 59.98 dB, SNDR 59.98 dB |
| The same with 7 cycles | HD3 in bin 21, out of band, SNDR 129.1 dB |
| Hand calculation of SNR, SNDR, THD and SFDR from a direct FFT | equal to 1e-9 |

The circuit sources are held against hand calculations in tests/test_sources.py, with the constants of the hand values written out in the test. The noise checks read the in-band power of the linear loop at zero input under a periodic Hann window, averaged over 16 seeded dies, so the quantisation noise does not enter. These figures come from `make unit`.

| Check | Limit | Result |
|---|---|---|
| 4 kT/C at 20 fF and 27 C | hand value 8.2878e-7 V^2 | 8.2880e-7 V^2 |
| kT/C of 20 fF in integrator 1, in-band power against 4kT/C / VREF^2 / OSR | 0.3 dB | -0.10 dB |
| kT/C of 20 fF in integrator 2, against 4kT/C / VREF^2 times the band power of NTF2 | 0.3 dB | -0.11 dB |
| kT/C of 20 fF in the quantized loop at -6 dBFS, less the loop's quantisation noise, 8 dies | 0.5 dB | +0.12 dB |
| Jitter of 1 ns on a full-scale tone at 310 kHz, linear loop, against (2 pi f A sigma)^2 / 2 / OSR = 5.93e-8 | 0.3 dB | +0.11 dB |
| OTA noise of 20 nV/sqrt(Hz) at GBW 220 MHz and beta 0.627 (294.4 uV a sample) in integrator 1, against sigma^2 / OSR | 0.3 dB | +0.19 dB |
| The same in integrator 2, with the band power of NTF2 | 0.3 dB | +0.16 dB |
| The same sample multiplied by the noise gain of 3 in integrator 1, which must fail the first row | outside 0.3 dB | +9.73 dB |
| Eq. 3.3 at SR = 50 V/us, tau = 1 ns, T = 12 ns, first step of the loop against a direct evaluation | 1e-6 relative | 0.03 V linear, 1.8433e-7 V. 0.2 V slewing then linear, 6.1705e-6 V. 0.7 V slewing, 0.1 V |
| The boundary between the linear and the slewing branches | at SR tau = 50 mV | linear at 1e-6 below, slewing at 1e-6 above, errors equal to 2e-6 |
| The end of the slewing-then-linear branch | at SR (T + tau) = 650 mV | as expected at 1e-6 either side |
| A state past its range, ranges 0.9 and 1.0 at -1 dBFS | held at the range | held exactly, more than 10 samples at each range |
| Clipping at +-VREF in both integrators and the quantizer | within 0.5 dB of the ideal loop at -6 dBFS, and more than 20 dB under the ideal peak past its overload | 75.1 dB against 75.1 dB at -6 dBFS. The ideal loop peaks at -1 dBFS (79.1 dB), and the clipped loop reads 47.3 dB at 0 dBFS |
| DAC error with the fixed selection and with DWA, read back from both integrator states, against the sum over the selected units computed directly | 1e-12 | 2.2e-16 |
| Unit errors drawn for 32 um2 over 400 dies | kit sigma within 5 % | 0.00176 against 0.00177, and 0.00123 for the mean of two halves |
| Slope of the DAC error spectrum of integrator 1 over the octaves of the band, zero-mean unit errors of sigma 1 %, -6 dBFS | 15 to 25 dB per decade with DWA, under 10 with the fixed selection | 21.8 and 6.1 dB per decade |
| All dies at once against each die's own run, every source on | equal codes | equal over 2048 codes on 3 dies |
| Eq. 3.3 of the run over dies against that of the single run, 80 steps of 1 mV to 1 V per output in both senses, with and without slewing and linear settling | 1e-12 | 0, with all three branches taken |
| Each closed form of gurds.theory with a missing, garbled or out-of-range input | refused | refused, and inputs just inside the limits run |

The loop with one more sample of delay in both DACs has the denominator z^3 - 2z^2 + 3z - 1, whose poles lie at |z| = 1.525 (tests/test_sources.py::test_an_extra_sample_of_delay_makes_the_loop_unstable).

## Effects of each source

`gurds effects` runs each source alone in the manner of the paper's section 4, with 16384 samples at -6 dBFS unless a level is named. The SNDR is averaged over tones of 61, 89, 127 and 157 cycles, because one tone scatters by about 1 dB. SFDR and THD are read at 61 cycles (149 kHz), so that the second to fourth harmonics fall in the band. The slew cases use tau = 0.90 ns, the ota's GBW of 280 MHz at the phase-2 feedback factor of 0.63.

| Section | Setting | SNDR (dB) | SFDR (dB) | THD (dB) |
|---|---|---|---|---|
| | no error source | 75.1 | 84.9 | -83.4 |
| 4.1 | kT/C, Cs = 60 fF in integrator 1 | 64.9 | 79.5 | -78.0 |
| 4.1 | kT/C, Cs = 0.2 pF in integrator 1 | 69.1 | 83.0 | -82.7 |
| 4.1 | kT/C, Cs = 0.6 pF in integrator 1 | 72.1 | 83.9 | -84.4 |
| 4.1 | kT/C, Cs = 2 pF in integrator 1 | 74.1 | 83.8 | -87.3 |
| 4.1 | kT/C, Cs = 6 pF in integrator 1 | 74.6 | 87.7 | -88.8 |
| 4.1 | kT/C, Cs = 60 fF in integrator 2 | 74.5 | 83.1 | -85.7 |
| 4.2 | jitter 10 ps | 74.9 | 84.7 | -85.9 |
| 4.2 | jitter 100 ps | 74.8 | 85.1 | -90.9 |
| 4.2 | jitter 1 ns | 68.5 | 84.9 | -86.3 |
| 4.2 | jitter 10 ns | 49.7 | 69.6 | -68.9 |
| 4.2 | jitter 100 ns | 29.7 | 50.2 | -48.6 |
| 4.3 | OTA noise 30 uV rms a sample in integrator 1 | 75.3 | 87.3 | -85.8 |
| 4.4 | slew rate 500 V/us | 75.1 | 84.9 | -83.4 |
| 4.4 | slew rate 50 V/us | 74.8 | 84.9 | -83.3 |
| 4.4 | slew rate 20 V/us | 75.0 | 84.5 | -84.6 |
| 4.4 | slew rate 5 V/us | 54.8 | 69.4 | -68.7 |
| 4.4 | slew rate 5 V/us at -46 dBFS | 35.8 | 47.7 | -49.6 |
| 4.5 | closed-loop bandwidth 1 MHz at -4.5 dBFS | 57.3 | 66.3 | -64.6 |
| 4.5 | closed-loop bandwidth 1 MHz at -44.5 dBFS | 5.4 | 6.8 | -5.6 |
| 4.6 | A = 20 dB in both integrators | 62.2 | 72.5 | -72.2 |
| 4.6 | A = 100 dB in both integrators | 74.8 | 84.5 | -86.2 |
| 4.7 | Cs/Ci -10 % in integrator 1 | 74.2 | 87.1 | -85.5 |
| 4.7 | Cs/Ci -10 % in integrator 2 | 73.8 | 83.9 | -83.5 |
| 4.7 | Cs/Ci -40 % in integrator 1 | 70.0 | 80.0 | -79.4 |
| 4.7 | Cs/Ci -40 % in integrator 2 | 70.8 | 81.7 | -83.9 |
| 4.8 | no clipping at -3, -1 and 0 dBFS | 78.3, 79.1, 57.6 | 89.6, 86.3, 54.9 | -92.0, -85.4, -54.8 |
| 4.8 | clipping at +-VREF at -3, -1 and 0 dBFS | 75.3, 66.0, 47.3 | 82.4, 62.9, 41.8 | -82.1, -62.8, -41.8 |

The model agrees with the paper's statements on kT/C noise, jitter and OTA noise: each raises the noise floor without harmonics, kT/C noise at the input of integrator 1 is not shaped, and the same noise at integrator 2 is shaped to first order, so even 60 fF there costs under 1 dB. Jitter starts to matter when its in-band power approaches the quantisation noise, which at -6 dBFS and these tone frequencies is near 1 ns. The mismatch and clipping findings are reproduced. Mismatch of 40 % costs about 5 dB and lowers the SFDR, and clipping at the references raises the distortion from -3 dBFS on. Finite gain of 20 dB costs 12.9 dB of SNDR through noise leakage, as the paper says.

The model differs from the paper in five places.
- Slew rate. The paper sees harmonics at 50 V/us, and this model sees none until about 5 V/us. The paper's references are +-5 V, ten times this design's 0.5 V differential, so its steps are ten times larger for the same slew rate. At 5 V/us the steps here slew as the paper's do at 50 V/us, with harmonics at -69 dBc. At -46 dBFS the harmonics fall with the signal, as the paper's Figure 4.7.d shows.
- Linear settling. With the 1 MHz closed-loop bandwidth of the paper's Figure 4.9, tau = 159 ns against a 12 ns phase, so integrator 1 moves by only 7 % of each step. In eq. 3.3 this is a gain error of integrator 1, and at -44.5 dBFS the tones of the loop stand over the signal (SNDR 5.4 dB), which is the tonal behaviour that the paper reports in a stronger form.
- Dither. At 100 ps of jitter, and with small noise sources generally, the single-tone SNDR can read up to 1 dB above the ideal loop, because the noise breaks up the loop's idle tones. The averaged SNDR does not show this.
- Finite gain and SFDR. The paper finds that 20 dB of gain leaves the SFDR as it is. Here the SFDR falls from 84.9 dB to 72.5 dB and the THD reads -72.2 dB. The leakage also raises the noise in the harmonic lobes, and this run does not tell a harmonic from raised noise there.
- Jitter range. The paper sweeps jitter up to 1 us. This model stops at 100 ns, where the SNDR is already 30 dB.

## Die yield

`gurds yield` runs 2000 seeded dies at each unit area, with the fixed selection and with DWA, at -3 dBFS and at the peak level of the loop. Every die has the kT/C noise of the present Cs (0.342 pF per half circuit, 7 units of 32 um2) in both integrators at 85 C, and no other source. Note that a larger unit would also lower the kT/C noise, which the table leaves out, so the larger units read conservatively. The peak level is the level of the largest SNDR averaged over four tones, in 0.5 dB steps from -6 dBFS to 0 dBFS, with the same noise, and it is -1 dBFS. Each die is read with 16384 samples and 127 cycles (310 kHz).

| Unit area (um2) | Selection | Level (dBFS) | Median SNDR (dB) | 5th percentile (dB) | 0.135th percentile (dB) | Least die (dB) |
|---|---|---|---|---|---|---|
| 32 | fixed | -3 | 71.63 | 66.80 | 63.93 | 61.57 |
| 32 | fixed | -1 | 72.87 | 67.11 | 64.00 | 61.92 |
| 32 | DWA | -3 | 73.46 | 72.72 | 72.00 | 71.88 |
| 32 | DWA | -1 | 75.13 | 74.41 | 73.81 | 73.52 |
| 64 | fixed | -3 | 72.40 | 68.88 | 66.39 | 64.14 |
| 64 | fixed | -1 | 73.80 | 69.44 | 66.60 | 64.77 |
| 64 | DWA | -3 | 73.49 | 72.80 | 72.16 | 71.98 |
| 64 | DWA | -1 | 75.10 | 74.41 | 73.86 | 73.77 |
| 128 | fixed | -3 | 72.86 | 70.55 | 68.52 | 66.89 |
| 128 | fixed | -1 | 74.37 | 71.36 | 68.96 | 66.54 |
| 128 | DWA | -3 | 73.49 | 72.79 | 72.21 | 71.97 |
| 128 | DWA | -1 | 75.13 | 74.41 | 73.83 | 73.61 |

Without rotation the unit errors add unshaped at the input, and 32 um2 units give 63.9 dB at the 0.135th percentile at -3 dBFS, under the 68 dB of the SNDR row. A fixed selection needs about 128 um2 units to reach 68 dB there. With DWA every unit area keeps the 0.135th percentile within 1.5 dB of the median, and 32 um2 units give 72.0 dB at -3 dBFS and 73.8 dB at the peak level. This is above 68 dB without the 4 dB margin of the budget, so the unit floor of 32 um2 stands with DWA. With DWA the noise sets the median, and the first-order shaped unit errors that DWA leaves in the band set the spread under it. Without noise, DWA at 32 um2 was expected to give about 76 dB at the 0.135th percentile. With the slow_hot kT/C noise it gives 72.0 dB.

## Speed

`gurds benchmark` runs 65536 samples at -6 dBFS on one core and keeps the best of three runs, and then times the whole die-yield study. In `make benchmark` on this machine it gave:

| Run | Time | Rate |
|---|---|---|
| ideal loop | 0.043 s | 1.53 M samples/s |
| A = 100 and Cs/Ci +1 % in both integrators | 0.041 s | 1.59 M samples/s |
| every error source on | 0.117 s | 0.56 M samples/s |
| die-yield study, 12 cases of 2000 dies of 16384 samples | 84.8 s | 4.6 M samples/s |

Finite gain and mismatch change only the coefficients of the loop, so they cost nothing. The noise is drawn before the sample loop, and settling and clipping add work to each sample. The yield study runs 500 dies at once with numpy arrays, which is about three times the rate of one record in plain floats.
