Dricap datasheet
================

Dricap is a capacitance-to-digital hard macro on SKY130 for an industrial pressure transmitter. It reads an external capacitive sensor as an 8-bit code in steps of one unit (Cu) of its on-chip array of cap_mim_m3_1 capacitors, 25 fF at typical, and the reading is ratiometric to that array. The 5-bit offset trim is set once at 27 C and 1.8 V and held over temperature and supply. Absolute gain is left to the transmitter's system calibration.

Each clock period the sensor and the selected part of the array are switched across the full supply in opposite directions. A folded-cascode integrator collects (Cs - Cref)·VDD on its feedback capacitor Cf, a preamp and StrongARM latch take the sign of the result, and a successive-approximation register (SAR) sets the next trial. Eight decisions give code N = floor(Cs/Cu), and the reading of code N is the centre of its step, (N + 1/2)·Cu. Because both plates swing by the same VDD the balance point does not move with supply. The sense node is held at VREF by the integrator, so the sensor's parasitic capacitance to ground moves no charge.

Block diagram
-------------

::

    CLK ----> phases --ph1, ph1_b-------------> integrator --vint--> comparator --cmp--> SAR --> CODE[7:0], DONE
    HOLD ---> phases --sample, strobe---------------------------> comparator
              phases --drv--> array <--sel[7:0]--------------------------------------- SAR
    DIFF ---------------------> array --EXC, EXCN--> sensor or pair --SNS--> integrator
    TRIM[4:0], HOLD --------------------------------------------> comparator
    START, RST_N, CLK ------------------------------------------------------------> SAR
    VREF -------------------------------------> integrator
    bias --ibias------------------------------> integrator, comparator

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Contents
   * - integrator
     - Folded-cascode OTA with an nfet_01v8_lvt input pair, Cf of 600 units (15 pF at typical), reset switch with a half-size dummy on SNS, VREF decoupling
   * - array
     - 255 units of cap_mim_m3_1 in banks of 1 to 128, each bank driven by AND(sel, drv) so that its plate rests at VSS in ph1, the EXC and EXCN drivers, and bank 7's mode select, which drives it by NAND(drv, NOT sel7) while DIFF is high
   * - comparator
     - Drawn core (preamp with a common-centroid input pair and resistive loads, sample switch with a half-size dummy, StrongARM latch with the trim pair) and a wrapper with the 4 pF hold capacitor, trim strings and trim DAC, SR latch and buffers
   * - bias
     - Beta multiplier with res_high_po and a start-up circuit that turns off once the core conducts
   * - phases
     - Non-overlap generator with RC delays of res_high_po and MIM, the drv latch, strobe and sample
   * - SAR
     - SystemVerilog successive-approximation register on the falling CLK edge, with asynchronous reset, START and DONE

The comparator compares vint with its own reset level, which is held on 4 pF when the sample switch opens after ph1 falls. The integrator's offset and the reset switch's charge injection are in both inputs and cancel, so the trim corrects only the comparator's own offset. The trim is an auxiliary input pair in the StrongARM latch, whose gates are driven from a current DAC into two res_high_po strings.

Pins
----

The analog front end is the SPICE subcircuit ``afe`` and the logic is the SystemVerilog module ``sar``. The macro pins are listed below with the name they carry in each. The afe's ``sel[7:0]`` and ``cmp`` connect the two inside the macro and are not pins of it.

.. list-table::
   :header-rows: 1
   :widths: 14 14 10 62

   * - Pin
     - Netlist name
     - Direction
     - Description and conditions
   * - VDD
     - vdd
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - vss
     - ground
     - 0 V
   * - CLK
     - clk (afe and sar)
     - input
     - 500 kHz, 50% duty cycle, full swing. The testbenches drive it through 200 Ohm with 5 ns edges.
   * - VREF
     - vref
     - input
     - VDD/2, the integrator's reference. It is decoupled inside the integrator and driven through 10 kOhm in the testbenches.
   * - EXC
     - exc
     - output
     - Sensor drive plate, switched between VDD and VSS. It is at VDD in ph1 and at VSS in ph2 of a transfer.
   * - EXCN
     - excn
     - output
     - Drive plate of a bridged pair's second capacitor C2. With DIFF high it is at VSS in ph1 and at VDD in ph2 of a transfer, opposite to EXC. With DIFF low it stays at VSS.
   * - SNS
     - sns
     - input
     - Sensor sense plate, the integrator's summing node, held at VREF. In DIFF mode it takes the pair's common electrode.
   * - DIFF
     - diff
     - input
     - Mode, static. Low for one sensor on EXC, high for a bridged pair on EXC and EXCN. It may change only while no conversion runs, one CLK period or more before START.
   * - HOLD
     - hold
     - input
     - Trim mode, active high. It keeps drv low, so EXC and every bank plate stay still, and raises the comparator threshold by half a trim step.
   * - TRIM[4:0]
     - trim4 to trim0
     - input
     - Comparator offset trim, static, offset binary. A higher code raises the threshold, and code 16 is nearest neutral.
   * - START
     - start
     - input
     - Conversion request, taken at a CLK fall while no conversion runs
   * - RST_N
     - rst_n
     - input
     - Asynchronous reset of the SAR, active low. It clears sel, CODE and DONE.
   * - CODE[7:0]
     - code
     - output
     - Result, valid while DONE is high
   * - DONE
     - done
     - output
     - High from the end of a conversion until the CLK fall that takes the next START

In the testbenches each SAR output reaches the array through 2 kOhm with 2 ns edges, as a standard cell would drive it, and each trim, hold and mode input is driven through 1 kOhm.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
   * - Ambient temperature
     - -40
     - 27
     - 125
     - C
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Clock frequency
     -
     - 500
     -
     - kHz
   * - VREF
     -
     - VDD/2
     -
     - V
   * - Sensor capacitance Cs
     - 0
     -
     - 255.5 Cu
     - F
   * - Each capacitor of a bridged pair, C1 and C2 (DIFF high)
     - 0
     -
     - 6.4
     - pF
   * - Difference of a bridged pair, C1 - C2 (DIFF high)
     - -128 Cu
     -
     - 127.5 Cu
     - F
   * - Sensor parasitic capacitance to ground, sense side
     -
     - 2
     -
     - pF
   * - Sensor series resistance
     -
     - 1
     -
     - kOhm

The sensor is modelled in every testbench as Cs from EXC to the sense plate, 2 pF from the sense plate to ground and 1 kOhm from the sense plate to SNS. The input range is 255.5 Cu, which scales with the MIM capacitance of the part.

Conversion
----------

Each clock period makes one decision. In ph1 the integrator is reset, EXC is at VDD and every bank plate is at VSS. In ph2 drv rises, EXC falls to VSS and the plates of the selected banks rise to VDD, so the charge (Cs - Cref)·VDD moves onto Cf. At the next CLK rise the latch decides whether vint lies above its sampled reset level, and the SAR takes that decision at the following CLK fall. A decision of 1 means that the sensor outweighs the selected part of the array, and the trial bit is kept.

START, taken at a CLK fall, loads sel = 1000_0000. The next eight CLK falls take bits 7 to 0, and DONE rises with CODE at the eighth. A conversion takes eight periods (16 us) from the CLK fall that takes START. START is taken at the first CLK fall after it rises, so a conversion ends at most nine periods (18 us) after the request, within the 20 us conversion time.

The conversion time is set by the clock alone, so it is the same at every corner. The supply current is the average over a conversion at 130.5 Cu, from the conversion bench in the whole sign-off run on 2026-12-24 at commit 2619350 (extracted core).

.. list-table:: Conversion time and supply current
   :header-rows: 1

   * - Corner
     - Conversion time
     - Supply current
     - Code error, five values of 20.1 to 239.9 Cu
   * - tt, 27 C, 1.8 V
     - 16 us (8 periods)
     - 235.4 uA
     - 0.40 LSB
   * - ss, -40 C, 1.62 V, res and cap high
     - 16 us (8 periods)
     - 151.3 uA
     - 0.40 LSB
   * - ff, 125 C, 1.98 V, res and cap low
     - 16 us (8 periods)
     - 389.9 uA
     - 0.40 LSB

The specification sets the supply current at typical, at most 280 uA.

Input range
-----------

A step is one array unit Cu, and the input range is 255.5 Cu, up to the top of code 255. The MIM capacitance of a part sets Cu, which the array's own simulation gives at each cap corner. The step is 25 fF at typical, so the 3.2 pF trim point and the 6.375 pF full scale hold at typical alone. At cap low the range ends at 5.40 pF, and a larger sensor reads 255. The specification's code error row, whose values reach 6.0 pF, therefore fails at the fast corner. The transmitter's system calibration takes out the gain, and the sensor must be chosen for the cap-low range.

.. list-table:: Input range from the simulated array, whole sign-off run at commit 2619350 (array bench, schematic)
   :header-rows: 1

   * - Cap corner
     - Cu
     - Array (255 Cu)
     - Input range (255.5 Cu)
   * - typical (tt)
     - 25.06 fF
     - 6.39 pF
     - 6.40 pF
   * - high (ss)
     - 29.47 fF
     - 7.51 pF
     - 7.53 pF
   * - low (ff)
     - 21.12 fF
     - 5.39 pF
     - 5.40 pF

Timing
------

The phase generator derives every internal phase from CLK. The times below are the design values at typical from the Dricap architecture (Timing), for a period T of 2 us with times from a CLK rise.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Time
     - Event
   * - 0
     - ph2 falls and strobe rises. The latch decides on the held integrator output, and cmp is valid within 50 ns.
   * - 0 to 250 ns
     - Non-overlap. The plates are held, so vint does not move.
   * - 250 to 1000 ns
     - ph1. The reset switch and the sample switch are closed and drv is low.
   * - 1000 ns
     - CLK falls and ph1 falls. The SAR takes cmp and sets sel. No plate moves, because drv is low.
   * - about 1150 ns
     - sample falls, and the comparator's reference input holds vint's reset level with the reset switch's injection in it.
   * - 1250 to 2000 ns
     - ph2. drv is high, EXC is at VSS and the selected plates are at VDD. The integrator settles and the latch precharges.

drv is set when ph2 rises and cleared about 25 ns after ph1 rises, so the plates move only while the reset switch is closed or at the start of a transfer. The non-overlap is an RC product of res_high_po and MIM that trips at a fixed fraction of VDD, and its design range is 200 to 310 ns over corners.

.. list-table:: Measured phase timing
   :header-rows: 1

   * - Parameter
     - Limit
     - Least
     - Greatest
     - Unit
     - Source
   * - Length of ph2
     - at least 600
     - 715.11 (slow)
     - 776.5
     - ns
     - schematic
   * - Sample switch open before drv rises
     - at least 70
     - 95.854 (fast)
     - 120.79
     - ns
     - schematic
   * - Comparator decision time for 1 mV at its input
     - at most 50
     - 0.77196
     - 1.6044 (slow)
     - ns
     - whole sign-off run at commit 2619350, extracted core

The figures in this table are from the whole sign-off run on a clean clone on 2026-12-24 at commit 2619350, at the typical, slow and fast corners. A signoff sim of the phases testbench on the schematic placed the sample edge 143 ns after ph1 falls and 107 ns before drv rises at typical, as recorded in the design notes (Comparator with a sampled reference).

The SAR changes state on the falling CLK edge only. START must be high at exactly one CLK fall, and the testbenches change it 400 ns away from a fall. A START that is still high at the fall after DONE rises begins a new conversion there. RST_N is asynchronous, and the testbenches release it 505 ns after the supply is applied. HOLD, TRIM[4:0] and DIFF are static levels, held constant through each testbench run. DIFF may change only while no conversion runs, one CLK period or more before START.

Trim
----

The trim sets the comparator's threshold on a decision at zero charge, so it does not depend on the sensor or on Cu, which a tester does not know. The procedure is:

1. Bring the part to 27 C and 1.8 V and connect the 3.2 pF kit capacitor between EXC and SNS.
2. Assert HOLD. drv stays low, so EXC and every bank plate stay still and each decision sees only the comparator's offset.
3. Find TRIM[4:0] by successive approximation from the MSB. Each trial sets the next bit and runs five conversions back to back with START held high. With HOLD asserted each bit of a code is one decision on the same zero charge, so a trial counts the ones in five codes, 40 decisions. The bit is kept when 20 or more of the 40 are 1 (input above the threshold).
4. The trim code is the highest code kept plus one, which is the lowest code that decides 0.
5. Release HOLD and hold the code over temperature and supply.

The count is the median of the 40 decisions, which lies on the input's side of the threshold for any noise symmetric about zero, and a tie counts as 1. The decision noise is about 1.7 to 2.4 fF rms against a step of about 2.5 to 2.9 fF. In the script model of the search (``make trim-model``), one decision a trial leaves 1.4 to 6% of parts more than one code from the noiseless code, and the count leaves none in 20,000.

``make trim`` runs this procedure on the transistors and reads CODE as a tester does. It prints each trial's code and count (for example ``trial code 16: 0 of 40 decisions high, dropped``), then the trim code and the residual at the 127/128 transition, bisected on the MSB decision to 0.5 fF. The simulated devices are silent, so all 40 decisions of a trial must agree, and ``make trim`` stops with a message naming the trial and a non-zero exit if any trial's decisions disagree. The sign-off testbenches trim on one decision a trial at the comparator output, which gives the same code in a silent transient. ``make noisy-trim`` repeats the search with seeded noise at the comparator input, as recorded in Offset over mismatch (Trim with noise).

Without HOLD the search would end at the lowest code that decides 0, which leaves a residual of up to one whole step, always of one sign. The fixed DAC unit that balances code 16 is split into two halves on one trim string, and HOLD steers one of them to the other string. Both trim gates then move by the same half unit, which raises the threshold by half a step at every code, and the search rounds to the nearest code. The residual offset at 27 C and 1.8 V lies within half a step of either sign. If the search keeps every bit, or code 0 still decides 0, the offset lies outside the trim range.

.. list-table:: Trim figures
   :header-rows: 1

   * - Parameter
     - Limit
     - Value
     - Unit
     - Run and source
   * - Range from code 0 to 31 at the comparator input
     - at least 8.4
     - 9.2070 (slow) to 11.875
     - mV
     - comparator testbench, first decision after the operating point with a 2 ns strobe ramp through 200 Ohm; with the phase generator's strobe and a decision every period the step is smaller (whole sign-off run at commit 2619350, extracted core)
   * - Threshold shift with HOLD asserted, at codes 1, 16 and 30, in steps to the next code
     - 0.4 to 0.6
     - 0.4646 to 0.5
     - trim steps
     - whole sign-off run at commit 2619350, extracted core
   * - Trim step at the comparator input, 27 C and 1.8 V
     -
     - 0.341 (tt), 0.283 (ss), 0.406 (ff)
     - mV
     - comparator testbench, first decision after the operating point with a 2 ns strobe ramp through 200 Ohm; with the phase generator's strobe and a decision every period the step is smaller (make trimstep at commit b77fd37, extracted core)
   * - Largest change of the trim step over temperature and supply
     - within +-10%
     - +8.9% (tt), +6.3% (ss), +11.3% (ff, at -40 C and 1.62 V, outside the budget)
     -
     - make trimstep at commit b77fd37, extracted core
   * - Trim codes over eight mismatch samples at typical
     -
     - 13 to 19
     -
     - whole sign-off run at commit 2619350, extracted core

The range limit of 8.4 mV is +-35 fF at 1.8 V. It covers the offset before trim (code 16), whose worst of the five offset conditions ran from -11.08 to +8.20 fF over the eight samples at typical (whole sign-off run at commit 2619350, extracted core). Offset over mismatch gives its spread in 32 samples at typical and at slow, and the trim's reach in sigma. That reach and the step of about 2.5 to 2.9 fF in the count's noise argument above rest on the range and step of this table, and hold under the same testbench conditions.

Offset after trim against temperature
-------------------------------------

The offset is the sensor capacitance at the 127/128 transition less 128 Cu, with Cu taken at 27 C and 1.8 V. The Dricap specification holds it within +-12.5 fF at every corner after the trim at 27 C and 1.8 V, with the trim code held over temperature and supply.

.. figure:: offset_vs_temperature.png

   Offset after trim against temperature at 1.62 and 1.98 V, from make offset-curve at tt on the extracted core, commit ddd8e3d.

.. list-table:: Offset after trim (fF), make offset-curve at tt, extracted core, commit ddd8e3d
   :header-rows: 1

   * - Temperature
     - 1.62 V
     - 1.98 V
   * - -40 C
     - -0.37
     - -0.37
   * - 0 C
     - -0.50
     - -0.25
   * - 27 C
     - -0.37
     - -0.37
   * - 85 C
     - -0.25
     - -0.25
   * - 125 C
     - -1.00
     - -1.00
   * - Trim code
     - 16
     - 16

The figures are from ``make offset-curve`` on 2026-12-23 at commit ddd8e3d, with spice/ and rtl/ unchanged against it, an earlier design point: the comparator has since been resized and its cascode string shortened, and the curve has not been run again. The run is the typical corner (tt with typical passives) without mismatch, simulated from the extracted layout of comparator_core and the schematics of the other blocks. Each supply ran in its own ngspice process, which trimmed at 27 C and 1.8 V for itself and then held the code. Both trims ended at code 16, and Cu was 25.06 fF. Each transition was bisected on the MSB decision to 0.5 fF, so a figure lies within 0.25 fF of its transition. The largest offset is -1.00 fF, at 125 C at both supplies. The curve was not run at the slow or fast corner or with mismatch, and it has not been run again since the comparator was resized, so it shows the first comparator. At -40 and 125 C those cases are covered by the offset testbench in sign-off and by the record Offset over mismatch.

Transfer and linearity
----------------------

The full linearity comes from the model of errors and noise, whose parameters are measured by block simulations at each corner and whose codes agree with the five transistor conversions at every corner. The rows below are from ``make model`` at the three corners on 2026-12-24 at commit 6dc341e (extracted core), before the integrator's reset switch was widened; the model's agreement with the transistors on the present circuit is held by the rows of the whole run below. The linearity band is that of 32 fixed-seed mismatch samples of the array's MIM units.

.. figure:: transfer.png

   Transfer curve from the model at tt, 27 C, 1.8 V, trim code 16, make model at commit 6dc341e.

.. figure:: linearity.png

   DNL and INL from the model at tt, 27 C, 1.8 V, nominal array and 32 mismatch samples of it, make model at commit 6dc341e.

.. list-table:: Linearity from the model, make model on 2026-12-24 at commit 6dc341e
   :header-rows: 1

   * - Corner
     - DNL, nominal
     - INL, nominal
     - DNL, 32 samples
     - INL, 32 samples
   * - tt, 27 C, 1.8 V
     - +0.005 LSB
     - +0.004 LSB
     - -0.055 to +0.068 LSB
     - -0.038 to +0.040 LSB
   * - ss, -40 C, 1.62 V
     - -0.007 LSB
     - -0.008 LSB
     - -0.054 to +0.071 LSB
     - -0.038 to +0.037 LSB
   * - ff, 125 C, 1.98 V
     - -0.017 LSB
     - +0.013 LSB
     - -0.075 to +0.046 LSB
     - -0.042 to +0.044 LSB

The noise estimate of the integrator and preamp is 1.64 fF rms at typical (0.065 LSB), 1.83 fF at slow and 1.52 fF at fast, and the decision noise with the latch's own is 1.68, 1.87 and 1.55 fF (conversion bench, whole sign-off run at commit 2619350). The model flips its decisions with the decision noise. A sensor that lies one noise sigma from a transition reads the neighbouring code in about 16% of conversions, and both codes lie within one step of it.

Differential mode
-----------------

With DIFF high the macro reads a bridged pair of capacitive sensors, two capacitors C1 and C2 that share one electrode, such as the fixed plates on either side of a pressure diaphragm. The common electrode goes to SNS, C1's plate to EXC and C2's plate to EXCN. EXCN rests at VSS in ph1 and rises with drv in ph2, opposite to EXC, so C2's charge enters with the array's sign. Bank 7 is driven inverted: its plate rests at VDD in ph1, falls with drv while sel7 is low and stays at VDD while sel7 is high. No plate moves when the SAR changes sel7 at a CLK fall. The charge of a transfer is (C1 - C2 + 128 Cu·(1 - sel7) - lower banks)·VDD, the SAR works as in single mode, and the code is offset binary:

   N = floor(128 + (C1 - C2)/Cu)

The reading of code N is (N - 128 + 1/2)·Cu. The range runs from -128 to +127.5 Cu, and each of C1 and C2 may be 0 to 6.4 pF. The testbenches model the pair as C1 and C2 to one common plate, with 2 pF from that plate to ground and 1 kOhm from it to SNS.

DIFF is a static level. It may change only while no conversion runs, one CLK period or more before START. HOLD keeps drv low in both modes, so EXCN and bank 7 stay still in hold and the trim is the same in both modes. Nothing is added to SNS, and with DIFF low EXCN stays at VSS and every single-mode figure holds.

.. list-table:: Differential input range from the simulated array, whole sign-off run at commit 2619350 (differential bench)
   :header-rows: 1

   * - Cap corner
     - Cu
     - Lowest C1 - C2 (-128 Cu)
     - Highest C1 - C2 (+127.5 Cu)
   * - typical (tt)
     - 25.06 fF
     - -3.21 pF
     - +3.20 pF
   * - high (ss)
     - 29.47 fF
     - -3.77 pF
     - +3.76 pF
   * - low (ff)
     - 21.12 fF
     - -2.70 pF
     - +2.69 pF

.. figure:: transfer_diff.png

   Differential transfer curve from the model at tt, 27 C, 1.8 V, C1 + C2 = 6.4 pF, make model at commit 6dc341e.

The differential bench trims as in single mode, sets DIFF and converts five pairs with C1 - C2 of -119.7, -60.3, +0.5, +60.7 and +119.9 Cu and C1 + C2 = 256 Cu at the corner's own Cu. The differential offset bench trims, then finds the 127/128 transition in C1 - C2 at C1 = C2 = 3.2 pF at 27 C and 1.8 V and the four extremes of temperature and supply, and the shift of that transition as C1 = C2 moves from 0.5 to 6 pF at the corner's own temperature and supply. The rows below are the design's own and are not locked.

.. list-table:: Differential rows, whole sign-off run at commit 2619350
   :header-rows: 1
   :widths: 36 14 10 10 10 8 12

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Unit
     - Source
   * - DIFF code error after trim, five differences from -119.7 to +119.9 Cu at C1 + C2 = 256 Cu
     - at most 1
     - 0.4
     - 0.4
     - 0.4
     - LSB
     - extracted core
   * - Model against transistors in DIFF mode, worst code error difference at the five differences
     - at most 0.5
     - 0
     - 0
     - 0
     - LSB
     - model against the extracted core
   * - DIFF 127/128 transition in C1 - C2 at C1 = C2 = 3.2 pF after trim, worst of five conditions
     - -12.5 to 12.5
     - -1
     - -1.5
     - -1
     - fF
     - extracted core
   * - Shift of the DIFF 127/128 transition as C1 = C2 moves from 0.5 to 6 pF, at the corner's temperature and supply
     - at most 2.5
     - 0.25
     - 1.75
     - 0.5
     - fF
     - extracted core
   * - DIFF full-scale transfer still unsettled when the strobe fires, as charge
     - at most 2.5
     - 0.026
     - 0.018
     - 1.628
     - fF
     - extracted core
   * - DIFF settling of the full-scale transfer with C1 = 6.4 pF and C2 = 6.4 pF - 127 Cu, into 2.5 fF
     - at most 600
     -
     - 390.7
     -
     - ns
     - extracted core
   * - Integrator loop phase margin in DIFF transfer with C1 = C2 = 6.4 pF
     - at least 55
     - 106.1
     - 101.4
     - 110.9
     - deg
     - extracted core
   * - DIFF drive, worst of bank 7 inverted against 128 units, EXC and EXCN charges into equal loads, and EXCN's with DIFF low
     - at most 0.5
     - 0.0038
     - 0.0085
     - 0.0063
     - units
     - schematic
   * - EXCN edge against EXC's, each into 1 kohm and 6.4 pF, rise and fall
     - at most 5
     - 0.141
     - 0.189
     - 0.141
     - ns
     - schematic
   * - Average supply current during a DIFF conversion at C1 + C2 = 256 Cu
     - at most 280
     - 235.3
     -
     -
     - uA
     - extracted core

The offset in DIFF mode is the comparator's alone, since bank 7 does not move in the MSB decision. In single mode the transition lies at Cs = C7, so bank 7's own error against 128 Cu is in the single-mode offset and not in the differential one. At 27 C and 1.8 V the differential offset less the single one is 0.00 fF at the three corners, within the searches' 0.5 fF resolution, and the array bench puts bank 7 within 0.01 units (0.2 fF) of 128 Cu in both modes.

Every row
---------

The table holds every row of the specification and every row that the design adds, from the whole ``.ci/run`` on a clean clone on 2026-12-24 at commit d6b5f3a, which ended in SIGNOFF PASS with every figure the same as in the run at commit 2619350 that the other tables name. Typical is tt, 27 C, 1.8 V, slow is ss, -40 C, 1.62 V with res and cap high, and fast is ff, 125 C, 1.98 V with res and cap low. A blank cell is a corner at which the row is not run. The mismatch column gives the worst of the eight fixed-seed samples at typical. Every bench that holds the comparator simulates its core from the extracted layout, and the other blocks from their schematics. ``doc/plots/rows.py`` generated the table from that run's spec/values.csv.

.. list-table:: Every row, whole sign-off run at commit d6b5f3a
   :header-rows: 1
   :widths: 34 12 9 9 9 11 6 10

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Mismatch, worst (samples)
     - Unit
     - Source
   * - Whole macro converts at typical (worst \|code error\| of five values)
     - at most 1
     - 0.4
     -
     -
     -
     - LSB
     - extracted core
   * - Code error after trim, five values of 20.1 to 239.9 Cu at the corner (0.5 to 6 pF at typical)
     - at most 1
     - 0.4
     - 0.4
     - 0.4
     -
     - LSB
     - extracted core
   * - Code error after trim, stretch goal (stretch)
     - at most 0.5
     - 0.4
     - 0.4
     - 0.4
     -
     - LSB
     - extracted core
   * - Model against transistors, worst difference in code error
     - at most 0.5
     - 0
     - 0
     - 0
     -
     - LSB
     - model against the extracted core
   * - Average supply current during a conversion
     - at most 280
     - 235.4
     -
     -
     -
     - uA
     - extracted core
   * - Offset after trim at 27 C and 1.8 V, worst of 27 C 1.8 V and the four extremes of -40/125 C and 1.62/1.98 V
     - -12.5 to 12.5
     - -0.5
     - -1
     - -0.5
     -
     - fF
     - extracted core
   * - Offset after trim in each mismatch sample, worst of the same five conditions
     - -12.5 to 12.5
     -
     -
     -
     - -4 (8)
     - fF
     - extracted core
   * - Offset before trim (trim code 16), worst of the same five conditions, reported only (stretch)
     - reported
     -
     -
     -
     - -11.08 (8)
     - fF
     - extracted core
   * - Integrator settling to 2.5 fF of charge, 255 units against the 128-unit bit
     - at most 600
     -
     - 371.1
     -
     -
     - ns
     - extracted core
   * - Integrator loop phase margin at the settling feedback factor
     - at least 55
     - 98.8
     - 97
     - 100.4
     -
     - deg
     - extracted core
   * - Comparator decision time for 1 mV at its input
     - at most 50
     - 1.00398
     - 1.60437
     - 0.771959
     -
     - ns
     - extracted core
   * - Bias start-up from the start of a 10 us supply ramp
     - at most 20
     - 8.46
     - 9.14
     - 8
     -
     - us
     - schematic
   * - Input-referred noise of integrator and preamp, rms
     - at most 2.5
     - 1.64309
     -
     -
     -
     - fF
     - extracted core
   * - Self-checking logic bench, failed checks
     - at most 0
     - 0
     -
     -
     -
     -
     - Icarus, model front end
   * - Self-checking logic bench, conversions checked
     - at least 256
     - 813
     -
     -
     -
     -
     - Icarus, model front end
   * - Reset test, outputs unknown after reset
     - at most 0
     - 0
     -
     -
     -
     -
     - Icarus, model front end
   * - Worst setup slack of the routed logic, slow and fast corners
     - at least 0
     - 196.954
     -
     -
     -
     - ns
     - routed logic
   * - Worst hold slack of the routed logic, slow and fast corners
     - at least 0
     - 0.096
     -
     -
     -
     - ns
     - routed logic
   * - Routing and antenna violations of the routed logic
     - at most 0
     - 0
     -
     -
     -
     -
     - routed logic
   * - DIFF code error after trim, five differences from -119.7 to +119.9 Cu at C1 + C2 = 256 Cu
     - at most 1
     - 0.4
     - 0.4
     - 0.4
     -
     - LSB
     - extracted core
   * - Model against transistors in DIFF mode, worst code error difference at the five differences
     - at most 0.5
     - 0
     - 0
     - 0
     -
     - LSB
     - model against the extracted core
   * - Average supply current during a DIFF conversion at C1 + C2 = 256 Cu
     - at most 280
     - 235.3
     -
     -
     -
     - uA
     - extracted core
   * - DIFF full-scale transfer still unsettled when the strobe fires, as charge
     - at most 2.5
     - 0.026
     - 0.018
     - 1.628
     -
     - fF
     - extracted core
   * - DIFF 127/128 transition in C1 - C2 at C1 = C2 = 3.2 pF after trim, worst of five conditions
     - -12.5 to 12.5
     - -1
     - -1.5
     - -1
     -
     - fF
     - extracted core
   * - Shift of the DIFF 127/128 transition as C1 = C2 moves from 0.5 to 6 pF, at the corner's temperature and supply
     - at most 2.5
     - 0.25
     - 1.75
     - 0.5
     -
     - fF
     - extracted core
   * - DIFF settling of the full-scale transfer with C1 = 6.4 pF and C2 = 6.4 pF - 127 Cu, into 2.5 fF
     - at most 600
     -
     - 390.7
     -
     -
     - ns
     - extracted core
   * - Integrator loop phase margin in DIFF transfer with C1 = C2 = 6.4 pF
     - at least 55
     - 106.1
     - 101.4
     - 110.9
     -
     - deg
     - extracted core
   * - DIFF drive, worst of bank 7 inverted against 128 units, EXC and EXCN charges into equal loads, and EXCN's with DIFF low
     - at most 0.5
     - 0.0038
     - 0.0085
     - 0.0063
     -
     - units
     - schematic
   * - EXCN edge against EXC's, each into 1 kohm and 6.4 pF, rise and fall
     - at most 5
     - 0.141
     - 0.189
     - 0.141
     -
     - ns
     - schematic
   * - Length of ph2, which must exceed the settling time
     - at least 600
     - 749.616
     - 715.113
     - 776.497
     -
     - ns
     - schematic
   * - Sample switch open before drv rises
     - at least 70
     - 107.327
     - 120.789
     - 95.854
     -
     - ns
     - schematic
   * - Trim range from code 0 to 31 at the comparator input, +-35 fF at 1.8 V
     - at least 8.4
     - 10.5586
     - 9.20703
     - 11.875
     -
     - mV
     - extracted core
   * - Threshold shift in hold at trim code 16, in steps to code 17
     - 0.4 to 0.6
     - 0.482759
     - 0.5
     - 0.474747
     -
     -
     - extracted core
   * - Threshold shift in hold at trim code 1, in steps to code 2
     - 0.4 to 0.6
     - 0.482759
     - 0.5
     - 0.469388
     -
     -
     - extracted core
   * - Threshold shift in hold at trim code 30, in steps to code 31
     - 0.4 to 0.6
     - 0.477273
     - 0.493506
     - 0.464646
     -
     -
     - extracted core
   * - Integrator loop phase margin at Cs = 0, in transfer
     - at least 55
     - 88.6
     - 89
     - 89.4
     -
     - deg
     - extracted core
   * - Integrator loop phase margin in reset, through the reset switch
     - at least 55
     - 93.8
     - 92.2
     - 92.6
     -
     - deg
     - extracted core
   * - Integrator output back at its reset value by the end of ph1 after a Cs = 0 transfer
     - at most 2.5
     - 0
     - 0.06
     - 0
     -
     - fF
     - extracted core
   * - Bank weights in units of Cu, worst \|w_k - 2^k\| over the eight banks
     - at most 0.5
     - 0.002
     - 0.0063
     - 0.0107
     -
     - units
     - schematic
