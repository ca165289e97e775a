# Dricap

Dricap is a capacitance-to-digital hard macro on SKY130 for an industrial pressure transmitter. It reads an external capacitive sensor as an 8-bit code in steps of one unit of its on-chip MIM array (25 fF at typical, up to 6.375 pF), ratiometric to that array. After one offset trim at 27 C the reading is meant to hold within one step from -40 to 125 C and from 1.62 to 1.98 V. Absolute gain is left to the transmitter's system calibration.

In each 2 us clock period the sensor and the selected part of the array are switched across the full supply in opposite directions. A folded-cascode integrator collects (Cs - Cref)·VDD on Cf, a preamp and StrongARM latch take its sign, and a successive-approximation register sets the next trial. Because both plates swing by the same VDD the balance point does not move with supply, and because the sense node is held at VREF by the integrator the sensor's parasitic capacitance moves no charge. A dummy switch cancels the reset switch's charge injection at the summing node.

The comparator compares vint with its own reset level, which a sample switch holds on 4 pF about 150 ns after ph1 falls, so the integrator's offset and the reset switch's injection cancel and the trim corrects only the comparator's own offset. The 5-bit trim is an auxiliary input pair in the StrongARM latch. While HOLD is high the plates stay still and the threshold rises by half a trim step, so the production trim, a successive approximation that decides each trial by a count over the zero-charge decisions of five conversions, rounds to the nearest code.

With DIFF high the macro reads a bridged pair of sensor capacitors, C1 on EXC and C2 on EXCN with their common electrode on SNS. EXCN then rises with drv, opposite to EXC, and bank 7 is driven inverted, so the code is floor(128 + (C1 - C2)/Cu) over -128 to +127.5 Cu. Nothing is added to SNS, and with DIFF low EXCN stays at VSS and the macro works as before.

```
 CLK ---> phases --ph1, ph1_b------------> integrator --vint--> comparator --cmp--> SAR (logic) --> CODE[7:0], DONE
 HOLD --> phases --sample, strobe-------------------------------^   ^ TRIM[4:0], HOLD        |
          phases --drv--> array --EXC, EXCN--> sensor or pair --SNS--> integrator           |
 DIFF ------------------> array <--sel[7:0]-------------------------------------------------+
 VREF (bench, via 10 kOhm) --> integrator
 bias --ibias--> integrator, comparator
```

The comparator core (preamp, sample switch and latch) is drawn by `layout/comparator_core.py`, and its extracted netlist replaces the schematic in every bench.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst): pins, operating conditions, timing, the trim procedure and the measured figures. The model of errors and noise, which takes its parameters from block simulations at each corner, is described in [doc/model.rst](doc/model.rst).

![Comparator core layout](doc/comparator_core.png)

## Getting started

Two commands set up and check a fresh clone on a machine with the SKY130 PDK, ngspice (with its shared library and the d_cosim Icarus bridge), Icarus Verilog, the OpenROAD flow and the `signoff` command:

```
make run        # one conversion at tt, 27 C, 1.8 V with a 3.2 pF sensor; prints the trim code and the code
make test       # builds the SAR and the core, then runs the unit tests and both sign-off configurations side by side
```

`make run` takes `CORNER` (tt, ss, ff, or the skewed sf and fs with typical passives), `TEMP`, `VDD`, `CS` and `TRIM`, and checks them before it builds anything. `DIFF=1` with `CS2` converts a bridged pair, `CS` on EXC and `CS2` on EXCN (for example `make run DIFF=1 CS=3.3p CS2=3.1p`). Without `TRIM` it first trims at 27 C and 1.8 V for that process, as production does. It simulates the extracted comparator core once `make core` has made it, and the schematic before. `make trim` runs the production trim, each trial decided by a count over five HOLD conversions, prints each trial's count, the trim code and the residual offset at the 127/128 transition, and fails if the 40 decisions of a trial disagree. `make model` (with `CORNER`, `TEMP` and `VDD`) runs the block simulations that give the model its parameters, the trim and the five transistor conversions, and prints the model's code error against the transistors and its linearity over every code. `make sar` runs the logic bench, whose front end is the model at typical, and `make flow` the SAR through the stock OpenROAD flow.

Runs too long for CI are make targets whose results are recorded in doc/:

| Target | What it runs | Record |
|---|---|---|
| `make core` | draws the comparator core and extracts it | doc/comparator_core.png |
| `make crossings` | each block's shortest bench at the three crossings of process, passives, temperature and supply (benches/crossings.toml) | doc/crossings.rst |
| `make mismatch` | the offset bench on 32 fixed-seed mismatch samples at typical and 32 at slow, and the comparator bench at 27 C 1.8 V at tt, ss and ff for the trim's reach in sigma | doc/mismatch.rst |
| `make mismatch-diff` | the differential offset bench on 32 fixed-seed mismatch samples at typical | doc/mismatch.rst (Differential mode) |
| `make drift` | the offset bench's transition at forced trim codes 2, 16 and 30 at the five offset conditions, at tt, ss and ff (benches/drift.toml) | doc/drift.rst |
| `make contributions` | the comparator's threshold at code 16 over mismatch with one device group varying at a time, and each device's weight (about 80 minutes on 3 cores) | doc/design_notes.rst (Offset contributions) |
| `make noisy-trim` | the trim of one part at typical with seeded noise at the comparator input, 16 seeds, single decisions against the count of 40 | doc/mismatch.rst (Trim with noise) |
| `make trim-model` | a script model of the trim search with decision noise, single decisions against the count | printed |
| `make trimstep` | the comparator bench at 27 C 1.8 V and the four extremes, at tt, ss and ff (benches/trimstep.toml) | doc/design_notes.rst |
| `make tolerances` | trim, the five offset transitions to 2/128 fF and the five conversions at tt, ss and ff under each simulator setting tried for the whole-macro decks | doc/design_notes.rst (CI time) |
| `make model` | the block simulations, trim and conversions of the conversion and differential benches at one corner, then the model's linearity over 256 codes in both modes, nominal and (single mode) in 32 mismatch samples of the array (about 25 minutes) | doc/model.rst; `benches/model_typical.json` is the typical run's parameters file |
| `make plots` | the datasheet's plots from the model's typical run and the offset curve | doc/transfer.png, doc/transfer_diff.png, doc/linearity.png, doc/offset_vs_temperature.png |
| `make offset-curve` | trim at 27 C 1.8 V at tt, then the offset at the 127/128 transition at -40, 0, 27, 85 and 125 C, at 1.62 and 1.98 V in two processes | doc/datasheet.rst, doc/offset_vs_temperature.png |

`make crossings`, `make mismatch`, `make drift`, `make trimstep` and `make tolerances` take `CORES` to limit how many runs go at once.

## Sign-off

`signoff` is a tool that the project needs. It is installed on the machine, not in this repository, and it judges what the project builds: `signoff run signoff/dricap.toml` runs every bench at the typical, slow and fast corners (and the mismatch samples), holds each figure to the locked limits in `signoff/dricap.limits.toml` and to the project's own rows in `signoff/dricap.toml`, and plants the faults under `tests/faults/`. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which is the one list of what is not met or not built yet.

## Results

From the whole `.ci/run` on a clean clone of commit 2619350 with an empty HOME on 2026-12-24, on 8 cores, with nothing else running: 26 min 54 s in all, within the specification's 30 minutes. `make test` runs the unit tests and both sign-off configurations side by side. `signoff run signoff/comparator.toml` and `signoff run signoff/dricap.toml` both ended in SIGNOFF PASS. The spec check of the comparator took 58 s, that of the macro 1596 s and its four faults 12 s, and the unit tests 6 min 11 s beside them. The longest single run was the conversion bench (12.5 to 18.7 minutes a corner, of which the noise deck of its model fit takes 4.5 to 7 minutes at typical and fast). The differential bench (7.2 to 7.5 minutes), the differential offset bench (5.5 to 5.7 minutes) and the trim search (5.1 to 5.7 minutes) start once the locked rows' benches have started and end the run (design notes, CI time). An earlier whole run with the differential mode, at commit 7f7c0de with the same circuits, took 38 min 41 s before the benches were reordered. A whole run on a clean clone of commit 738ed5f, which shares one deck builder between the array bench's runs and changes the documents, took 24 min 25 s, both configurations SIGNOFF PASS, with every row's figure the same as at 2619350. The run at 089bfa0, which shares the mismatch records' row writer and the figure names between the two modes' benches, took 22 min 10 s with the same figures; its conversion bench took 9.3 to 14.5 minutes a corner and its differential bench 6.4 to 6.7.

Every analog figure is from ngspice at the typical (tt, 27 C, 1.8 V), slow (ss, -40 C, 1.62 V, res and cap high) and fast (ff, 125 C, 1.98 V, res and cap low) corners and, for the sampled offset rows, in eight fixed-seed mismatch samples at typical. The comparator core is simulated from its layout, extracted with capacitance only, in every bench that holds the comparator ("extracted core" below); the integrator, array, bias and phase generator are simulated from their schematics. The logic rows are from Icarus, with the model at typical as the SAR's front end, and from the routed SAR. The comparator configuration found no DRC error in Magic or KLayout, matched its layout to its schematic in netgen, and caught the planted layout fault. The macro's four faults were caught: the dead start-up path (startup), the SAR that keeps a rejected bit (logic bench), the swapped select lines 3 and 4, which fail the array bench's weight row, and EXCN driven in phase with EXC, which fails the array bench's DIFF drive row.

At the three corners the array unit was 25.064, 29.466 and 21.122 fF, so the input range (255.5 units) was 6.40, 7.53 and 5.40 pF in single mode and -3.21 to +3.20, -3.77 to +3.76 and -2.70 to +2.69 pF in DIFF mode, and the macro drew 235.4, 151.3 and 389.9 uA on average during a conversion (235.3 uA in DIFF mode at typical). The model's parameters, from the conversion and differential benches' block simulations, gave the same five codes as the transistors in both modes at every corner; its offset after trim at the corners' own conditions was -0.37, -1.00 and 0.00 fF, its noise estimate 1.64, 1.83 and 1.52 fF, and its decision noise with the latch 1.68, 1.87 and 1.55 fF. The trim codes over the eight samples ran from 13 to 19.

A whole run on a clean clone of commit d6b5f3a, which changes documents and the copied limits file alone, took 27 min 10 s (182 CPU minutes), both configurations SIGNOFF PASS, with every row's figure the same as at 2619350. A whole run on a clean clone of commit f68d9ed, whose Python runs in the Makefile's environment under build/venv, with the system's own python3 first on PATH, took 28 min 12 s (196 CPU minutes), both configurations SIGNOFF PASS and 577 unit tests passed, with the same figure in every row. Each row below gives its worst value over the corners and samples at which it runs, where that was, and the least and greatest values (doc/plots/rows.py --markdown generated the table from the spec/values.csv of the run at d6b5f3a). The worst of a row with limits is the value nearest a limit; a reported-only row gives its largest magnitude.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Source |
|---|---|---|---|---|---|---|---|
| Whole macro converts at typical (worst \|code error\| of five values) | at most 1 | 0.4 | LSB | typical | 0.4 | 0.4 | extracted core |
| Code error after trim, five values of 20.1 to 239.9 Cu at the corner (0.5 to 6 pF at typical) | at most 1 | 0.4 | LSB | typical | 0.4 | 0.4 | extracted core |
| Code error after trim, stretch goal (stretch) | at most 0.5 | 0.4 | LSB | typical | 0.4 | 0.4 | extracted core |
| Model against transistors, worst difference in code error | at most 0.5 | 0 | LSB | typical | 0 | 0 | model against the extracted core |
| Average supply current during a conversion | at most 280 | 235.4 | uA | typical | 235.4 | 235.4 | extracted core |
| Offset after trim at 27 C and 1.8 V, worst of 27 C 1.8 V and the four extremes of -40/125 C and 1.62/1.98 V | -12.5 to 12.5 | -1 | fF | slow | -1 | -0.5 | extracted core |
| Offset after trim in each mismatch sample, worst of the same five conditions | -12.5 to 12.5 | -4 | fF | typical sample 1 | -4 | 4 | extracted core |
| Offset before trim (trim code 16), worst of the same five conditions, reported only (stretch) | reported | -11.08 | fF | typical sample 2 | -11.08 | 8.2 | extracted core |
| Integrator settling to 2.5 fF of charge, 255 units against the 128-unit bit | at most 600 | 371.1 | ns | slow | 371.1 | 371.1 | extracted core |
| Integrator loop phase margin at the settling feedback factor | at least 55 | 97 | deg | slow | 97 | 100.4 | extracted core |
| Comparator decision time for 1 mV at its input | at most 50 | 1.60437 | ns | slow | 0.771959 | 1.60437 | extracted core |
| Bias start-up from the start of a 10 us supply ramp | at most 20 | 9.14 | us | slow | 8 | 9.14 | schematic |
| Input-referred noise of integrator and preamp, rms | at most 2.5 | 1.64309 | fF | typical | 1.64309 | 1.64309 | extracted core |
| Self-checking logic bench, failed checks | at most 0 | 0 |  | typical | 0 | 0 | Icarus, model front end |
| Self-checking logic bench, conversions checked | at least 256 | 813 |  | typical | 813 | 813 | Icarus, model front end |
| Reset test, outputs unknown after reset | at most 0 | 0 |  | typical | 0 | 0 | Icarus, model front end |
| Worst setup slack of the routed logic, slow and fast corners | at least 0 | 196.954 | ns | typical | 196.954 | 196.954 | routed logic |
| Worst hold slack of the routed logic, slow and fast corners | at least 0 | 0.096 | ns | typical | 0.096 | 0.096 | routed logic |
| Routing and antenna violations of the routed logic | at most 0 | 0 |  | typical | 0 | 0 | routed logic |
| DIFF code error after trim, five differences from -119.7 to +119.9 Cu at C1 + C2 = 256 Cu | at most 1 | 0.4 | LSB | typical | 0.4 | 0.4 | extracted core |
| Model against transistors in DIFF mode, worst code error difference at the five differences | at most 0.5 | 0 | LSB | typical | 0 | 0 | model against the extracted core |
| Average supply current during a DIFF conversion at C1 + C2 = 256 Cu | at most 280 | 235.3 | uA | typical | 235.3 | 235.3 | extracted core |
| DIFF full-scale transfer still unsettled when the strobe fires, as charge | at most 2.5 | 1.628 | fF | fast | 0.018 | 1.628 | extracted core |
| DIFF 127/128 transition in C1 - C2 at C1 = C2 = 3.2 pF after trim, worst of five conditions | -12.5 to 12.5 | -1.5 | fF | slow | -1.5 | -1 | extracted core |
| Shift of the DIFF 127/128 transition as C1 = C2 moves from 0.5 to 6 pF, at the corner's temperature and supply | at most 2.5 | 1.75 | fF | slow | 0.25 | 1.75 | extracted core |
| DIFF settling of the full-scale transfer with C1 = 6.4 pF and C2 = 6.4 pF - 127 Cu, into 2.5 fF | at most 600 | 390.7 | ns | slow | 390.7 | 390.7 | extracted core |
| Integrator loop phase margin in DIFF transfer with C1 = C2 = 6.4 pF | at least 55 | 101.4 | deg | slow | 101.4 | 110.9 | extracted core |
| DIFF drive, worst of bank 7 inverted against 128 units, EXC and EXCN charges into equal loads, and EXCN's with DIFF low | at most 0.5 | 0.0085 | units | slow | 0.0038 | 0.0085 | schematic |
| EXCN edge against EXC's, each into 1 kohm and 6.4 pF, rise and fall | at most 5 | 0.189 | ns | slow | 0.141 | 0.189 | schematic |
| Length of ph2, which must exceed the settling time | at least 600 | 715.113 | ns | slow | 715.113 | 776.497 | schematic |
| Sample switch open before drv rises | at least 70 | 95.854 | ns | fast | 95.854 | 120.789 | schematic |
| Trim range from code 0 to 31 at the comparator input, +-35 fF at 1.8 V | at least 8.4 | 9.20703 | mV | slow | 9.20703 | 11.875 | extracted core |
| Threshold shift in hold at trim code 16, in steps to code 17 | 0.4 to 0.6 | 0.474747 |  | fast | 0.474747 | 0.5 | extracted core |
| Threshold shift in hold at trim code 1, in steps to code 2 | 0.4 to 0.6 | 0.469388 |  | fast | 0.469388 | 0.5 | extracted core |
| Threshold shift in hold at trim code 30, in steps to code 31 | 0.4 to 0.6 | 0.464646 |  | fast | 0.464646 | 0.493506 | extracted core |
| Integrator loop phase margin at Cs = 0, in transfer | at least 55 | 88.6 | deg | typical | 88.6 | 89.4 | extracted core |
| Integrator loop phase margin in reset, through the reset switch | at least 55 | 92.2 | deg | slow | 92.2 | 93.8 | extracted core |
| Integrator output back at its reset value by the end of ph1 after a Cs = 0 transfer | at most 2.5 | 0.06 | fF | slow | 0 | 0.06 | extracted core |
| Bank weights in units of Cu, worst \|w_k - 2^k\| over the eight banks | at most 0.5 | 0.0107 | units | fast | 0.002 | 0.0107 | schematic |

Runs kept outside CI are recorded in doc/, failures too: the differential offset over mismatch at commit 2619350, 32 samples at typical (doc/mismatch.rst, Differential mode: worst of five conditions, mean +- 3 sigma -7.13 to +6.50 fF, within +-12.5 fF; common-mode shift at most 0.5 fF); the model at tt, ss and ff in both modes at commit 6dc341e (doc/model.rst). The records that follow predate the wider reset switch of commit 7f7c0de and have not been run since: the crossings (doc/crossings.rst, an earlier design point); the offset over mismatch at commit b77fd37, 32 samples each at typical and slow (doc/mismatch.rst: after trim, mean +- 3 sigma -8.90 to +9.64 fF at typical and -7.53 to +11.00 fF at slow; raw sigma 0.841 and 0.844 mV at the comparator input; the trim reaches 6.1, 5.0 and 7.2 sigma at tt, ss and ff); the trim correction at forced codes at commit b77fd37 (doc/drift.rst: it grows +13.6 to +14.5% at 125 C and 1.62 V, outside the +-10% budget and listed in signoff/pending); and the trim step over temperature and supply at commit b77fd37 (design notes: largest change +8.9%, +6.3% and +11.3% at tt, ss and ff, ff outside the +-10% budget and listed), with the simulator settings tried for the whole-macro decks.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one block a file: integrator, array, comparator (the wrapper) and comparator_core (the drawn leaf), bias, phases, and the top `afe` that wires them |
| rtl/ | the SAR (`sar.sv`) and its wrapper for ngspice's d_cosim |
| benches/ | plain ngspice decks, one per bench (the comparator's trim deck and its decision-time deck share one fixture, `comparator_fixture.spice`), the SAR's Icarus testbench, and the configurations of the records kept outside CI |
| dricap/ | the model of errors and noise in both modes, the block simulations that give its parameters, the trim, conversion and offset benches and their differential counterparts, the logic bench around the model, post-processing of bench data, `make run` and `make model`, and the crossing, trim-step, mismatch (single and differential) and offset-curve records |
| flow/ | the OpenROAD flow settings and constraints for the SAR |
| layout/ | the comparator core's klayout.db script and its plot |
| signoff/ | sign-off configurations (the macro, and the drawn core), locked limits and the pending list |
| tests/ | unit tests of the measurements, and the planted faults |
| doc/ | datasheet, design review, design notes, crossings and mismatch records, and the plot scripts under doc/plots/ |

## Packages

The Python code uses numpy, scipy and pytest, the plot scripts use matplotlib and the layout script and its tests klayout, all installed from `requirements.txt` into the Makefile's own environment, build/venv, which any make target that runs Python builds on first use (matplotlib is there because the unit tests run the plot scripts). Its bin/ leads PATH in every recipe, so the benches that signoff starts as python3 run in it. `make core` runs the layout script in the PDK tools' Python (`$PYTHON_EXE`); `.ci/run` points `$PYTHON_EXE` at build/venv where that Python lacks klayout.db. The arguments of `make run` and `make trim` are checked with the base python3, before the environment is built.
