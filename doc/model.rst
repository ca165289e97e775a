Model of errors and noise
=========================

The model (``dricap/model.py``) computes a conversion as the SAR makes it, eight decisions from the MSB down. Each decision keeps its trial bit when the charge at the comparator is positive:

.. math::

   \left[\Big(C_s - \sum_k w_k b_k C_u\Big)(1 - r) - q_{os}(T, V) + n\right] V_{DD} > 0

Here w_k is the charge that bank k moves in units of Cu, b_k the trial code's bits, r the fraction of a transfer that the integrator has not settled when the strobe fires, q_os the offset after trim at the temperature and supply of the conversion, and n the noise. VDD multiplies every term alike, so the model works in charge expressed as capacitance (fF). A trim code other than the trimmed one moves q_os by whole trim steps.

Every decision rises with the input, so the code never falls as the input rises, whatever the weights. The model finds each of the 255 transitions by bisection and gives DNL and INL against the endpoint line through the first and last transitions.

Parameters
----------

No parameter is typed in or fitted to the transistor codes. Each comes from a block simulation that the conversion bench runs at its own corner, with the models and cells that signoff supplies, after its five transistor conversions.

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Parameter
     - Printed as
     - Block simulation
   * - Cu
     - cu_ff
     - The array with every bank selected and sns held at VDD/2. The charge that flows into sns when drv rises, over VDD and 255.
   * - w_k
     - w0 to w7
     - The array again, with one select line high in each of eight drv pulses. Each bank's charge over VDD·Cu.
   * - q_os
     - offset_trim_ff, offset_ff
     - The front end's first decision (sel = 1000_0000) at the trimmed code, bisected on the sensor to 0.25 fF at 27 C 1.8 V and at the corner's own conditions. The transition less w_7·Cu is the comparator's threshold against its sampled reset level as charge, with the sampled injection in it.
   * - trim step
     - trim_step_ff
     - The same transition at the neighbouring trim code, at 27 C 1.8 V.
   * - noise
     - noise_ff
     - The noise bench's estimate: the .noise densities of the integrator and preamp in transfer, with the held reset level and the reset switch's noise on Cf added as powers. ngspice has no periodic noise analysis, so this is an estimate. It is the locked noise figure.
   * - decision noise (n)
     - decision_noise_ff
     - The power sum of noise_ff and the latch's own noise, which the noise bench estimates from the latch input pair's density early in the strobe over the latch's measured integration window. This is the noise that flips a decision.
   * - r
     - settling_residual
     - The settling bench (255 units against the 128-unit bit) gives vint after drv rises, and the phase generator's bench gives the time from drv rising to the strobe. r is the part of the step still missing at that time.

ngspice devices are silent in transient, so the transistor conversions carry no noise. The model is compared with them at n = 0, and model_error_lsb is the worst difference in code error over the five sensor values. The noise gives the probability that a decision of the noiseless conversion flips, which ``make model`` prints for the five values.

Differential mode
-----------------

With DIFF high the model reads a bridged pair, C1 on EXC and C2 on EXCN. Bank 7 moves its charge while its trial bit is low and stays still while it is high, so a decision keeps its trial bit when

.. math::

   \left[\Big(C_1 - e\,C_2 + w_{7i}(1 - b_7) C_u - \sum_{k<7} w_k b_k C_u\Big)(1 - r_d) - q_d(T, V) + n\right] V_{DD} > 0

The ideal code is floor(128 + (C1 - C2)/Cu), and a code error is taken against 128 Cu + C1 - C2. The lower banks' weights, Cu, the trim code and the noise are the single mode's. The mode adds four parameters, each from a block run of the differential bench at its corner.

.. list-table::
   :header-rows: 1
   :widths: 16 22 62

   * - Parameter
     - Printed as
     - Block simulation
   * - w_7i
     - w7_inverted
     - The array with DIFF high and every select line low, sns held at VDD/2. Bank 7's charge as its plate falls with drv, over VDD·Cu.
   * - e
     - excn_ratio
     - The same run, with EXC and EXCN each driving 1 kOhm and 6.4 pF into a held node. EXCN's charge over the opposite of EXC's, 1 for a right drive and -1 for EXCN in phase with EXC.
   * - q_d
     - diff_offset_ff
     - The first decision at the trimmed code with DIFF high, bisected on C1 - C2 to 0.5 fF at C1 + C2 = 256 Cu and at the corner's own conditions.
   * - r_d
     - diff_settling_residual
     - The settling bench's DIFF case (C1 = 6.4 pF, C2 = 6.4 pF - 127 Cu, the same 127 Cu step as single mode at the lowest feedback factor that the step allows), read at the strobe as r is.

The differential bench prints the model's codes at the five differences and model_error_lsb, the worst difference in code error against the transistor codes, which the project row diff_model_agreement holds within 0.5 step at every corner. ``make model`` also runs the five differential conversions and gives the mode's linearity over every code at C1 + C2 = 256 Cu.

Transistors against the model
-----------------------------

``make model CORNER=... TEMP=... VDD=...`` runs the conversion bench's trim, conversions and block simulations from the command line, then the linearity. The linearity is given for the nominal array and for 32 fixed-seed mismatch samples of it (MIM mismatch of every unit, seeds 1 to 32), each sample with its own bank weights and Cu and with the nominal offset, noise and settling.

The three runs below were made on 2026-12-24 with the code of commit 6dc341e, with the comparator core extracted from its layout and the other blocks from their schematics. Each took 22 to 35 minutes on one thread with other runs on the machine. The typical run's parameters file is benches/model_typical.json. The integrator's reset switch was widened after these runs (commit 7f7c0de, design notes, Differential mode), and ``make model`` has not been run since. The conversion and differential benches of every whole sign-off run fit the model again at each corner and hold its agreement with the transistors in the rows model_agreement and diff_model_agreement.

.. list-table:: make model at the three corners, extracted core, commit 6dc341e
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt, 27 C, 1.8 V
     - ss, -40 C, 1.62 V, res and cap high
     - ff, 125 C, 1.98 V, res and cap low
   * - Cu (fF)
     - 25.064
     - 29.466
     - 21.122
   * - w0, w1, w2, w3
     - 0.9993, 2.0002, 3.9998, 7.9996
     - 1.0016, 2.0014, 4.0006, 8.0005
     - 0.9996, 1.9991, 3.9997, 8.0032
   * - w4, w5, w6, w7
     - 15.9993, 31.9989, 64.0020, 128.0020
     - 15.9999, 31.9968, 63.9937, 127.9994
     - 16.0055, 32.0009, 64.0107, 128.0017
   * - Trim code
     - 16
     - 16
     - 16
   * - q_os at 27 C 1.8 V (fF)
     - -0.37
     - -0.13
     - 0.37
   * - q_os at the corner's conditions (fF)
     - -0.37
     - 0.75
     - 0.00
   * - Trim step (fF)
     - 2.52
     - 2.27
     - 2.52
   * - Noise, estimate (fF rms)
     - 1.66
     - 1.86
     - 1.54
   * - Decision noise with the latch (fF rms)
     - 1.69
     - 1.90
     - 1.56
   * - Settling residual r
     - 7.04e-06
     - 4.44e-06
     - 3.20e-04
   * - Transistor codes at 20.1, 75.3, 130.5, 185.7, 239.9 Cu
     - 20 75 130 185 239
     - 20 75 130 185 239
     - 20 75 130 185 239
   * - Model codes
     - 20 75 130 185 239
     - 20 75 130 185 239
     - 20 75 130 185 239
   * - Code error, transistors (LSB)
     - 0.40
     - 0.40
     - 0.40
   * - model_error_lsb (limit 0.5)
     - 0.000
     - 0.000
     - 0.000
   * - Supply current during a conversion (uA)
     - 235.4
     - 151.2
     - 389.9
   * - DNL, nominal array (LSB)
     - +0.005
     - -0.007
     - -0.017
   * - INL, nominal array (LSB)
     - +0.004
     - -0.008
     - +0.013
   * - DNL over 32 array samples (LSB)
     - -0.055 to +0.068
     - -0.054 to +0.071
     - -0.075 to +0.046
   * - INL over 32 array samples (LSB)
     - -0.038 to +0.040
     - -0.038 to +0.037
     - -0.042 to +0.044
   * - Likeliest noise flip at 20.1 and 239.9 Cu
     - 4.3%, 9.8%
     - 12.5%, 3.7%
     - 10.0%, 5.4%
   * - w7 inverted (DIFF)
     - 127.9962
     - 127.9996
     - 127.9937
   * - e, EXCN over EXC (DIFF)
     - 0.99999
     - 0.99996
     - 1.00000
   * - q_d at the corner's conditions, C1 + C2 = 256 Cu (fF)
     - -0.25
     - 3.25
     - -0.25
   * - Settling residual r_d (DIFF)
     - 8.13e-06
     - 4.84e-06
     - 4.12e-04
   * - DIFF transistor codes at -119.7, -60.3, +0.5, +60.7, +119.9 Cu
     - 8 67 128 188 247
     - 8 67 128 188 247
     - 8 67 128 188 247
   * - DIFF model codes
     - 8 67 128 188 247
     - 8 67 128 188 247
     - 8 67 128 188 247
   * - DIFF model_error_lsb (limit 0.5)
     - 0.000
     - 0.000
     - 0.000
   * - DIFF DNL, nominal array (LSB)
     - +0.005
     - -0.007
     - -0.025
   * - DIFF INL, nominal array (LSB)
     - +0.004
     - -0.008
     - +0.015


The model meets model_agreement with no difference at any of the five values at every corner, and diff_model_agreement likewise at the five differences. The agreement is not sensitive, because the sensor values lie 0.1 to 0.5 Cu from a transition and the offset after trim is under 0.5 fF. Noise is the largest error that the transistor runs do not show: at 20.1 and 239.9 Cu the input lies 2.5 fF from a transition, about one noise sigma, so a real part reads the neighbouring code in up to 16% of conversions there. Both neighbouring codes lie within one step of the input.

The MSB transition (code 127) is the worst code in most mismatch samples, as expected for a binary array. At ff the seven lower banks together move 127.02 Cu against bank 7's 128.00, which shows as the -0.017 LSB DNL of the nominal array at code 127 (-0.025 LSB in DIFF mode, where bank 7's inverted charge is 127.99 units). The cause of that 0.02 Cu was not investigated, because it is a twentieth of the DNL that MIM mismatch gives.

These runs use the parameters of each corner's nominal transistors. The offset after trim in mismatch samples, which the model does not draw, is recorded in the mismatch record and checked by the offset bench's eight samples in sign-off.

Planted fault
-------------

The fault array_select_swap (tests/faults/array_select_swap.patch) swaps sel3 and sel4 in the array's port list. It is aimed at the array bench, which measures the bank weights exactly as the model takes them, and fails its row array_weights (the largest magnitude of w_k - 2^k, at most 0.5 units). In the whole ``.ci/run`` on a clean clone on 2026-12-23 at commit 7b9c99d it gave these figures (array schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - w3, w4 without the fault
     - w3, w4 with the fault
     - weight_error_units with the fault
   * - typical
     - 7.9996, 15.9993
     - 15.9993, 7.9996
     - 8.0004
   * - slow
     - 8.0006, 15.9999
     - 15.9999, 8.0006
     - 7.9999
   * - fast
     - 8.0036, 16.0060
     - 16.0060, 8.0036
     - 8.0060

Logic bench
-----------

The SAR's Icarus testbench (``make sar``) drives cmp from the model at typical. ``benches/model_typical.json`` is the parameters file written by ``make model CORNER=tt`` in the run above, as its source field says. ``dricap/sarbench.py`` reads it and writes the bank charges, the offset at 27 C 1.8 V, the settling residual and a list of stimuli with the model's code for each into build/sar/. The stimuli are the centre of every code and 200 fixed-seed values within 1 fF of a transition, each kept at least 0.01 fF of charge from every decision threshold so that Verilog's and Python's arithmetic cannot break a tie differently. A second section of the file holds the differential mode's parameters (bank 7's inverted charge, e, r_d and q_d at 27 C 1.8 V) and pairs of C1 and C2 with the model's code: the centre of every code in C1 - C2 at C1 + C2 = 6.4 pF, and 100 fixed-seed pairs within 1 fF of a transition at common modes from 0.5 to 6 pF, kept clear of the thresholds in the same way. A parameters file without the mode stops the bench. The testbench decides each trial from the sel lines as the model does, with the differential equation in the second section, and checks every conversion against the model's code. With the model at typical (make sar at commit 6dc341e's parameters) it checked 813 conversions, 457 in single mode and 356 in DIFF mode, with no failure and no unknown output. In the whole run at commit 1937acb, before the differential mode, the planted fault sar_keeps_rejected_bit made the bench report 912 failed checks, so logic_bench failed as it must.
