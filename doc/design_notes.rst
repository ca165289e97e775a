Design notes
============

Each entry is a failure met while designing, with its cause and the fix that is now in the design.

Bias
----

A weak always-on pull-up (pfet_01v8, w = 0.42 um, l = 20 um) stopped the run at ss, because the model fails its parameter check ("Pclm is not positive") at that length. It would also have drawn about 1 uA. The start-up now uses xms1, which runs from vbp with its gate on vbn and is cut off once the core conducts.

An lvt PMOS mirror let the core start with the start-up cut at ff and 125 C. Subthreshold leakage lifted vbn to 0.25 V during the ramp. A leakage shunt kept it off but took 35% of the current at fast. The mirror and the outputs are now regular-Vt pfet_01v8, so a dead start-up stays dead at every corner and the planted fault is seen.

With the regular-Vt mirror the first start-up circuit hung half-on (vbn at 0.3 V with no output current at slow, 83 nA at fast), because xms3 fed vbp into vbn. xms3 now pulls vbp to vss, and xms2 is stronger than xms1, so no half-on state is left.

Phases
------

The non-overlap delay was 345 ns at slow. A regular-Vt trip inverter with l = 2 um switches in subthreshold at ss, -40 C and 1.62 V and added 48 ns. The trip inverter is now an nfet_01v8 against a pfet_01v8_lvt, which trips near 0.40 VDD, rises to 0.43 VDD at slow and falls to 0.375 VDD at fast. This moves against the RC spread and cuts it from +20/-17% to +14/-11%.

ngspice's meas prints each result as "name = value", which the sign-off reads as a figure. The phases bench sends every meas to /dev/null and echoes only its figures.

Integrator
----------

With the reset switch open the summing node has no DC path, and the loop bench's operating point put vint at a rail, so the loop gain read -38 dB. The loop and noise benches now close the loop at DC with a 1e9 H inductor from vint to sns, which is open at every analysed frequency.

The folding sources were first one 80 um device mirrored from a 5 um reference, which gave 35 uA instead of 46 uA at slow. The kit's width-dependent threshold and binning, and 1.2 V against 0.3 V across the two devices, caused it. The sources are now 16 copies of the reference device, and the reference is cascoded at the same current density.

lvt PMOS cascodes at l = 0.35 um have an intrinsic gain of about 12, which left the loop gain at 47 dB. They are now 40/1, which gives 59 dB. The longer cascode then left only 0.09 V across the folding sources at slow, so the cascode gate diode was narrowed to 0.42/1.

With 10 pF on vref behind the bench's 10 kOhm, the kick from the input devices of the OTA and the preamp decayed over 100 ns. The loop multiplies a vref error by about 2.1, so settling at slow took 513 ns. The decoupling is now 4.95 pF, and settling at slow takes 296 ns.

Comparator
----------

The NAND SR latch loaded the two StrongARM outputs differently with the held state, so a 1 mV decision followed the previous one. Each latch output now drives an inverter of its own, so both sides see the same load during precharge.

The latch kicked about 3 mV back into inp. The preamp pair now has cascodes. A cascode gate at VDD left them in triode at fast, so the gate is taken from a resistor replica of the load drop.

With the trim switches on the preamp outputs, the uneven switch network turned the latch kick into a 2 mV dynamic offset and wrong decisions at fast. The trim current is now injected at the cascode sources.

The precharge kicked the preamp outputs by 0.5 to 1.1 mV at fast. Weak precharge devices and 35 fF of MIM on each preamp output bring it to 0.23 mV.

The raw offset sigma was 2.1 mV at the input. The preamp pair was made 60/1.5 and the latch input pair 8/0.3, which gave 0.88 mV in the comparator bench alone (20 seeds at typical, 27 C). In the whole macro the comparator's raw offset later measured 1.84 mV at its input, worst of the five offset conditions, and the part of it that no device explains is still open.

With 0.42/7.5 trim current sources the trim step rose 14% at 125 C. Sources of 0.84/15, at the same W/L, track the pair's gm within -3% and +10% over the process corners.

Comparator with a sampled reference
-----------------------------------

The preamp compared vint with VREF, so it saw the integrator's own offset, and the trim had to correct up to 45 fF with a step that moved against that offset over temperature (32 samples: mean + 3 sigma of 16 fF after trim). The preamp's reference input now holds vint's own reset level on 1 pF of MIM through an nfet_01v8_lvt sample switch with a half-size dummy. The switch opens on the phase generator's new `sample` output, an RC delay of res_high_po and MIM from ph1 falling, at 0.6 of the ph2 delay's capacitance, so it tracks the non-overlap. The crossing of slow transistors with fast passives (ss, -40 C, 1.62 V, res and cap low) shortens the non-overlap to 171 ns, and with the sample delay at 0.6 of the ph2 delay's capacitance the switch opened only 64 ns before drv (make crossings, schematic). The capacitor is now 0.55 of it. The phases bench gives 143 ns after ph1 and 107 ns before drv at typical, 164 and 121 ns at slow, 128 and 96 ns at fast, and 99 and 72 ns at that crossing (schematic, signoff sim of the phases bench).

The first trim search with the sampled reference stopped with "RHS invalid" on its search variables. The deck destroys each transient's vectors between trials, and variables first set after an analysis lived in that analysis's plot. The search state is now declared before the first analysis, in the constant plot, and no figure is declared there.

The comparator bench bisected its threshold over +-8 mV. At 125 C the range from code 0 to 31 read exactly 16 mV, the window's width, so the steps recorded there were clipped. The window is now +-16 mV with 15 trials.

Trim on the latch
-----------------

The trim is an auxiliary pair in the StrongARM latch beside the main pair, at the same length, with its gates on two res_high_po strings of 128 kOhm from VDD. A current DAC of 56 nA units steers one unit from one string to the other for each code. A fixed unit on trimm balances code 16, and HOLD dumps it into VDD, which raises the threshold by half a step, so the zero-charge search rounds to the nearest code. The comparator bench gave a hold shift of 0.50 to 0.51 steps at the three corners.

The step in mV at the comparator input must hold within +-10% over temperature and supply at each process. With the strings' common-mode drop made equal to the preamp loads' drop, from bias-current sinks, it did not. Each attempt below is from the comparator bench at tt (schematic, signoff sim with --at), with the step against its value at 27 C and 1.8 V:

.. list-table::
   :header-rows: 1

   * - Attempt
     - -40 C
     - 125 C
   * - Trim pair 1 um wide against a single 8 um main pair, common-mode sinks from the bias
     - -10.4%
     - +20.0%
   * - Trim pair 0.6 um wide
     - -5.2% to -8.4%
     - +10.9% to +20.2%
   * - Main pair as four 2 um fingers and the trim pair as one more finger, strings below a shared 147 kOhm
     - -19%
     - +35%
   * - As above, trim nodes loaded like the preamp outputs so that both pairs see the same kick
     - -22%
     - +39%
   * - Trim pair 0.6 um, DAC units from a reference with a near-flat share
     - -6.7% to -9.1%
     - +12.4% to +22.6%
   * - Trim pair 0.8 um, trim strings of res_generic_po (tc1 0.89e-3 against 0.51e-3), 1.8 V only
     - -5.5%
     - +10.7%
   * - Trim pair 0.8 um, common-mode sinks of 1.25 times the bias share less a quarter of a near-flat current
     - -2.4% to -5.8%
     - +8.3% to +15.8%
   * - As above with 1.5 times the bias share less half of the near-flat current (the design, later with 0.55 of it)
     - -1.0% to +4.1%
     - +0.4% to +7.4%

The cause lies in the latch. With an ideal, temperature-flat 3.5 mV a code on the trim pair and its common mode held still, the step moved by -37% and +41%. Moving the strings' common mode by +0.14 V doubled the step, and -0.27 V cut it fifteen-fold, so the trim pair's weight against the main pair rises by about e for every 100 mV of its gates against the main pair's. With equal drops both follow the bias current's I·R, and the step followed it (+24% at 125 C) against the preamp gain (+6%). A near-flat share in the DAC units broke the common-mode tracking and gained nothing. Strings of a resistor with a larger temperature coefficient came close, but the step would then rest on the ratio of two sheet resistances that vary independently, and a 10% difference moves it by about 40%.

The design now feeds each string 2.5 uA of bias current less 0.9 uA of a near-flat current, the gate voltage of a diode-connected nfet over 1.1 MOhm of res_high_po. At 27 C the strings drop as much as the loads, when hot about 14 mV more and when cold about 10 mV less, which lowers the trim pair's weight as the bias current rises. The near-flat branch and the larger sinks add about 4.5 uA, so the comparator draws about 30 uA against its 25 uA budget. The trim pair is 0.9 um wide so that the range from code 0 to 31 covers +-35 fF at 1.8 V at the slow corner.

Trim step in mV at the comparator input, from ``make trimstep`` on 2026-12-22 at commit 87427e4. The
comparator testbench is simulated from the extracted layout of comparator_core and the schematics of
the other blocks, at each process with the passives of its sign-off corner (tt typical, ss high, ff
low). The last row gives each process's largest change from its own step at 27 C and 1.8 V, which
the Dricap architecture (Blocks and budgets) holds within +-10%.

==============  =====  =====  =====
Condition       tt     ss     ff
==============  =====  =====  =====
27 C, 1.8 V     0.345  0.299  0.394
-40 C, 1.62 V   0.357  0.298  0.413
-40 C, 1.98 V   0.341  0.291  0.390
125 C, 1.62 V   0.367  0.318  0.428
125 C, 1.98 V   0.345  0.301  0.391
Largest change  +6.3%  +6.5%  +8.8%
==============  =====  =====  =====

* tt: largest change +6.3%, within the +-10% budget
* ss: largest change +6.5%, within the +-10% budget
* ff: largest change +8.8%, within the +-10% budget

Comparator core layout
----------------------

The core (preamp pair, cascodes, loads, sample switch with its dummy, and the latch with its trim pair) is drawn by layout/comparator_core.py, mirror-symmetric about one axis. The preamp pair is two rows of sixteen 15 um fingers with a dummy at each end, AABBBBAAAABBBBAA over its complement, with a substrate tap between the rows (the first core had one row, dummy AABBBBAA dummy, at a quarter of the area). The bias mirror, the preamp tail, the cascode gate string, the trim strings and DAC, the 4 pF hold capacitor, the preamp output capacitors, the SR latch and the buffers stay in the wrapper. The core is 8244 um2.

In the first drawn core, at the first sizes, the comparator bench read an offset at code 16, without mismatch, 0.20 mV above the schematic at typical and 0.29 mV at slow. The strobe's precharge bus ran across the middle of the latch on met2, and the two cross-coupling wires sit at different heights, so latch_a coupled 0.383 fF to the strobe and latch_b 0.318 fF. With that pair of capacitors made equal in a copy of the extracted netlist the shift was gone. The bus is now two halves that stop short of the latch, each fed from its own strap.

.. list-table:: Offset at trim code 16 without mismatch, comparator bench (signoff sim), mV
   :header-rows: 1

   * - Corner
     - Schematic
     - Extracted, first layout
     - Extracted, split strobe bus
   * - typical
     - -0.077
     - +0.125
     - -0.054
   * - slow
     - -0.042
     - +0.250
     - -0.029
   * - fast
     - -0.204
     - -0.128
     - -0.230

Offset margin over mismatch
---------------------------

The 32-sample offset run at typical on the drawn core (make mismatch, the mismatch record) gives offset after trim with a mean of -0.18 fF and a sigma of 4.25 fF, every sample within -11.87 to +7.37 fF, against +3.3 and 4.2 fF for the previous design. The rounding of the trim brings the residual at 27 C and 1.8 V to a sigma of 0.96 fF. Mean - 3 sigma is -12.93 fF, which misses the aim of +-12.5 fF by 0.43 fF. The condition that holds it back is 125 C and 1.62 V, where the trim correction grows by 9.8% and the offset at code 16 drifts with a sigma of 2.39 fF. The comparator's own offset before trim has a sigma of 15.4 fF, about 1.8 mV at its input, twice the 0.9 mV that the architecture expected, so the corrections are larger than planned.

Whole macro
-----------

In the first whole-macro runs the comparator decided correctly after the first transfer and wrongly after the second, with 85 mV at its input. With ngspice's default trapezoidal integration and the large steps taken during the hold period, the strobe edge rang between 1.5 and 1.9 V and the SR latch flipped before the strobe rose. The macro benches now use Gear integration, which decides every case correctly.

Offset searches: decisions not monotonic in the sensor
------------------------------------------------------

The first offset runs with mismatch stopped with the MSB decision falling as the sensor grew, and without mismatch the offset wandered by 8 fF between conditions. One step of sensor, 1 fF, is 0.12 mV at vint. ngspice's default tolerances allow about 0.9 mV there (reltol 1e-3) and 10 fC of charge (chgtol 1e-14), so the integrated charge was only as good as the time steps that happened to be taken. A sweep of 2 fF steps at -40 C and 1.98 V decided 0, 1, 0, 1, 0 across 8 fF at the default tolerances and changed once at reltol 1e-4 with chgtol 1e-16, as it did at 1e-5 and 1e-17. The whole-macro decks now use reltol 1e-4 and chgtol 1e-16; a decision costs about 5 s instead of 3.5 s.

Offset before trim larger than the comparator's share
-----------------------------------------------------

In the first whole-macro design the comparator compared vint with VREF. The comparator alone had 0.88 mV of raw offset sigma at its input, about 7 fF at 1.8 V, but the whole macro's offset before trim spread from -31 to 29 fF over the eight fixed-seed samples at typical (sigma 23.5 fF), because the integrator's own input offset reached vint unchanged: in reset the OTA followed vref plus its offset. The trim removed both at once, and after trim the eight samples lay within -4.5 to 8.5 fF at the five conditions. The drift of that larger correction later held back the offset margin over mismatch, and the comparator now compares vint with its own sampled reset level (see Comparator with a sampled reference), so the trim corrects only the comparator's offset.

The SAR runs once per process
-----------------------------

The conversion bench stopped at its second conversion with "DONE did not rise": Icarus printed "This VVP simulation has already run and can not be reused". Icarus keeps its state in the library that d_cosim loads, so one process can run one VVP simulation, and a search by alterparam and reset cannot rerun it. Every deck that holds the SAR (each decision of the trim and offset searches, and each conversion) is now loaded once in the bench's ngspice session and run in a forked copy of that session, whose parent never starts the SAR. The searches keep one loaded circuit, one set of models and the sample's mismatch, and each run starts the SAR afresh. The child at first set its values with alterparam and reset, which re-parses the circuit for about 1 s; it now alters the sensor capacitor and the trim and hold sources in place (see CI time).

Model linearity from a sweep
----------------------------

The first linearity of the model swept the input in steps of 0.001 Cu and took each code's width from the number of points that read it. With the nominal array every DNL then read 0 or +-0.001 LSB in a regular pattern, which was the sweep's own quantisation and not the array's. The transitions are now found by bisection of the noiseless model, which is valid because every decision rises with the input, so the code never falls as the input rises. The DNL of the nominal array at typical is now +0.005 LSB at most, at the major transitions.

CI time
-------

The whole CI run took 56 to 67 minutes. The array-select fault reran three conversions on the two cores that signoff gives a fault, and every transition search opened a window of +-16 fF (+-4 fF after the first condition), decided both of its ends, and bisected until a floating-point width test passed, which cost one decision more in 40 to 65% of searches. A decision also re-parsed the circuit after alterparam and reset, and simulated to 2.95 us although cmp is valid about 20 ns after the strobe at 2 us.

The fault now fails a row of the array bench (array_weights, the worst bank weight against its binary value), which runs in seconds. A transition search starts at a predicted point and steps away from it in the direction the decision points, doubling the step until the decision turns, and then bisects on a grid of the resolution for exactly ceil(log2(n)) decisions, where n is the bracket's width in grid steps. Both ends of the final interval were decided, one each way, and a transition beyond the search limit prints nothing. The offset bench predicts the trimmed transition at 27 C and 1.8 V at 128 units (the trim leaves it within half a step), each other condition's at that one, and each condition's transition at code 16 from the trimmed one plus the last correction measured, scaled by the supply because a correction constant in mV at vint is worth Cf/VDD in fF. A decision alters the sensor capacitor and the trim and hold sources in place, with no re-parse, reads cmp at 2.1 us, and stops at 2.15 us. A conversion takes START at the first CLK fall, so it ends 2 us earlier, and its current is averaged over the same 16 us.

On mismatch sample 4 at typical (trim code 10, the largest correction of the eight) the offset bench's searches gave the same ten offsets with alter as with alterparam and reset: -0.25, +1.00, +2.00, -4.00 and -2.00 fF trimmed and +15.40, +18.40, +15.65, +14.90 and +13.15 fF at code 16, in 55 decisions, and alter took 11% less CPU (429 s against 482 s). The search then still predicted code 16 from the last correction without scaling it by the supply. With the scaling, and at chgtol 1e-15, the same sample took 48 decisions and about 5 minutes, and the whole CI run at commit 7b9c99d took 16 min 13 s on 8 cores (the README's results).

Simulator settings were tried outside CI with ``make tolerances`` on 2026-12-23 (schematic blocks, extracted core, no mismatch). At tt, ss and ff with the sign-off passives, each setting trimmed, found the 127/128 transition at the offset bench's five conditions to 2/128 fF, and converted the five sensor values at the corner's own temperature and supply. A setting was accepted only where every transition moved by less than 0.1 fF against chgtol 1e-16 and every code stayed the same.

The largest move of a transition at each process is in fF.

========================  =========  =========  =========  =====  ===============  =========
Setting                   tt         ss         ff         Codes  CPU a decision   Result
========================  =========  =========  =========  =====  ===============  =========
chgtol 1e-16, step 2 ns   reference  reference  reference  same   7.8 to 8.0 s     reference
chgtol 1e-16, step 10 ns  0.109      0.031      0.031      same   7.3 to 7.4 s     rejected
chgtol 1e-15, step 2 ns   0.063      0.078      0.031      same   5.8 to 5.9 s     accepted
chgtol 1e-15, step 10 ns  0.234      0.094      0.063      same   5.1 to 5.2 s     rejected
========================  =========  =========  =========  =====  ===============  =========

The whole-macro decks now run at chgtol 1e-15 with the 2 ns maximum step. A conversion costs 44 s of CPU against 58 s. The CPU figures were taken with six runs sharing the machine.

The resized comparator doubled the macro's simulation times, and the whole CI run at commit
47a0fa6 took 37 min 23 s with other runs on the machine (25.5 min when it landed). Three things ran
in turn that need not: the unit tests, the core's configuration and the macro's. The core's
configuration ran the whole comparator bench, ten bisected thresholds at three corners (about six
minutes a corner), only for the decision time; the macro's configuration ran the same bench again
for its trim rows, and listed it after the offset bench, so its three runs waited behind the eight
offset samples and started last.

The comparator decks now share one fixture (benches/comparator_fixture.spice: the circuit and the
transient of three decisions). benches/resolve.sp is the fixture alone and gives the decision time,
gain, kickback and current in about 35 s; the core's configuration runs it. benches/comparator.sp
adds the threshold search, and the macro's configuration runs it. ``make test`` runs the unit tests
and both configurations side by side (``make -j3 --output-sync=target``). The macro's configuration
now lists the comparator bench after the conversion bench, but that does not set the order of the
runs: in the run at b12bb72 signoff started the comparator bench's three corners after the
conversion bench had ended (at about 9 minutes) and they ran to the end (about 5.5 minutes each),
so the comparator bench is the tail of the run and the conversion bench its longest single run
(8.5 to 10 minutes a corner).

The first whole run side by side failed the three flow rows: the stock OpenROAD flow's make took
the job server and output sync that ``make -j3`` hands down in MAKEFLAGS, ran its steps in parallel
and raced its own floorplan step ("No rule to make target 2_1_floorplan.sdc"). dricap/flow.py now
runs the flow's make without the make variables of its caller (tests/test_flow.py), and the flow
passed when run under MAKEFLAGS of -j3.

The whole run on a clean clone of commit 1937acb with an empty HOME, with nothing else on the
machine, took 14 min 32 s on 8 cores: the core's configuration 34 s of spec check, the macro's
861 s of spec check and 7 s of faults, and the unit tests 4 min 10 s beside them. Both
configurations ended in SIGNOFF PASS.
Whole runs at commits b12bb72 and a4bc691, with the same circuits, took 15 min 12 s and 15 min 58 s
and gave the same figure in every row.

The first whole run with the differential mode (commit 7f7c0de) passed both configurations but
took 38 min 41 s. signoff queues the benches in the order of the rows that read them, the locked
rows first, so the differential benches started 20 minutes in, behind the eight offset samples and
the comparator bench's threshold search, and the differential bench then spent 7 to 9 minutes of
its own on the conversion bench's model fit, mostly the noise deck (4.5 to 7 minutes at typical
and fast). The macro's configuration now runs the fixture alone (benches/resolve.sp) as its
comparator bench for the locked decision-time row and the threshold search as a bench of its own,
comparator_trim, and lists the differential rows first among its own rows. The differential
bench's model takes only what the mode's agreement uses (the bank weights, bank 7's inverted
charge, EXCN's ratio, q_d and r_d) and leaves the single mode's offset, trim step and noise to the
conversion bench. The whole run at commit 2619350 on a clean clone, with nothing else on the
machine, then took 26 min 54 s on 8 cores, and both configurations ended in SIGNOFF PASS. The
run at 738ed5f took 24 min 25 s, and that at 089bfa0 22 min 10 s, with the same figure in every row.

.ci/run installed the Python packages with pip into the python3 that came first on PATH. Debian's
own python3 refuses such installs (externally-managed-environment), so with the system's PATH the
run would have stopped before its first test. The Makefile now builds its own environment,
build/venv, from requirements.txt on first use, and puts its bin/ first on PATH in every recipe,
so the benches that signoff starts as python3 run in it; .ci/run builds it with ``make venv``. The
first whole run in it failed six unit tests and stopped five at set-up: the layout tests import klayout, which the old
python3 had from an earlier install, and make run and make trim built the environment before
checking their arguments, so a bad argument left build/ behind. klayout is now in
requirements.txt, and the check is dricap/arguments.py, which needs the standard library alone and
which make runs with the base python3 before it builds anything.

Comparator bench: a low decision below 0 V
-------------------------------------------

When the comparator bench was made to decide both ends of its threshold window before bisecting, it marked a failed measure by a negative decision. At the cold crossing of slow transistors and fast passives (make crossings) a low cmp read -6.3e-11 V, so every end counted as undecided and no trim figure was printed. A failed measure now leaves -1 in place of the last value, and only a decision below -0.5 V counts as one.

Drift record: every cell unmeasured
-----------------------------------

The first drift record (commit 50326bc) printed "not measured" in every cell, while its two rows
failed with figures. The table read each correction by a row name from signoff's spec/values.csv,
but that file holds rows, not figures, and the bench printed its corrections under no row. The
record's configuration now has a reported-only row for each correction, and a unit test holds
every correction that the table reads to a row of the configuration with the figure that the bench
prints. The record was run again at commit b77fd37.

Offset contributions
--------------------

The raw offset at trim code 16 is split into the shares of the comparator's device groups by ``python3 -m dricap.contributions``, run from the root of a tree. The study drives the comparator as the comparator testbench does (sample, strobe, trim code 16, HOLD low) at tt, 27 C and 1.8 V, and finds the threshold at the comparator input by the testbench's own method. Both ends of a +-8 mV window about the nominal threshold are decided, one each way, and 11 bisection steps follow, which leaves a final interval of 7.8 uV. A window that does not hold the threshold is widened four times and searched again. Mismatch sample k is the kit's mismatch with MC_MM_SWITCH=1 and seed k. A group is varied alone by giving every other kit device of the comparator, and the testbench's bias generator and diode load, mult=1e12. Every device draws the same number in every run of sample k, so the runs of one seed can be added. Each of the 147 kit devices of the comparator lies in exactly one group, and the study stops on a device that lies in none or in two. The study writes its decks, logs and tables under build/contrib/, and a line to build/contrib/progress.txt as each group ends. A study stopped part way is taken up again with ``--resume``, which keeps a finished run only where its deck is unchanged to the byte, and ``--table`` writes the tables again from the recorded results.

The study first checks the kit. For each of the six device types the comparator uses (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, res_high_po and cap_mim_m3_1) the models that the corner header includes hold exactly one definition, which takes mult=1 and uses it only under the square root of the area that scales a draw. No device line inside passes a multiplier on, and the poly resistor's parasitic capacitors take a fixed m of their own. In these continuous models a transistor's only draw is its threshold shift (delvto). The oxide-thickness lines are commented out, and the per-device mismatch corner files with their toxe, voff and nfactor slopes are not loaded for these six types, so no such term acts. For nfet_01v8 the draw sits inside swx_vth, which delvto multiplies by three geometry terms in w and l. Its sigma is then 1.23 times the constant's at 8/0.3, 1.43 times at 2/0.3 and 1.80 times at 0.9/0.3. For the other three transistor types the draw is added after those terms. The resistor draws twice, on the body's sheet resistance (2.06% over the square root of w·l) and on the head's (6.3% over the square root of w), and the MIM capacitor once (0.47% over the square root of its area). With every device held the threshold did not move, with mismatch off and at seed 1 alike (-0.0742 mV, by the same decisions).

Every figure in this section is from that study on the landed design at commit 168edcf, with the schematic core (spice/comparator_core.spice) and the schematic wrapper. The Monte Carlo share of a group is the sample standard deviation (n - 1) of its threshold, and its error is the standard error of a sigma, sigma/sqrt(2(n - 1)). The fraction is of the reference's variance. The vth0-only share is the kit's threshold sigma of each device times its weight, added in quadrature, and the constant-only share uses the bare constant over the square root of w·l instead. The last column is the factor by which the group's share falls at four times its area, with transistors four times as wide at the same length, by the kit's own expression, and resistors and capacitors by the square root of the area. A share under 0.008 mV left every sample in the same final interval of the search.

======================================  =======  =======  ===========  ==========  ===============  ===========  ==============  ==================  =================
Group                                   Devices  Seeds    Sigma (mV)   Error (mV)  Mean shift (mV)  Of variance  vth0 only (mV)  Constant only (mV)  Factor at 4x area
======================================  =======  =======  ===========  ==========  ===============  ===========  ==============  ==================  =================
Preamp pair xm1/xm2                     2        1 to 32  1.105        0.140       +0.104           68.2%        0.932           0.932               0.500
Latch input pair xla/xlb                2        1 to 32  0.614        0.078       -0.035           21.1%        0.585           0.477               0.480
Latch nmos cross pair xna/xnb           2        1 to 32  0.445        0.057       +0.076           11.1%        0.398           0.278               0.428
Latch pmos cross pair xpa/xpb           2        1 to 32  0.046        0.006       +0.021           0.1%         0.038           0.038               0.500
Trim pair xta/xtb                       2        1 to 16  0.323        0.059       -0.062           5.8%         0.389           0.216               0.364
Precharge xra to xrd                    4        1 to 16  0.011        0.002       -0.001           0.0%         0.016           0.016               0.500
Preamp loads xr1*/xr2*                  8        1 to 16  0.253        0.046       +0.026           3.6%                                             0.500
Cascodes xc1/xc2                        2        1 to 16  0.038        0.007       +0.006           0.1%         0.039           0.039               0.500
Latch tail xlt                          1        1 to 16  under 0.008              +0.000           0%           0.000           0.000
Sample switch and dummy xsw/xsd         2        1 to 16  0.014        0.003       +0.000           0.0%         0.012           0.012               0.500
Preamp tail and bias mirror xmt/xmd     2        1 to 16  under 0.008              +0.000           0%           0.000           0.000
Cascode gate string xmg/xrg*            5        1 to 16  under 0.008              +0.000           0%
Trim strings xrtrim*                    16       1 to 16  0.022        0.004       +0.001           0.0%                                             0.500
Common-mode sinks xmcp/xmcm             2        1 to 16  0.192        0.035       +0.028           2.1%         0.198           0.189               0.480
Near-flat sources xfsp/xfsm, xfkp/xfkm  4        1 to 16  0.105        0.019       +0.009           0.6%         0.112           0.110               0.471
Near-flat generator xmx*/xmf1/xrf*      9        1 to 16  under 0.008              +0.000           0%
DAC units and switches xu*/xuf/xs*      44       1 to 16  0.028        0.005       +0.000           0.0%                                             0.363
Trim and hold inverters                 12       1 to 16  under 0.008              +0.000           0%
Latch buffers, SR latch, output buffer  20       1 to 16  0.014        0.003       -0.003           0.0%                                             0.399
Hold capacitor and other MIM            6        1 to 16  0.011        0.002       +0.004           0.0%                                             0.500
Root sum of squares                     147               1.421        0.117                        112.7%
Every device varying                    147      1 to 32  1.338        0.170       +0.162           100%
======================================  =======  =======  ===========  ==========  ===============  ===========  ==============  ==================  =================

The groups' root sum of squares (1.421 +- 0.117 mV) and the reference with every device varying (1.338 +- 0.170 mV) differ by -0.083 mV, against a sampling error of 0.206 mV. On seeds 1 to 16, which every group ran, the sum of the groups' own shifts gives the reference sample by sample, with a correlation of 0.9997 and a residual of -0.037 mV mean and 0.025 mV sigma. That residual is the part of the offset that does not add from group to group, and it is about the size of the mean shift of the latch pmos cross pair, whose effect is not linear in its draw. No share of the spread is left untraced.

The weights are the threshold's shift for a gate-source shift of +-2 mV in series with each device's gate, without mismatch, searched over +-4 mV in 12 steps (final interval 2 uV). The sigma columns give each device's own threshold sigma from the kit: as the schematic holds it, as the drawn fingers of the core give it, and from the constant alone.

===================  =============  ========  =======  =======  ===============  =============  ==================  ==========
Device               Type           W/L (um)  Fingers  Weight   Sigma vth0 (mV)  As drawn (mV)  Constant only (mV)  Share (mV)
===================  =============  ========  =======  =======  ===============  =============  ==================  ==========
comparator_core.xm1  nfet_01v8_lvt  60/1.5    4        -1.1460  0.575            0.575          0.575               0.659
comparator_core.xm2  nfet_01v8_lvt  60/1.5    4        +1.1460  0.575            0.575          0.575               0.659
comparator_core.xla  nfet_01v8      8/0.3     2        -0.1558  2.658            2.802          2.166               0.414
comparator_core.xlb  nfet_01v8      8/0.3     2        +0.1558  2.658            2.802          2.166               0.414
comparator_core.xna  nfet_01v8      2/0.3     1        -0.0454  6.204            6.204          4.333               0.282
comparator_core.xnb  nfet_01v8      2/0.3     1        +0.0454  6.204            6.204          4.333               0.282
comparator_core.xpa  pfet_01v8_lvt  2/0.5     1        +0.0024  10.890           10.890         10.890              0.027
comparator_core.xpb  pfet_01v8_lvt  2/0.5     1        -0.0024  10.890           10.890         10.890              0.027
comparator_core.xta  nfet_01v8      0.9/0.3   1        -0.0239  11.620           11.620         6.459               0.278
comparator_core.xtb  nfet_01v8      0.9/0.3   1        +0.0234  11.620           11.620         6.459               0.272
comparator_core.xra  pfet_01v8      0.42/0.3  1        -0.0005  16.497           16.497         16.497              0.008
comparator_core.xrb  pfet_01v8      0.42/0.3  1        +0.0005  16.497           16.497         16.497              0.008
comparator_core.xrc  pfet_01v8      0.42/0.3  1        -0.0005  16.497           16.497         16.497              0.008
comparator_core.xrd  pfet_01v8      0.42/0.3  1        +0.0005  16.497           16.497         16.497              0.008
comparator_core.xc1  nfet_01v8_lvt  10/0.5    2        -0.0112  2.440            2.440          2.440               0.027
comparator_core.xc2  nfet_01v8_lvt  10/0.5    2        +0.0112  2.440            2.440          2.440               0.027
comparator_core.xlt  nfet_01v8      4/0.15    2        +0.0000  6.890            7.925          4.333               0.000
comparator_core.xsd  nfet_01v8_lvt  1/0.15    1        +0.0005  14.087           14.087         14.087              0.007
comparator_core.xsw  nfet_01v8_lvt  2/0.15    1        -0.0010  9.961            9.961          9.961               0.010
comparator.xmd       nfet_01v8      10/2      1        -0.0005  0.762            0.762          0.750               0.000
comparator.xmt       nfet_01v8      40/2      1        +0.0000  0.373            0.373          0.375               0.000
comparator.xmcm      nfet_01v8      4.96/2    1        -0.1255  1.112            1.112          1.066               0.140
comparator.xmcp      nfet_01v8      4.96/2    1        +0.1260  1.112            1.112          1.066               0.140
comparator.xfkm      nfet_01v8      1.47/4    1        -0.0210  1.592            1.592          1.384               0.033
comparator.xfkp      nfet_01v8      1.47/4    1        +0.0215  1.592            1.592          1.384               0.034
comparator.xfsm      pfet_01v8_lvt  5.94/4    1        -0.0322  2.234            2.234          2.234               0.072
comparator.xfsp      pfet_01v8_lvt  5.94/4    1        +0.0322  2.234            2.234          2.234               0.072
===================  =============  ========  =======  =======  ===============  =============  ==================  ==========

Each sample's own draws (delvto less its nominal value, read at the operating point of the reference samples) times these weights predict the Monte Carlo shift of every weighted group sample by sample, within 0.004 mV for the preamp, latch input and nmos cross pairs and within 0.016 mV for every group. The Monte Carlo shares are therefore the threshold draws alone, and the other mismatch terms add nothing in this kit. The weighted devices predict the reference as 1.330 mV on seeds 1 to 32, and the 0.248 mV left over is the share of the loads and the other devices without weights. The preamp pair's Monte Carlo share (1.105 mV) lies above its vth0-only share (0.932 mV) because the draws of seeds 1 to 32 happen to spread 1.19 times their sigma (1.104 mV predicted from those draws).

The preamp pair's weight is 1.146 rather than 1. A step at vint moves the pair's tail by 0.48 of the step, and the held node follows by 0.126 of it through the gate capacitance of xm2 against the 1 pF hold capacitor, so the pair sees 0.874 of a step at its input (a transient of the nominal deck with a 1 mV step). Every share referred to the comparator input is thus 1.146 times its share at the pair's differential input.

The device-by-device sum of the design review's fourth round gave 1.08 mV from the kit's vth0 constants. From the kit's full threshold sigmas and the simulated weights, with the Monte Carlo share of each group that has no weights, the expected sigma is 1.281 mV, which is 1.64 mV² of variance against 1.17 mV². The sum missed two parts. The held node's attenuation takes the preamp pair from 0.81 to 0.93 mV. The geometry terms of nfet_01v8 raise the latch input pair from 0.477 mV with the constant alone to 0.585 mV, the nmos cross pair from 0.278 to 0.398 mV and the trim pair from 0.216 to 0.389 mV, where the sum gave 0.48 mV, 0.32 mV for both cross pairs, and 0.22 mV. The loads, common-mode sinks and near-flat sources match the sum's figures within their sampling error, and the groups that the sum left out (precharge, cascodes, sample switch, trim strings, DAC, logic and MIM) add about 0.06 mV in quadrature.

The design review's fourth round measured 1.66 mV at 27 C and 1.84 mV worst of the five offset conditions in the whole macro, on 15 samples (seed 7) with the extracted core. Its block-held runs found no change with the integrator held, under 1.5 fF with the phase generator, bias and array held, and a per-sample difference of about 0.17 mV with the comparator wrapper held. The reference here (1.338 +- 0.170 mV) lies 0.9 sigma of the combined sampling error below 1.66 +- 0.31 mV, and agrees with the comparator testbench's 1.32 mV on 32 samples. The wrapper's groups add 0.22 mV in quadrature, mostly the common-mode sinks (0.192 mV) and the near-flat sources (0.105 mV), in line with the held wrapper's 0.17 mV. The core extracted from the landed layout holds each drawn finger as a device with a draw of its own, and nfet_01v8's geometry terms grow as a finger narrows (xla as two 4 um fingers, 2.802 mV against 2.658 mV). Over the weighted devices the drawn fingers give 1.271 mV against 1.256 mV for the schematic. The worst of five conditions takes each sample's offset of largest magnitude over the five, so its sigma is not the spread at 27 C and is not compared with it here.

Four groups dominate. The preamp pair holds 53% of the expected variance (68% of the reference's), the latch input pair 21%, the nmos cross pair 10% and the trim pair 9%. Four times the area of the preamp pair halves its share and takes the expected sigma to 0.995 mV. For the latch input pair, the nmos cross pair and the trim pair the geometry terms fall as well (factors 0.48, 0.43 and 0.36), which gives 1.174, 1.230 and 1.229 mV. All four at four times their area give 0.682 mV. These figures hold each device's weight as it is, and a larger latch device also changes its own weight and the latch's speed, so a resized comparator must be run through the study again. The plan's 0.9 mV applies to the worst of the five conditions at every process.

Comparator resized for a smaller offset
---------------------------------------

The contribution study above put 68% of the raw offset's variance in the preamp pair and most of the
rest in the latch input, nmos cross and trim pairs, each referred to vint through the preamp gain.
The comparator was therefore changed in four ways at once. The preamp pair went to 240/3 (eight times
the first pair's area at twice its W/L, which also raises gm in weak inversion). The latch input and
cross pairs went to four times their area at the same W/L, and the preamp loads to four times their
area with a 25% larger drop, which raises the gain from 6.4 to 8.0 at typical. The hold capacitor
went from 1 pF to 4 pF.

Four failures were met on the way, each mended before the next step.

* With the pair at four times its area on the 1 pF hold capacitor, the preamp gain fell from 6.42 to
  5.18 at typical. The held node follows the tail through xm2's gate capacitance and divides the
  input, which the study measured at 0.126 of a step on the first pair. A 4 pF hold capacitor
  brought the gain back.
* The trim pair scaled with the latch to 1.8/0.6 gave a step of 0.86 mV against 0.35 mV, because
  the longer latch devices change the trim pair's weight by about 2.1 times. The trim pair was set
  to 1.0/0.6, which gives 0.341, 0.297 and 0.401 mV at typical, slow and fast on the extracted core.
* Loads with a 50% larger drop gave a gain of 9.6 at typical but 4.75 at fast, with a step of
  0.89 mV there, because the pair went into triode at 125 C. A 25% larger drop was kept.
* With the cascode gate string scaled with the loads, the first mismatch samples at typical drifted
  by up to 11 fF at code 16 between 27 C, 1.8 V and 125 C, 1.62 V. The comparator testbench at tt,
  125 C and 1.62 V gave a gain of 5.94 and a step 47% above that at 27 C, the pair again near
  triode. The string was returned to 4 x 85 kohm, so the cascode gate sits above the outputs and
  the pair keeps its drain voltage. The same condition then gave a gain of 8.24 and a step 6.6%
  above that at 27 C. That partial mismatch run was stopped and its samples were not kept.

Two drawing failures were met. Fingers of 30 um in the two-row pair left diffusion more than 15 um
from a substrate tap (LU.2 at 26 places), so each row holds sixteen fingers of 15 um. Latch input
fingers of 8 um did the same for the cross pair, so the input pair is drawn as four fingers of 4 um.
The split HOLD unit was first written as one device at l = 30, for which the kit has no model bin
at w = 0.84, so each half is two units in series.

The comparator testbench on the extracted core, run through signoff sim at each sign-off corner
after these changes, gave the figures below. The settling testbench at slow gave 380.3 ns (350.1 ns
before) in the whole sign-off run at commit 47a0fa6, the loop margins stayed above 88 degrees, and the kickback on the integrator output rose
from 0.13 to 0.64 mV at typical, which no row limits.

==================  =======  =====  =====
Figure              typical  slow   fast
==================  =======  =====  =====
Preamp gain         8.03     6.75   8.53
Trim step (mV)      0.341    0.297  0.401
Trim range (mV)     10.56    9.21   12.45
Decision time (ns)  1.00     1.60   0.77
==================  =======  =====  =====

The preamp pair's stress terms are now equal by construction. Each row holds the complement of the
other, so each device has one finger at every position along the diffusion, and the layout script's
mean of 1/(SA + L/2) + 1/(SB + L/2), from its own drawn coordinates, is 0.0977 per um for both
devices (tests/test_layout_stress.py). With the kit's kvth0 and ku0 for nfet_01v8_lvt the first
pair's AABBBBAA row gave 0.818 mV of threshold and 0.128 mV of mobility difference, 0.95 mV in all,
and the new drawing gives none. The extracted core's offset at code 16 without mismatch was
-0.049 mV against -0.053 mV for the schematic core, at the intermediate 120/3 pair.

HOLD's half step
----------------

HOLD once dumped the one fixed DAC unit on trimm into VDD, so it moved only one trim gate while the
code set that gate's operating point, and its shift ran from 0.2 to 0.72 of a step over the codes.
The unit is now split into two halves, each two units in series. One stays on trimm, and HOLD steers
the other from trimm to trimp, so both gates move by the same half unit. The comparator testbench
measures HOLD's shift at codes 1, 16 and 30 against the step to the next code, and gave 0.47 to 0.50
at every corner on the extracted core.

Trim step over temperature and supply
-------------------------------------

``make trimstep`` on the resized comparator (at commit e03f90d with the cascode gate string of
50326bc, extracted core) gave the steps below in mV at the comparator input.

==============  =====  =====  ======
Condition       tt     ss     ff
==============  =====  =====  ======
27 C, 1.8 V     0.340  0.283  0.405
-40 C, 1.62 V   0.371  0.297  0.451
-40 C, 1.98 V   0.349  0.284  0.422
125 C, 1.62 V   0.363  0.302  0.455
125 C, 1.98 V   0.319  0.268  0.377
Largest change  +9.0%  +6.8%  +12.4%
==============  =====  =====  ======

The step holds within +-10% at tt and ss, and misses at ff by 2.4 points at 125 C and 1.62 V. The
step now changes with supply by about 12% between 1.62 and 1.98 V at hot, where the first comparator
changed by about 6%, so the supply dependence came in with the resize. Its cause was not traced
in this first attempt; the second, below, traced most of it.

Second attempt: the preamp pair's drain voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Operating points of the schematic at ff and 125 C traced most of the supply dependence to the
preamp. The pair's drain sits one cascode gate-source voltage below the cascode gate, which the
string holds a fixed drop below VDD, while its source follows the input's common mode, VDD/2. The
pair's drain-source voltage therefore falls by half of any fall in VDD. With four bars in the string
it was 0.11 V at 1.62 V (0.24 V at 1.98 V), at the edge of saturation at 125 C, and the preamp gain
on the extracted core was 7.99 at 1.62 V against 9.13 at 1.98 V, 12% apart, while the step moved 21%.

The string now has three bars. The gate sits about 0.14 V higher at ff and 125 C, the pair keeps
0.22 V at 1.62 V and the cascode 0.43 V or more at every process from -40 to 125 C and 1.62 to
1.98 V. ``make trimstep`` at commit b77fd37 (its worktree held only the drift record it had just
written) gave, on the extracted core:

==============  =====  =====  ======
Condition       tt     ss     ff
==============  =====  =====  ======
27 C, 1.8 V     0.341  0.283  0.406
-40 C, 1.62 V   0.371  0.297  0.452
-40 C, 1.98 V   0.350  0.284  0.423
125 C, 1.62 V   0.359  0.300  0.426
125 C, 1.98 V   0.322  0.269  0.383
Largest change  +8.9%  +6.3%  +11.3%
==============  =====  =====  ======

The comparator bench gave the preamp gain at ff as 8.19 at 27 C and 1.8 V, 6.83 at -40 C and
1.62 V, 8.66 at 125 C and 1.62 V and 9.17 at 125 C and 1.98 V. The hot corner at 1.62 V moved from
+12.4% to +5.1%. The cold one did not move (+11.3% against +11.4%): there the pair has 0.42 V and
the gain falls with the bias current, not with headroom, so ff still misses by 1.3 points.

``make mismatch`` at commit b77fd37 (Offset over mismatch) gave the raw sigma at the comparator
input as 0.841 mV at tt and 0.844 mV at ss, worst of the five conditions, within the 0.9 mV aim, and
the trim's reach as 6.1, 5.0 and 7.2 sigma at tt, ss and ff. After trim, mean +- 3 sigma ran from
-8.90 to +9.64 fF at typical and from -7.53 to +11.00 fF at slow. The record at 50326bc gave 0.736
and 0.734 mV. Removing a bar removed a device from the wrapper, and the draws of the devices that
follow it in the netlist are then likely not those of the earlier record; the sigma of a spread
from 32 samples has a standard error of about 12.5%, and 0.841 against 0.736 mV is about one of
them. No run has separated the two causes.

What is left is in the trim strings. At ff and -40 C the operating points gave, from 1.62 to 1.98 V,
the bias current +6.5%, the preamp tail +8.8%, the strings' common-mode sinks +9.9% and the trim
units +7.2%, while the near-flat share held still (its source and sink both grew by 0.12 uA). Each
string carries the sinks' and units' current less the near-flat share, so its relative change is
1.35 times theirs, +12.2% against +8.8% for the loads. The strings' drop therefore grows 13 to 14 mV
more than the loads' over the supply range at every temperature, the trim gates sit that much
closer to the latch inputs at 1.62 V, and the trim pair's weight rises, since it grows about e-fold
for 100 mV. A trial with the sinks at l = 4 (w = 7.75) cut that 13.5 mV to 6 to 10 mV in the
operating points, but moved the strings' drop against the loads' over temperature the wrong way
(61, 46 and 18 mV at -40, 27 and 125 C against the 31, 47 and 71 mV that hold the step over
temperature), so it was not run further. A mend needs the sinks' supply dependence cut while the
near-flat share is refitted for temperature, or a bias current that does not follow the supply.

Third attempt: the near-flat share, reverted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The step at ff was +11.3% at -40 C and 1.62 V and +5.1% at 125 C and 1.62 V, so the supply part
can be met by tilting the temperature part: a step a little lower when cold and higher when hot.
The near-flat share sets that tilt. With less of it the strings' current is more nearly the bias
current's, and the strings' drop follows the loads' more closely over temperature. The sinks are
narrowed with it so that the drop at 27 C stays as it was (outp - trimp 47.3 mV at ff, 27 C,
1.8 V). In the operating points of the schematic at ff, 0.85 of the share and 0.973 of the sinks
moved the trim gates about 3 mV up at -40 C and 3 mV down at 125 C; ``make trimstep`` at commit
1d54692 gave ff +10.3% at -40 C and 1.62 V (from +11.3%) and ss +7.3% at 125 C and 1.62 V (from
+6.0%), so the step moves about 1% for each 3 mV, about a third of what the earlier comment beside
the sinks claimed. 0.65 of the share (sources w = 3.86, sinks w = 0.955) and 0.937 of the common-mode
sinks (w = 4.65) keep the 27 C drop (47.6 mV) and move the gates about 9 mV up at -40 C and 10 mV
down at 125 C, which balances ff when cold against ss when hot. ``make trimstep`` at commit
ee7671d, on the extracted core, gave:

==============  =====  =====  =====
Condition       tt     ss     ff
==============  =====  =====  =====
27 C, 1.8 V     0.342  0.282  0.408
-40 C, 1.62 V   0.362  0.290  0.441
-40 C, 1.98 V   0.344  0.279  0.417
125 C, 1.62 V   0.369  0.308  0.439
125 C, 1.98 V   0.332  0.278  0.395
Largest change  +8.1%  +9.2%  +8.2%
==============  =====  =====  =====

The comparator testbench then held the step within +-10% at every process, with 0.8 points to spare
at ss, 125 C and 1.62 V, and the trim range (8.99 mV at ss, -40 C, 1.62 V with the slow passives)
and HOLD's shift (0.465 to 0.500 of a step) stayed within their rows. The supply dependence itself
was unchanged; the tilt spent the temperature budget on it. ``make drift`` at ee7671d then showed
what the tilt costs in the macro: the correction at codes 2 and 30 grew +15.6 to +16.8% at 125 C
and 1.62 V at tt, ss and ff, against +13.6 to +14.5% at b77fd37, while the cold conditions fell by 1
to 3 points. The macro's correction is the figure that becomes offset after trim, and its worst
condition is the hot one, so the tilt moved the proxy inside its budget by moving the offset's
worst case further out. The change was reverted: the design stays at the sizes of b77fd37, and the
trim step's budget stays missed at ff, -40 C and 1.62 V (+11.3%) after three recorded attempts.
A whole .ci/run at ee7671d passed both configurations in 15 min 45 s before the revert.

The record with forced far codes (``make drift``, Trim correction at far codes, at commit b77fd37)
shows a larger growth in the macro. There the correction at codes 2 and 30 grows by +13.6 to
+14.5% at 125 C and 1.62 V against 27 C and 1.8 V after scaling by the supply, at every process,
against about +5% (tt and ff) for the step in the comparator testbench alone. Before the string
change ff grew +18.3 to +19.4% (commit 50326bc), so the preamp's headroom was part of it, and tt and
ss did not move. About 8 points arise in the macro at that condition and have not been traced. The
integrator's loop gain is not the cause: at ff and 125 C it is 49.5 dB at 1.62 V (56.9 dB at
1.98 V), which moves a threshold at its output by 0.2% between the two supplies. A factor on every threshold at the
integrator output would move the raw offset with the correction and leave the trimmed offset
alone, but the mismatch record shows the trimmed offsets spreading more at 125 C and 1.62 V than
those at code 16, so the growth does leave a residual. The budget stays missed, with two attempts
recorded. A part at three sigma needs about six codes of correction, about 15 fF, and 14% of that is
about 2 fF at the one condition.

Latch noise
-----------

The noise testbench estimates the latch's own noise from the input pair's density at the operating
point early in the strobe (drains held at the precharge level) over the integration window that a
second, strobed latch measures, sigma squared = Sin/(2T) for white noise. Three failures were met.
Holding the latch outputs instead of the drains put the input pair in triode and read about ten
times the density. A 1 ns maximum step jumped across the strobe edge, so the window is now run over
7 ns at a 5 ps step. At slow the strobe came after the shorter run ended, and the failed measure's
Error line made signoff drop every figure of the bench, the locked one included. The run is now
longer, and each measure runs only where its crossing exists. The estimate is three to five times
below the architecture's 1.3 mV at the latch input, and it errs high, because the latch keeps
averaging after the window.

Differential mode
-----------------

EXCN is a NAND of drv and DIFF followed by an inverter of EXC's size (8 and 16 um), so it rises
with drv while DIFF is high and stays at VSS while it is low. The NAND's 1.68 um devices keep its
delay to a few hundred picoseconds, and the array bench puts EXCN's edges 0.14 to 0.19 ns from
EXC's at the three corners, each into 1 kOhm and 6.4 pF. Bank 7 keeps its output stage and gains a
second gate path, NOR(sel7, NOT drv), beside the single mode's NAND(sel7, drv). A pair of pass gates
that DIFF sets picks one of the two. DIFF is static, so the pass gates need no speed, and with drv
low the DIFF path holds the plate at VDD whatever sel7 does. The array bench reads bank 7's inverted
charge as 127.996 units at typical against 128.002 for its single-mode charge.

The first netlist of the mode select named each pass gate's pins in the order drain, source, gate,
where the kit's devices take drain, gate, source, body. Bank 7 then never moved, and the array
bench stopped on a unit capacitance of 12.5 fF, which its check refuses as no MIM unit. The pins
were put in the kit's order.

The settling bench's DIFF case first set C2 by an alterparam to an expression in cu, and ngspice
evaluated it before cu and stopped the deck. C2 now follows the deck's differential parameter
(0 F in single mode, 6.4 pF - 127 Cu in the DIFF case), which needs no alterparam of its own.

The benches hold C2 at 0 F in single mode. ngspice takes a 0 F capacitor, but it changes the
simulator's time steps, and the settling records differ from those without it by up to 85 uV on
fast edges at typical and by under 1 nV once settled. Every settling and loop figure was the same
to its last printed digit at typical and slow.

The settling bench's DIFF case (C1 = 6.4 pF, C2 = 6.4 pF - 127 Cu) settles in 390 ns at slow,
against about 530 ns by the architecture's estimate. The estimate took the feedback factor at
C1 = C2 = 6.4 pF (0.38), which the loop case confirms with a crossing 3.80 MHz against 4.76 MHz in
single mode. A full-scale step leaves C2 at only 2.66 pF at slow, so the factor in the settling
case is about 0.48 against 0.50 in single mode, and the time grows about in that ratio.

At fast (125 C) vint settles with a tail whose time constant is about 160 ns, in single mode too:
the settling bench gives 579 ns in single mode and 627 ns in the DIFF case, against 371 and 390 ns
at slow. The locked settling row is set at slow, and the DIFF row is set there too. The strobe
comes 776 ns after drv at fast, so the project row diff_strobe_error holds the DIFF step's
unsettled charge at the strobe within 2.5 fF at every corner. The cause of the tail was not traced.

The first differential offset benches found the DIFF offset at slow, -40 C and 1.62 V growing with
the pair's common capacitance: -0.13 fF at C1 = C2 = 0.5 pF, +2.25 fF at 3.2 pF and +9.38 fF at
6 pF (one ngspice process, trim code 16), against a shift under 0.5 fF at 27 C and 1.8 V. Tighter
tolerances (reltol 1e-5, chgtol 1e-16) gave the same +9.38 fF, so it was not the simulator. A
transient of the first decision at 6 pF showed vint still 2.5 mV above its final reset level
50 ns before ph1 fell, and the held reference 0.7 mV away from vint at the strobe, against 0.02 mV
at 0.5 pF. The reset switch (nfet_01v8_lvt, w=4) has about 0.1 V of overdrive at that corner with
vint at mid-supply, and with two 6 pF capacitors, the sensor's 2 pF and the array on sns, the
reset level settled with a tail of a few hundred nanoseconds that the sample switch, weak at that
corner too, followed late. The first decision of a conversion sees it after ph1 takes back the
previous transfer's charge, so the offset moved with whatever sat on sns. The reset switch was
made four times wider (w=16, dummy w=8, 0.2 kOhm at typical), which took the difference at the
strobe from 0.70 to 0.13 mV (about 1.4 fF). The differential offset bench then gave a common-mode
shift of 1.75 fF at slow, -40 C and 1.62 V (-0.88 fF at 0.5 pF, -2.63 fF at 6 pF) and 0.5 fF at
fast, 125 C and 1.98 V. The common-mode row is now measured at each corner's own temperature and
supply and holds at every corner. At slow the single-mode settling (371.1 ns), the reset phase
margin (92.2 degrees) and the noise (1.83 fF) stayed within their rows.
