Offset over mismatch
====================

The offset is the sensor capacitance at the 127/128 transition less 128 units of the array. The
offset testbench trims once at 27 C and 1.8 V with the sample's own mismatch, then holds the code
and measures the offset at 27 C and 1.8 V and at the four extremes of -40/125 C and 1.62/1.98 V. It
measures the same five offsets at trim code 16, which is the offset before trim. The figure of a
sample is the worst of its five conditions.

Run
---

From ``make mismatch`` on 2026-12-22 at commit 87427e4: the offset testbench in 32 fixed-seed
mismatch samples at the typical corner (tt, 27 C, 1.8 V), simulated from the extracted layout of
comparator_core and the schematics of the other blocks. Sigma is the sample standard deviation (n -
1). Without mismatch the worst offset after trim at the typical corner is -1.12 fF.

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
   * - After trim (fF)
     - -0.18
     - 4.25
     - -11.87
     - +7.37
     - -11.87
     - -12.93
     - +12.56
   * - Before trim, code 16 (fF)
     - -2.17
     - 15.38
     - -28.50
     - +25.62
     - -28.50
     - -48.31
     - +43.97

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

   * - Condition
     - Trimmed mean
     - Trimmed sigma
     - Trimmed worst
     - Code 16 mean
     - Code 16 sigma
     - Code 16 worst
     - Step change
   * - -40 C, 1.62 V
     - +0.27
     - 1.34
     - -3.12
     - +0.04
     - 2.17
     - -5.75
     - +0.1%
   * - -40 C, 1.98 V
     - -0.29
     - 2.12
     - -4.75
     - -0.01
     - 1.27
     - -3.50
     - -3.8%
   * - 125 C, 1.62 V
     - +0.03
     - 4.13
     - -10.12
     - -0.36
     - 2.39
     - -5.88
     - +9.8%
   * - 125 C, 1.98 V
     - -0.68
     - 1.12
     - -2.87
     - -0.60
     - 1.49
     - -3.38
     - +6.5%

Margin
------

Every sample lies within the specification's +-12.5 fF after trim, but mean - 3 sigma is -12.93 fF,
so the aim of mean +- 3 sigma within +-12.5 fF is missed by 0.43 fF. The condition that holds it
back is 125 C and 1.62 V, where the trimmed sigma is 4.13 fF against 2.12 fF or less elsewhere.
There the trim correction grows by 9.8% against 27 C and 1.8 V (the comparator testbench alone gives
+6.3% for the step at tt), and the offset at code 16 drifts with a sigma of 2.39 fF, and the two add.
Either a step that holds within a few percent at hot, low supply, or a smaller raw offset of the
comparator (its sigma at code 16 is 15.4 fF, about 1.8 mV at its input), would bring the margin back.
Neither is built yet, so the aim stays open.

This run was made before the sample switch's delay capacitor was cut from 0.6 to 0.55 of the ph2
delay's (commit 6e74fd2), which opens the switch 12 ns earlier at typical. The eight samples of the
sign-off run repeat the first eight seeds on the design as it now stands.

Trim codes
----------

The trim codes ran from 8 to 25 over the 32 samples.

.. list-table::
   :header-rows: 1

   * - Code
     - Samples
   * - 8
     - 3
   * - 10
     - 2
   * - 12
     - 4
   * - 14
     - 1
   * - 15
     - 2
   * - 16
     - 1
   * - 17
     - 5
   * - 18
     - 2
   * - 19
     - 2
   * - 20
     - 2
   * - 21
     - 1
   * - 22
     - 3
   * - 23
     - 2
   * - 24
     - 1
   * - 25
     - 1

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
