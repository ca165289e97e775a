Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked cases by hand against the Dricap specification and the architecture, and reported only faults that they could show with a failing case. Nothing was simulated in the review. A second reading of the plan added case 10. Each row gives the fix now in the design and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Bank drivers written as NAND(sel, drv) hold every plate at VDD in ph1, so the selected bank falls together with EXC in ph2. At Cs = 75.3 Cu the transfer is -9.15 pC instead of +2.37 pC, every trial bit is kept and the code is 255 for any sensor.
     - fails function
     - Each bank is driven by AND(sel, drv), a NAND followed by an inverting driver, so plates rest at VSS in ph1 and rise in ph2.
     - conversion bench at typical (row function_typical); the trim search must end on an interior code
   * - 2
     - Settling at slow was sized with nominal capacitors. A unit is 29.5 fF at cap high, the load is 9.1 pF, vint first kicks 0.34 V the wrong way and travels 0.68 V, and bias currents fall to 0.58 to 0.70 of typical. At a 55 degree margin the case takes 610 to 760 ns.
     - fails settling
     - The integrator is sized at slow with the cap-high load and the full travel: gm1 of 440 uS or more, 46 uA of slew current or more, about 65 degrees at the settling case, about 470 ns in all.
     - settling bench at slow; loop bench at every corner
   * - 3
     - A non-overlap delay made from the bias current into a MIM capacitor grows to 380 to 460 ns at slow, so ph2 lasts 540 to 620 ns, less than the 600 ns that the settling row allows. The settling bench holds ph2 for 5 us and cannot see this.
     - margin below zero at slow
     - Each delay is an RC product of res_high_po and MIM that trips at a fixed fraction of VDD, 200 to 310 ns over corners.
     - phases bench at every corner (project row ph2_length, 600 ns or more)
   * - 4
     - The loop is fastest at Cs = 0 (beta 0.63) and in reset, where the switch resistance adds 13 to 20 degrees of lag. A loop with 55 degrees at the settling case has about 44 there.
     - margin, locked row still passes
     - The margin is held at 55 degrees or more at Cs = 0 in transfer and in reset, with the switch in the loop.
     - loop bench (project rows margin_cs0 and margin_reset)
   * - 5
     - A trim step stated in fF tracks VDD. A 4.5 fF step at 1.8 V reads 5.0 fF at 1.62 V, so a design meeting an fF tolerance would leave 6.7 fF of a 60 fF raw offset at 1.62 V.
     - minor, steers the design
     - The trim step and the raw offset are both specified in mV at vint.
     - offset bench at every corner and sample, worst of five conditions
   * - 6
     - At slow the beta multiplier cannot conduct until VDD reaches about 1.39 V, 8.6 us into the 10 us ramp, and the plan allowed start-up up to 10 us after the ramp.
     - margin at zero
     - The start is budgeted within 5 us of the end of the ramp at every corner.
     - startup bench at every corner, and the crossing runs
   * - 7
     - At cap low the unit is 21.1 fF and the input range is 255.5 Cu = 5.40 pF, so a 6.0 pF sensor reads 255. No locked row sees it, because the benches set sensors in units of Cu.
     - the specification's code error row fails at 6.0 pF at the fast corner; listed as unmet
     - None in the circuit. A fixed 25 fF step at typical and a MIM unit that moves from -16% to +18% cannot give 6.375 pF at cap low. The datasheet gives the range at each corner from the simulated array.
     - conversion bench prints array_pf and range_pf at each corner
   * - 8
     - Running every combination of -40/125 C and 1.62/1.98 V as separate offset points repeats the same trim 44 times.
     - CI load
     - One offset run for each corner and sample trims once and bisects five conditions in the same ngspice process.
     - offset bench; CI wall time is recorded with each landing
   * - 9
     - At slow and Cs = 0 the first kick takes vint to about 1.40 V, above the 1.25 V top of the output swing.
     - minor
     - None needed for the sign of the decision. The output must recover within ph1.
     - settling bench runs Cs = 0 and prints recovery_ff (project row recovery)
   * - 10
     - The production trim uses a fixed 3.2 pF kit capacitor, but a trim that centres the 127/128 transition on it works only when the kit capacitor equals 128 Cu of the part. A cap-high part (Cu = 29.5 fF) has its transition at 3.776 pF, 576 fF away, beyond the +-70 fF trim range. A part with Cu only 1% high trims to a point 32 fF wrong.
     - fails offset on a tester
     - The trim decides on zero charge. The hold pin keeps drv low, so EXC and every bit plate stay still while the kit capacitor is connected, and the decision sees only the comparator and integrator offsets, whatever Cu is. The same procedure runs in every bench that trims.
     - conversion, offset and make trim all trim this way; the offset bench measures what remains at the 127/128 transition

Cases 11 to 15 come from a review of the planned trim on the latch and of the drawn core, and case 16 from a 32-sample offset run of the previous design. Cases 17 and 18 come from a review of the sampled reference that answers case 16.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - A trim inside the StrongARM latch made of extra width, switched capacitance or current into the drain nodes moves its step by 20% or more over temperature and supply, so a 3-sigma part keeps about 15 fF after trim.
     - fails offset for a 3-sigma part
     - The trim is an auxiliary pair in the latch at the main pair's length, its gates driven from a current DAC into res_high_po strings that hang from VDD. The pair's weight rises steeply with its gate common mode against the main pair's, so the strings are fed bias current less a near-flat share, and drop a little more than the preamp loads when hot. The step then holds within +6.3%, +6.5% and +8.8% at tt, ss and ff on the extracted core.
     - comparator bench prints trim_step_mv and trim_range_mv (project row trim_range); make trimstep records the 15 figures
   * - 12
     - The trim search ends at the lowest code that decides 0, so the residual lies between 0 and one whole step, always of one sign.
     - margin, about 2 fF
     - While HOLD is high the fixed DAC unit is dumped to VDD, which raises the threshold by half a step, so the same search rounds to the nearest code.
     - comparator bench prints hold_step_ratio (project row hold_half_step, 0.4 to 0.6); offset bench; make trim
   * - 13
     - The latch's inner nodes hold about 9 fF each, so 0.1 fF of routing asymmetry moves the offset by 6 to 11 fF and drifts with supply.
     - fails offset at about 0.25 fF of asymmetry
     - The latch is drawn mirror-symmetric with mirrored routes for drain_a/b and latch_a/b. The offset at code 16 on the extracted core is compared with the schematic.
     - comparator bench on the extracted core against the schematic, recorded in the design notes
   * - 14
     - A bench that declares its figures as 0 before measuring them prints 0 when a probe or a measure fails, and resolve_ns = 0 passes its row.
     - a row can pass unmeasured
     - No figure is given a value before its measure. A failed measure or a missing vector leaves the figure unprinted, and the row fails as unmeasured. Probes inside the core use port names, which survive extraction.
     - tests/test_missing_probe.py runs copies of the comparator bench with a probe renamed
   * - 15
     - A planted fault that swaps array select lines 0 and 1 gives code errors within one step at the five bench values, so it is not caught.
     - the fault would not be caught
     - Lines 3 and 4 are swapped instead, at the array's own port list, so the conversion bench's bank weights see the swap as well as its codes.
     - fault array_select_swap, which must fail code_error at every corner; the conversion bench prints w3 and w4 (about 16 and 8 under the fault), and tests/test_blocks.py checks that the two weights trade places
   * - 16
     - Offset after trim over 32 samples of the previous design: mean +3.3 fF, sigma 4.2 fF, mean + 3 sigma 16 fF against 12.5 fF. The comparator compared vint with VREF and so saw the integrator's own offset (raw sigma 22.4 fF), and the trim step drifted against it.
     - fails offset_after_trim_mismatch for a 3-sigma part
     - The comparator compares vint with its own reset level, held on 1 pF through a sample switch with a half-size dummy, so the integrator's offset cancels and the trim corrects only the comparator's. Over 32 samples the offset after trim now has a sigma of 4.25 fF and lies within -11.87 to +7.37 fF, but mean - 3 sigma is -12.93 fF, so the 3-sigma aim stays open (the comparator's own offset is larger than planned, and the correction drifts at 125 C and 1.62 V).
     - make mismatch (32 samples, recorded in the mismatch record); offset rows at every corner and sample
   * - 17
     - A sample switch that opens a few ns after the reset switch keeps part of the reset switch's injection that the loop has not yet removed.
     - margin, about 1.8 fF
     - The phase generator has its own `sample` output, an RC delay that opens the switch about 145 ns after ph1 falls and tracks the ph2 delay. The slow-transistor, fast-passive crossing first left only 64 ns before drv, and the delay capacitor was cut to 0.55 of the ph2 delay's.
     - phases bench prints sample_delay_ns and sample_lead_ns at every corner (project row sample_lead, 70 ns or more) and at the crossings
   * - 18
     - .noise needs a DC path at the held node, and with the sample switch closed the integrator's and VREF's noise cancel between the preamp inputs, so the estimate reads low.
     - an estimate that reads low
     - The noise bench freezes the held node with a DC-only path in transfer, and adds the noise of the held reset level and of the reset switch on Cf as powers. Its figure is an estimate and says so.
     - noise bench at typical (locked row), and at the crossings

Cases 19 to 26 come from a reading of the signed-off design, with a sensitivity deck for each comparator device, the benches' measurements and documents, and the logs of a whole CI run. Cases 27 to 31 come from a reading of the planned offset, CI and differential changes. Case 21 stays on the pending list under its own key.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 19
     - The comparator's raw offset has a sigma of 1.84 mV at its input, worst of five conditions, twice the planned 0.9 mV, so the 5-bit trim reaches only 2.4 to 3.3 sigma. About 1.3 mV of it is not explained by the comparator's devices.
     - fails offset after trim beyond about 3 sigma
     - The contribution study traced the whole spread to the preamp pair (68% of the variance), the latch input, nmos cross and trim pairs, and the loads, and found what the device sum missed: the held node's division of the input and nfet_01v8's geometry terms. The pair went to eight times its area, the latch pairs and loads to four times, the gain from 6.4 to 8.0, and the hold capacitor to 4 pF.
     - make contributions (design notes, Offset contributions); make mismatch at typical and slow, with the raw sigma in mV and the reach in sigma at tt, ss and ff (Offset over mismatch): at commit b77fd37 raw sigma 0.841 mV at tt and 0.844 mV at ss, reach 6.1, 5.0 and 7.2 sigma at tt, ss and ff, mean +- 3 sigma after trim -8.90 to +9.64 fF at typical and -7.53 to +11.00 fF at slow (0.736 and 0.734 mV at 50326bc, before the three-bar cascode string)
   * - 20
     - The production trim takes one decision a bit while the decision noise is 2.1 to 2.7 fF against a 2.9 fF step, so the residual spreads about 2.5 fF where a silent transient shows 0.96 fF.
     - fails offset after trim for about 1% of parts
     - make trim decides each trial by a count over the 40 decisions of five HOLD conversions, and fails when they disagree in the silent transient. The model flips decisions with the total decision noise, latch included. The benches keep one decision a trial.
     - tests/test_counting.py and tests/test_cli.py; make trim-model (script model of the search); make noisy-trim, 16 noise seeds at typical with single decisions and with the count (Offset over mismatch, Trim with noise)
   * - 21
     - The trim correction grows 9.8% at 125 C and 1.62 V, and no bench runs a large correction at slow or fast.
     - margin
     - The resize shrinks the corrections, and make drift measures the correction at forced codes 2 and 30 against code 16 at the five offset conditions at tt, ss and ff. With the three-bar cascode string the correction still grows by +13.6 to +14.5% at 125 C and 1.62 V at every process (ff was +18.3 to +19.4% before it), against the +-10% budget, so the case stays open.
     - make drift (Trim correction at far codes); tests/test_drift.py; pending (review-case-21)
   * - 22
     - The preamp pair sits in one diffusion, so its two devices see different diffusion lengths, about 8 to 9 fF of systematic offset that no bench can see because the extraction writes no sa/sb.
     - spends about 3 trim codes
     - The pair is drawn as two rows of sixteen fingers, each the complement of the other, so each device has one finger at every position along the diffusion. The layout script computes each device's mean 1/(SA + L/2) + 1/(SB + L/2) from its own coordinates, 0.0977 per um for both.
     - tests/test_layout_stress.py (the drawn pair within 1%, the first AABBBBAA row refused)
   * - 23
     - Four measurements passed a broken input: settling read 0 ns for a flat vint, the comparator's threshold read as the window's edge when it lay outside, a phase margin of 270 degrees was accepted, and a negative supply current met its row.
     - a row can pass a broken circuit
     - Settling needs a step that leaves the band, the comparator bench decides both ends of its window and prints no threshold figure when they do not decide one each way, a margin outside 0 to 180 degrees is refused, and the supply current must be positive. The start-up figure is not printed when the bias never starts.
     - tests/test_measure.py (flat signal, margin out of range, known-answer and negative current), tests/test_missing_probe.py (threshold outside the window), tests/test_post.py (bias that never starts)
   * - 24
     - The README and datasheet credited their figures to runs at three commits, none of them the landed one, and the README's offset-before-trim row gave a worst of -4 fF beside a least of -19.62 fF.
     - a reader cannot trust a figure
     - The README, the datasheet and the model record take their sign-off figures from one whole run and name it once. The worst of a reported-only row is its value of largest magnitude. Past designs in the design notes are written as history.
     - the README's results line; tests/test_plots.py (worst of a row in either order)
   * - 25
     - The crossings record judged rows with limits typed again in its tests, a test restated the locked resolve limit, and a test reran signoff's planted SAR fault.
     - the project re-implements signoff's checks
     - The crossings record takes each row's verdict and text from signoff's report, and the tests hold the project's own code only.
     - tests/test_crossings.py (a report with failing rows, read in either order)
   * - 26
     - The whole CI took 56 to 67 min against the 30-minute aim, because the array-select fault reran three conversions on two cores and every transition search spent decisions on wide brackets and a floating-point end test.
     - every landing costs an hour
     - The array-select fault fails a row of the array bench, which measures the model's bank weights in seconds. Each transition search starts from a predicted point, widens only when a decision shows that the transition lies outside, and bisects on a grid for a count of decisions set by the bracket and the resolution. A decision alters only the sensor and pin sources, stops once cmp is valid, and runs with the tolerances that the simulator trial accepted.
     - the whole .ci/run on a clean clone, timed in the results of the README
   * - 27
     - Adding the latch noise to the locked noise figure would fail the noise row, and a separate offset bank for the differential mode would load SNS in single mode too.
     - fails the locked noise row
     - The locked figure stays the integrator's and preamp's. The noise testbench prints the latch's own noise and the total decision noise as figures of their own, and the model and the trim analysis use the total. The differential mode drives bank 7 by NAND(drv, NOT sel7) through a static mode select in place of a separate bank, so nothing is added to SNS.
     - noise testbench (noise_ff, latch_ff, decision_ff); the array bench's w7_inverted in row diff_drive; settling, loop and noise rows in single mode in the whole run
   * - 28
     - Five HOLD conversions a trial in every bench, and the differential conversions inside the conversion bench, would push the critical path of CI past its aim.
     - misses the CI aim
     - The benches trim with one decision a trial, which equals any majority in a silent transient. The differential conversions are a bench of their own (differential), and the differential offset and common mode another (diff_offset), so the conversion bench does not grow and the three run beside each other.
     - the trim search in dricap/search.py; the whole .ci/run timed, with its longest bench, in the README's results
   * - 29
     - A search with a fixed count of decisions inside a predicted bracket returns a value inside that bracket whatever the truth, so a sample at -13 fF searched in +-4 fF around its residual would read -5.5 fF and pass.
     - a locked row can pass with a wrong figure
     - A search returns a transition only when both ends of its final interval were decided, one each way. It widens from the prediction until a decision turns, and a search that cannot bracket within its limit prints nothing, so the row fails as unmeasured.
     - tests/test_search.py (a transition 14 fF outside the first step, both ends decided, a transition beyond the limit)
   * - 30
     - HOLD moves one trim gate only, while the code sets that gate's operating point, so the hold shift runs from 0.28 to 0.66 of a step over codes 2 to 25 at tt.
     - margin
     - The fixed unit is split into two halves, and HOLD steers one from trimm to trimp, so both gates move equally. The comparator testbench prints HOLD's shift against the step to the next code at codes 1, 16 and 30.
     - rows hold_half_step, hold_half_step_code1 and hold_half_step_code30 at every corner
   * - 31
     - Differential rows written in pF fail at cap low, where the range is -2.70 to +2.69 pF.
     - a project row fails as written
     - The differential benches set every pair in units of Cu at the corner (differences of -119.7 to +119.9 Cu at C1 + C2 = 256 Cu), and the datasheet gives the range at each cap corner from the differential bench's Cu.
     - row diff_code_error at every corner; tests/test_differential.py (every bench pair within 0 to 6.4 pF at the three cap corners)
