# GURDS

GURDS sizes the switched-capacitor front end of a second-order delta-sigma modulator on IHP SG13G2 with the 1.2 V devices, and proves the sizing in ngspice and in layout. You give it an SNDR target, and it returns the smallest-area sizing of the first integrator and of the 3-bit quantizer comparators, draws the first integrator, and hands the result to sign-off.

This release holds the first cell of the first integrator, the two-stage OTA (cell ota), from its hand sizing through schematic, layout, extraction and sign-off. Its first stage is a folded cascode with a common-mode loop of its own, and docs/ota.md describes it with its hand calculation and its figures. The behavioural model of the loop holds every error source of the paper (kT/C noise, clock jitter, OTA thermal noise, slew rate and linear settling, finite OTA gain, Cs/Ci mismatch and clipping) and the mismatch of the DAC units with data-weighted averaging, and docs/model.md describes it with its checks against the paper and its die-yield study. rtl/dwa.v is the DWA logic in Verilog. The gm/ID tables, the sizer and the other cells follow. What is not built or not met yet is listed in signoff/pending.

## Set-up on a fresh clone

Run the main job, which builds the netlists, testbenches and layouts of the ota and runs the sign-off:

    make

Run the tests, which run the unit tests, then build everything from source, run the whole sign-off and check the mirror symmetry of the ota's extracted differential nets:

    make test

Both create the virtual environment .venv with Python 3.11 and the packages of pyproject.toml on their first run. The sign-off runs ota_ac over 30 mismatch samples, at the ends of the output swing, at two input common modes and at the crossings of supply, temperature, process and passives, and ota_loop, which reads the phase and gain margins of the ota in its three integrator connections, at the corners and at two crossings, on the netlist extracted with wire resistance, and plants the regenerative first-stage fault. The sign-off takes about 3 minutes on 8 cores and about 9 minutes on 2 (its spec check 502 s), the unit tests 280 s on 2 cores, and CI as a whole, with the symmetry and prediction checks, took 889 s on 2 cores. `make characterize` extracts the ota, simulates its schematic and its extracted netlist at the three corners, with ota_step in both polarities, and rewrites the figures table of docs/ota.md. It ends with an error when a figure of the extracted netlist is unresolved, and names it.

`make symmetry` extracts the ota and compares the two nets of each differential pair (inp and inn, fa and fb, o1a and o1b, outp and outn, mza and mzb) with `python -m gurds.symmetry`: their effective wire resistance along the path and their capacitance to every other net must agree within 10 %, or within 50 ohm and 0.5 fF where that is larger. It ends with an error naming each figure that does not.

`make verify` (or `gurds verify`) runs the ota's schematic testbenches at the three corners and holds each figure that the hand model predicts from the operating point (DC gain, GBW, slew rate, white and flicker noise, and the settling error of both phases) against its simulation. It prints the predicted and simulated figures and their ratio, writes docs/verify.md, and ends with an error naming each figure whose ratio lies outside 0.5 to 2 at any corner, or that has no prediction or no simulation, unless its gurds:verify row of signoff/pending is still open. `make test` runs it last.

`make crossings` runs the ota's short testbenches on the schematic and the extracted netlist where the ranges of the specification cross outside its three corners, and writes docs/crossings.md and build/crossings/crossings.json. A crossing that misses a limit is reported there, and the command ends with an error only when a run stops or a figure cannot be read. JOBS (default 2) sets how many ngspice runs go at once.

`make build` writes the netlist, the testbenches and the layout of the ota in one `gurds all` run. The layouts step draws with Magic and then adds the EXTBlock layer over the poly resistors with KLayout in batch mode (klayout/extblock.py), because Magic leaves it out. The sizing reader refuses a key it does not know, naming the nearest known one, and any finger count or capacitor plate that the layout cannot hold. Every gurds step renders every view of the cell in memory and checks each size against the range of the kit's Magic device generators before it writes a file, and the layouts step looks for magic and klayout before it deletes the older GDS. A refused size or a missing magic or klayout therefore ends with one line on stderr and leaves the files of the last build as they were. `make`, `make characterize` and `make crossings` begin with `gurds tools magic netgen ngspice klayout signoff`, which names every tool that is missing from PATH before anything is rewritten. You can write the views to other folders with `--build DIR` (default build) and `--benches DIR` (default benches).

`gurds model` prints the behavioural loop against eq. 2.11 and its SNDR against input level with finite gain and mismatch, `gurds effects` runs each error source as the paper's section 4 does, and `gurds yield` reads the SNDR of 2000 seeded dies with DAC unit mismatch at three unit areas, with and without DWA (about 1.5 minutes on one core). `make model` runs all three and rewrites the figures of docs/model.md. `make benchmark` times one run of 65536 samples on one core, with and without every error source, and the yield study. The sign-off also plants the gain_pole_swap fault, which swaps A and 1/A in the pole term of eq. 3.4, and runs the model tests on it.

## Error budget

`gurds budget --sndr 68` (or `make budget`) splits the allowed in-band noise and distortion at slow_hot among the error sources, turns each share into a requirement for the sizer, and measures the scatter of one loop reading to set the record and margin. It then checks the model with every source at its required value and writes designs/frontend/requirements.toml, which names its generator (about 1.5 minutes; docs/budget.md). A target that the 3-bit loop cannot reach with the margin is refused in one line. `make noise-check` (`python -m gurds.noise_check`, about a minute on one core, outside CI) runs the clocked first integrator for 400 cycles with a seeded white noise record at the ota's input and holds the variance of the sampled charge against the budget's S pi/2 beta GBW within 1.5 dB.

## gm/ID tables

`make gmid` sweeps one 2 um finger of sg13_lv_nmos and sg13_lv_pmos in ngspice at the three corners and writes build/gmid/{device}_{corner}.npz (24 s on one core, 14 s on two). `make unit` runs it first, because the tests read the tables. `gurds.gmid.lookup(device, corner, quantity, gm_id=, length=, vds=, vsb=)` returns a quantity per um of width and the VGS at that gm/ID on the strong-inversion side, and refuses any point outside the table. `make gmid-plots` rewrites the figures of docs/gmid.md, `make gmid-checks` prints the figures of its three checks and of the narrow-width study, and `make gmid-excerpt` rewrites the excerpt of the tables in tests/cases. docs/gmid.md describes the grid, the quantities, the lookup and the checks.

The lookup is the project's own on scipy, and pygmid from PyPI is not used. pygmid reads only the MATLAB or pickle tables of its own Spectre sweep, extrapolates outside the table instead of refusing, and takes the strong-inversion side from the largest gm/ID of the whole curve, which the leakage point at VGS = 0 is for a long PMOS at fast_cold.

## What you need on the machine

| Tool | Used for |
|---|---|
| Python 3.11 | the gurds package, with numpy, scipy, optuna, jinja2, matplotlib and pytest from PyPI |
| ngspice | every testbench, with the kit's .spiceinit, cornerMOSlv.lib and cornerCAP.lib |
| Magic | drawing the layouts from the kit's device generators, and extraction |
| Netgen, KLayout | LVS and the kit's DRC deck, run by signoff; KLayout also marks the resistors of the layout |
| patch, make | the planted faults and the build |
| Icarus Verilog | the tests of the DWA module, with iverilog and vvp |
| signoff | the sign-off of the project |
| the ihp-sg13g2 kit | under PDK_ROOT (default /opt/pdk) |

`signoff` is a tool that this project needs and does not contain. It runs the kit's DRC and LVS, extracts the layouts, runs the testbenches on the extracted netlists at the corners of signoff/frontend.limits.toml, and holds every figure against the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the design is not signed off.

## Layout of the repository

| Path | Contents |
|---|---|
| gurds/ | the Python package |
| templates/ | Jinja2 templates of cell schematics and testbenches |
| designs/frontend/sizing.toml | the sizing |
| benches/ | testbenches that signoff runs, rendered from templates/ |
| rtl/ | the Verilog of the DWA logic of the 3-bit DAC |
| signoff/ | frontend.toml, the locked frontend.limits.toml and the pending list |
| tests/ | pytest tests, with tests/cases for inputs written here, tests/fixtures for files taken from elsewhere and tests/faults for deliberate test patches |
| docs/ | the ota's design notes, the behavioural model and its figures, and the review table |
| build/ | everything generated, never committed |
