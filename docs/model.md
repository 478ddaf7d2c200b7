# Behavioural model

The behavioural model (gurds.modulator) is the second-order loop of section 2 of the paper "Understanding the effect of circuit non-idealities on sigma-delta modulator". It runs sample by sample in plain Python floats, and numpy holds the records. Two delaying integrators with gains 0.5 and 2 feed a 3-bit quantizer, and the DAC level is fed back to both. Every quantity is in units of VREF (0.5 V differential), so 0 dBFS is a sine of amplitude 1.

With each integrator written as G alpha z^-1 / (1 - beta z^-1), one sample n of the loop is

    y[n]    = level of the code of v2[n] + e3[n]
    v2[n+1] = beta2 v2[n] + G2 alpha2 (v1[n] + e2[n] - y[n] - e4[n])
    v1[n+1] = beta1 v1[n] + G1 alpha1 (x[n] + e1[n] - y[n] - e4[n])

The codes 0 to 7 give the levels (2k - 7)/7, and the thresholds lie at 0, +-2/7, +-4/7 and +-6/7. A quantizer input exactly on a threshold takes the upper code. The errors e1 to e4 are added at the nodes of the paper's Figure 2.1: the input of integrator 1, the input of integrator 2, the quantizer input and the fed-back DAC level. A run returns the input, the codes, the output levels and both integrator states as they were when each code was taken, so overload and clipping can be read from the same record. Without the quantizer (`quantizer=False`) the loop is linear and its output is the quantizer input itself, which is how the transfer functions are checked.

## Error sources

Every error source has its own parameter of `Modulator` and is off by default. A setting outside its range stops the run with a one-line message.

| Parameter | Default | Model | Paper |
|---|---|---|---|
| gain1, gain2 | infinite | OTA DC gain A of each integrator | eq. 3.4 |
| mismatch1, mismatch2 | 0 | Cs/Ci error epsilon of each integrator, Cs/Ci = G (1 - epsilon), between -1 and 1 | eqs. 3.5 to 3.7 |
| ratio1, ratio2 | 0.5, 2 | nominal Cs/Ci, the gain G of each integrator | eqs. 2.2 and 2.3 |

gurds.theory holds the closed forms that the loop is held against: the transfer functions of eqs. 2.4 to 2.8, the in-band noise, signal power and peak SNR of eqs. 2.9 to 2.11, the integrator of eq. 3.4 with alpha and beta of eqs. 3.5 to 3.7, and the STF and NTF with alpha and beta of eqs. 3.8 and 3.9. The loop takes its integrator coefficients from gurds.theory, and the tests of eq. 3.4 build their reference from the charges of the integrator instead, so a fault in eq. 3.4 cannot move both sides of the comparison.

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

`gurds model` prints the ideal loop against eq. 2.11 and the SNDR against input level from -80 dBFS to 0 dBFS for the ideal loop and for each error source. `--gain A` (default 10, the 20 dB of the paper's Figure 4.11) sets the OTA gain of the finite-gain runs, and `--mismatch EPS` (default 0.1) the Cs/Ci error of the mismatch runs. `--figures DIR` also writes the two figures below. A level where an idle tone of the loop stands above the signal has no SNDR, and the command prints `-` there and names the bin that was larger. `gurds benchmark` times the loop. `make model` and `make benchmark` run both with their defaults.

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

## Speed

`gurds benchmark` runs 65536 samples at -6 dBFS on one core and keeps the best of three runs. On this machine it gave 0.041 s (1.62 M samples/s) for the ideal loop and 0.039 s (1.67 M samples/s) with A = 100 and Cs/Ci +1 % in both integrators. Finite gain and mismatch change only the coefficients of the loop, so they cost nothing. The sources of noise, settling and clipping will add work to each sample.
