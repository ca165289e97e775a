# Dricap

Dricap is a capacitance-to-digital hard macro on SKY130 for an industrial pressure transmitter. It reads an external capacitive sensor as an 8-bit code in steps of one unit of its on-chip MIM array (25 fF at typical, up to 6.375 pF), ratiometric to that array. After one offset trim at 27 C the reading is meant to hold within one step from -40 to 125 C and from 1.62 to 1.98 V. Absolute gain is left to the transmitter's system calibration.

In each 2 us clock period the sensor and the selected part of the array are switched across the full supply in opposite directions. A folded-cascode integrator collects (Cs - Cref)·VDD on Cf, a preamp and StrongARM latch take its sign, and a successive-approximation register sets the next trial. Because both plates swing by the same VDD the balance point does not move with supply, and because the sense node is held at VREF by the integrator the sensor's parasitic capacitance moves no charge. A dummy switch cancels the reset switch's charge injection at the summing node.

```
                 +----------------------------- VREF (bench, via 10 kOhm)
                 |                                   |
 CLK --> phases --ph1, ph1_b--> integrator --vint--> comparator --cmp--> SAR (logic) --> CODE[7:0], DONE
            |   --drv--------> array --EXC--> sensor --SNS--^   ^ strobe, TRIM[4:0]      |
            |                    ^ sel[7:0] <--------------------------------------------+
 bias --ibias--> integrator, comparator
```

## Getting started

Two commands set up and check a fresh clone on a machine with the SKY130 PDK, ngspice (with its shared library and the d_cosim Icarus bridge), Icarus Verilog, the OpenROAD flow and the `signoff` command:

```
make run        # one conversion at tt, 27 C, 1.8 V with a 3.2 pF sensor; prints the trim code and the code
make test       # builds the SAR, runs the unit tests and the whole sign-off
```

`make run` takes `CORNER` (tt, ss or ff), `TEMP`, `VDD`, `CS` and `TRIM`. Without `TRIM` it first trims at 27 C and 1.8 V for that process, as production does. `make trim` prints the trim code and the residual offset at the 127/128 transition. `make sar` runs the logic bench and `make flow` the SAR through the stock OpenROAD flow.

## Sign-off

`signoff` is a tool that the project needs. It is installed on the machine, not in this repository, and it judges what the project builds: `signoff run signoff/dricap.toml` runs every bench at the typical, slow and fast corners (and the mismatch samples), holds each figure to the locked limits in `signoff/dricap.limits.toml` and to the project's own rows in `signoff/dricap.toml`, and plants the faults under `tests/faults/`. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which is the one list of what is not met or not built yet.

## Results

RESULTS_TABLE

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one block a file: integrator, array, comparator, bias, phases, and the top `afe` that wires them |
| rtl/ | the SAR (`sar.sv`) and its wrapper for ngspice's d_cosim |
| benches/ | plain ngspice decks, one per bench, and the SAR's Icarus testbench |
| dricap/ | the trim, conversion and offset benches, post-processing of bench data, `make run` |
| flow/ | the OpenROAD flow settings and constraints for the SAR |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests of the measurements, and the planted faults |
| doc/ | design review and design notes |

## Packages

The Python code uses numpy and pytest, installed from `requirements.txt` by `.ci/run`. SciPy and KLayout, which the specification names for the model and the layout, are not used yet because neither the model nor the drawn core exists.
