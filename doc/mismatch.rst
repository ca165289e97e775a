Offset over mismatch
====================

The offset is the sensor capacitance at the 127/128 transition less 128 units of the array. The
offset testbench trims once at 27 C and 1.8 V with the sample's own mismatch, then holds the code
and measures the offset at 27 C and 1.8 V and at the four extremes of -40/125 C and 1.62/1.98 V. It
measures the same five offsets at trim code 16, which is the offset before trim. The figure of a
sample is the worst of its five conditions.

Run
---

From ``make mismatch`` on 2026-12-23 at commit b77fd37: the offset testbench in 32 fixed-seed
mismatch samples at the typical corner and 32 fixed-seed mismatch samples at the slow corner,
simulated from the extracted layout of comparator_core and the schematics of the other blocks. The
typical corner is tt, 27 C and 1.8 V, and the slow corner ss, -40 C and 1.62 V with high resistors
and capacitors; the trim is at 27 C and 1.8 V at both. Sigma is the sample standard deviation (n -
1). Without mismatch the worst offset after trim at the typical corner is -0.50 fF. Without mismatch
the worst offset after trim at the slow corner is -0.50 fF.

Offset
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
     - Worst
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - After trim, typical (fF)
     - +0.37
     - 3.09
     - -6.50
     - +7.00
     - +7.00
     - -8.90
     - +9.64
   * - Before trim, code 16, typical (fF)
     - -1.13
     - 6.28
     - -12.69
     - +12.53
     - -12.69
     - -19.98
     - +17.72
   * - After trim, slow (fF)
     - +1.73
     - 3.09
     - -4.50
     - +7.00
     - +7.00
     - -7.53
     - +11.00
   * - Before trim, code 16, slow (fF)
     - -0.68
     - 7.35
     - -13.36
     - +16.19
     - +16.19
     - -22.73
     - +21.37

Margin
------

At typical, mean - 3 sigma after trim is -8.90 fF and mean + 3 sigma is +9.64 fF, within the aim of
+-12.5 fF. The trimmed spread is widest at 125 C and 1.62 V (sigma 2.81 fF). At slow, mean - 3 sigma
after trim is -7.53 fF and mean + 3 sigma is +11.00 fF, within the aim of +-12.5 fF. The trimmed
spread is widest at 125 C and 1.62 V (sigma 2.40 fF).

Reach of the trim
-----------------

The trim reaches 15 steps from code 16 on its shorter side. The raw spread is the sigma of the worst
offset at code 16, in fF from the samples and in mV at the comparator input through the ratio of the
step in fF (a least-squares fit of each sample's correction against its distance from code 16) to
the step in mV (the comparator testbench at 27 C and 1.8 V with the passives of the process's
sign-off corner, from benches/trimstep.toml). The fast process has no samples and takes the larger
spread in mV, since the kit's mismatch is a threshold shift, constant in mV.

.. list-table::
   :header-rows: 1

   * - Process
     - Step (mV)
     - Step (fF)
     - Raw sigma (fF)
     - Raw sigma (mV)
     - Spread from
     - Reach (sigma)
   * - tt
     - 0.341
     - 2.54
     - 6.28
     - 0.841
     - its own 32 samples
     - 6.1
   * - ss
     - 0.283
     - 2.46
     - 7.35
     - 0.844
     - its own 32 samples
     - 5.0
   * - ff
     - 0.406
     - not run
     - not run
     - 0.844
     - the larger spread in mV, at ss
     - 7.2

Drift against 27 C and 1.8 V
----------------------------

The drift of a condition is a sample's offset there less its offset at 27 C and 1.8 V, in fF. At
code 16 it is the drift of the untrimmed offset alone. At the trimmed code it also holds the drift
of the trim correction, which is the offset at the trimmed code less that at code 16. The step
change compares the trim correction at each condition with that at 27 C and 1.8 V by a least-squares
fit over the samples, after scaling by the supply to refer it to the integrator output, so that it
reads as the drift of the trim step in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Condition
     - Trimmed mean
     - Trimmed sigma
     - Trimmed worst
     - Code 16 mean
     - Code 16 sigma
     - Code 16 worst
     - Step change
   * - typical
     - -40 C, 1.62 V
     - +0.23
     - 1.32
     - -2.75
     - +0.16
     - 1.55
     - +3.83
     - +4.5%
   * - typical
     - -40 C, 1.98 V
     - -0.30
     - 1.58
     - -3.75
     - -0.26
     - 1.13
     - -2.94
     - -5.4%
   * - typical
     - 125 C, 1.62 V
     - +0.34
     - 2.28
     - +5.25
     - +0.13
     - 1.55
     - -3.79
     - +14.8%
   * - typical
     - 125 C, 1.98 V
     - -0.23
     - 0.59
     - -1.75
     - -0.17
     - 0.86
     - -2.15
     - +3.5%
   * - slow
     - -40 C, 1.62 V
     - +1.53
     - 1.74
     - +5.75
     - +1.38
     - 1.96
     - +5.59
     - +4.3%
   * - slow
     - -40 C, 1.98 V
     - -0.33
     - 1.61
     - -3.75
     - -0.15
     - 1.10
     - -2.53
     - -7.2%
   * - slow
     - 125 C, 1.62 V
     - +0.28
     - 2.24
     - +4.75
     - -0.00
     - 1.42
     - -3.51
     - +15.2%
   * - slow
     - 125 C, 1.98 V
     - -0.39
     - 0.76
     - -1.75
     - -0.29
     - 1.06
     - -2.69
     - +1.7%

Trim codes
----------

At typical the trim codes ran from 12 to 20. At slow the trim codes ran from 12 to 21.

.. list-table::
   :header-rows: 1

   * - Code
     - Samples at typical
     - Samples at slow
   * - 12
     - 2
     - 3
   * - 13
     - 1
     - 0
   * - 14
     - 3
     - 3
   * - 15
     - 5
     - 5
   * - 16
     - 3
     - 2
   * - 17
     - 8
     - 8
   * - 18
     - 7
     - 7
   * - 19
     - 2
     - 2
   * - 20
     - 1
     - 1
   * - 21
     - 0
     - 1

Trim with noise
---------------

The simulated comparator is silent, so the trim was also run with seeded Gaussian noise added to
vint after the sample switch opens, one draw a decision, with sigma 0.203 mV. That is the decision
noise of 1.69 fF from the noise testbench (integrator, preamp and the latch's own, an estimate from
.noise) referred to vint through Cf/VDD, with Cf = 600 Cu and Cu = 25.064 fF. The comparator runs
alone, as in the comparator testbench, with the phase generator's timing, hold high and the trim
pins set for each trial. The 5-bit search is the production one, deciding each trial on one decision
or on the count of 40 (kept when 20 or more are high). The residual is the noiseless threshold at
the final code with hold low, in mV at vint and in fF (1 mV is 8.35 fF).

From ``make noisy-trim`` on 2026-12-23 at commit e03f90d with uncommitted changes: one part at tt
(27 C, 1.8 V) without mismatch, simulated from the extracted layout of comparator_core and the
schematics of the other blocks, noise seeds 1 to 16. Without noise the search ends on code 16, whose
residual is -0.023 mV (-0.19 fF).

.. list-table::
   :header-rows: 1

   * - Trial decided on
     - Codes
     - Seeds more than one code off
     - Mean (mV)
     - Sigma (mV)
     - Range (mV)
     - Mean (fF)
     - Sigma (fF)
     - Range (fF)
   * - One decision
     - 16 to 17
     - 0
     - +0.020
     - 0.117
     - -0.023 to +0.319
     - +0.17
     - 0.98
     - -0.19 to +2.67
   * - Count of 40
     - 16 to 16
     - 0
     - -0.023
     - 0.000
     - -0.023 to -0.023
     - -0.19
     - 0.00
     - -0.19 to -0.19

The final code of each seed:

.. list-table::
   :header-rows: 1

   * - Seed
     - One decision
     - Count of 40
   * - 1
     - 16
     - 16
   * - 2
     - 16
     - 16
   * - 3
     - 16
     - 16
   * - 4
     - 16
     - 16
   * - 5
     - 16
     - 16
   * - 6
     - 16
     - 16
   * - 7
     - 16
     - 16
   * - 8
     - 16
     - 16
   * - 9
     - 17
     - 16
   * - 10
     - 16
     - 16
   * - 11
     - 17
     - 16
   * - 12
     - 16
     - 16
   * - 13
     - 16
     - 16
   * - 14
     - 16
     - 16
   * - 15
     - 16
     - 16
   * - 16
     - 16
     - 16

The noiseless threshold at each final code, with hold low:

.. list-table::
   :header-rows: 1

   * - Code
     - Residual (mV)
     - Residual (fF)
   * - 16
     - -0.023
     - -0.19
   * - 17
     - +0.319
     - +2.67


Differential mode
-----------------

In the differential mode (DIFF high) a bridged pair is measured, C1 on EXC and C2 on EXCN, both on
SNS. Its offset is C1 - C2 at the 127/128 transition with C1 = C2 = 3.2 pF. The differential offset
testbench trims once at 27 C and 1.8 V, as the single mode does, with the sample's own mismatch. It
then holds the code and measures the offset at the same five conditions, the single mode's offset at
27 C and 1.8 V, and the common-mode shift, which is the change of the transition as C1 = C2 moves
from 0.5 to 6 pF at 27 C and 1.8 V.

From ``make mismatch-diff`` on 2026-12-24 at commit 2619350: the differential offset testbench in 32
fixed-seed mismatch samples (seeds 1 to 32) at the typical corner (tt, 27 C and 1.8 V), simulated
from the extracted layout of comparator_core and the schematics of the other blocks. Sigma is the
sample standard deviation (n - 1). Without mismatch the worst DIFF offset after trim is -1.00 fF.
Without mismatch the common-mode shift is 0.25 fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - DIFF offset, worst of five (fF)
     - -0.31
     - 2.27
     - -4.25
     - +3.50
     - -7.13
     - +6.50
   * - DIFF offset, 27 C, 1.8 V (fF)
     - +0.12
     - 0.72
     - -1.25
     - +1.25
     - -2.03
     - +2.28
   * - DIFF offset, -40 C, 1.62 V (fF)
     - -0.31
     - 1.56
     - -4.00
     - +2.50
     - -4.99
     - +4.37
   * - DIFF offset, -40 C, 1.98 V (fF)
     - +0.16
     - 1.27
     - -4.25
     - +2.25
     - -3.66
     - +3.97
   * - DIFF offset, 125 C, 1.62 V (fF)
     - -0.39
     - 1.97
     - -4.00
     - +3.50
     - -6.29
     - +5.51
   * - DIFF offset, 125 C, 1.98 V (fF)
     - -0.09
     - 0.94
     - -1.75
     - +1.75
     - -2.90
     - +2.72
   * - Single-mode offset, 27 C, 1.8 V (fF)
     - +0.42
     - 0.90
     - -1.25
     - +2.25
     - -2.29
     - +3.13
   * - DIFF less single, 27 C, 1.8 V (fF)
     - -0.30
     - 0.54
     - -1.50
     - +0.50
     - -1.91
     - +1.31
   * - Common-mode shift, 0.5 to 6 pF (fF)
     - +0.36
     - 0.15
     - +0.00
     - +0.50
     - -0.10
     - +0.82

Mean - 3 sigma of the worst DIFF offset is -7.13 fF and mean + 3 sigma is +6.50 fF, within the aim
of +-12.5 fF. The trim codes ran from 12 to 20.


Design before the resize
------------------------

.. make mismatch keeps this section as it stands when it writes the page again

Before the comparator core was enlarged, HOLD was split and the preamp pair was drawn stress-neutral,
``make mismatch`` ran 32 samples at the typical corner alone, on commit 87427e4 (extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - Offset after trim (fF)
     - -0.18
     - 4.25
     - -11.87
     - +7.37
     - -12.93
     - +12.56
   * - Offset before trim, code 16 (fF)
     - -2.17
     - 15.38
     - -28.50
     - +25.62
     - -48.31
     - +43.97

Its trim codes ran from 8 to 25. Mean - 3 sigma missed the aim of +-12.5 fF by 0.43 fF, held back
at 125 C and 1.62 V, where the trim correction grew by 9.8% and the offset at code 16 drifted with
a sigma of 2.39 fF. The raw spread was about 1.8 mV at the comparator input, and the trim reached
2.4 to 3.3 sigma of it. No run at the slow corner was made on that design.


Earlier design
--------------

.. make mismatch keeps this section as it stands when it writes the page again

The earlier design, which compared vint with VREF and trimmed on the preamp, gave these
figures in 32 samples of the offset bench at typical, on commit 467e6a5 (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
     - Mean + 3 sigma
   * - Offset after trim (fF)
     - +3.3
     - 4.2
     - -6.25
     - +9.12
     - +16
   * - Offset before trim, code 16 (fF)
     - not recorded
     - 22.4
     - -44.6
     - +41.5
     - not recorded

Its trim codes ran from 8 to 25.
