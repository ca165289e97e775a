Dricap integrator, preamp and latch noise

.include spice/comparator.spice

.param cu = {sw_cap_mim_ca*(3.39+sw_cap_mim_dw*1e6)**2}
.param csensor = {128*cu}
.param cfeedback = {600*cu}
.param phase1 = 0
.csparam csensor_f = {csensor}
.csparam cfeedback_f = {cfeedback}
.csparam vdd_v = {vdd}

* supplies, bias and reference
vdd vdd 0 {vdd}
xbias vdd 0 ibias_int ibias_cmp bias
vmid mid 0 {vdd/2}
rref mid vref 10k

* transfer phase, or reset when phase1 is 1
vph1 ph1_source 0 {phase1*vdd}
rph1 ph1_source ph1 500
vph1b ph1_b_source 0 {(1-phase1)*vdd}
rph1b ph1_b_source ph1_b 500
vdrv drv_source 0 {vdd}
rdrv drv_source drv 500
vsample sample_source 0 {phase1*vdd}
rsample sample_source sample 500
vsample_b sample_b_source 0 {(1-phase1)*vdd}
rsample_b sample_b_source sample_b 500

* single mode
vdiff diff 0 0

* code 1000_0000 through 2 kohm
vsel sel_high 0 {vdd}
rsel7 sel_high sel7 2k
rsel6 sel6 0 2k
rsel5 sel5 0 2k
rsel4 sel4 0 2k
rsel3 sel3 0 2k
rsel2 sel2 0 2k
rsel1 sel1 0 2k
rsel0 sel0 0 2k

* sensor at the balance point, its drive plate on the bench so that noise can be referred to it
vdrive drive 0 dc 0 ac 1
csensor drive sense {csensor}
rsensor sense sns 1k
cparasitic sense 0 2p

* dc path for the summing node with the reset switch open, open at every noise frequency
lbias vint sns 1e9

xintegrator vdd 0 vref sns vint ph1 ph1_b ibias_int integrator
xarray vdd 0 sns exc excn drv diff sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 array

* comparator in precharge at trim code 16, its preamp loaded by the latch
xcomparator vdd 0 vint sample sample_b 0 0 vdd 0 0 0 0 cmp ibias_cmp comparator
* the held level is frozen in transfer, so its node gets a dc path that is open at every noise frequency
lhold xcomparator.held vint 1e9

* latch window: a second comparator strobed by the phase generator, its latch inputs
* forced to the main comparator's preamp output level, so they sit at balance
* the control section sets that level and the bias mirror's gate from the main comparator's
* operating point; the mirrors take a voltage because a shared bias current would split
vlatch_common latch_common 0 0
vlatch_bias latch_bias 0 0
vclock clock_source 0 pulse(0 {vdd} 0 5n 5n 995n 2u)
rclock clock_source clk 200
xphases vdd 0 clk 0 ph1_latch ph1_b_latch ph2_latch drv_latch strobe_latch sample_latch sample_b_latch phases
xwindow vdd 0 mid vdd 0 strobe_latch 0 vdd 0 0 0 0 window_cmp latch_bias comparator
vwindow_p xwindow.outp latch_common 0
vwindow_m xwindow.outm latch_common 0

* latch noise: a third comparator with its strobe high and its latch drains held at the
* precharge level through ammeters, as early in the strobe; the forced inputs keep the
* preamp's noise out, and the drain currents are read through noiseless transresistances
xheld vdd 0 mid vdd 0 vdd 0 vdd 0 0 0 0 held_cmp latch_bias comparator
vheld_p xheld.outp latch_common dc 0 ac 1
vheld_m xheld.outm latch_common 0
vprecharge precharge 0 {vdd}
vdrain_a precharge xheld.xcore.drain_a 0
vdrain_b precharge xheld.xcore.drain_b 0
hdrain_a current_a 0 vdrain_a 1k
hdrain_b current_b 0 vdrain_b 1k

.control
set num_threads=1

* latch figures live in the const plot and are echoed only once measured
let latch_window = -1
let latch_drain = 0

* transfer: preamp output noise over the gain from the sensor plate
ac lin 1 10k 10k
let gain_low = mag(v(xcomparator.outp) - v(xcomparator.outm))
noise v(xcomparator.outp, xcomparator.outm) vdrive dec 20 1k 10g
setplot noise2
let transfer = onoise_total/ac1.gain_low*csensor_f/vdd_v

* reset: switch noise held on cf when ph1 falls, and the reset level held for the comparator
alterparam phase1 = 1
reset
noise v(vint, sns) vdrive dec 20 1k 10g
setplot noise4
let held_cf = onoise_total*cfeedback_f/vdd_v
noise v(xcomparator.held) vdrive dec 20 1k 10g
setplot noise6
let held_level = onoise_total*cfeedback_f/vdd_v

* the three samples are uncorrelated over a period, so their powers add
let total = sqrt(noise2.transfer^2 + noise4.held_cf^2 + held_level^2)*1e15
let transfer_ff = noise2.transfer*1e15
let reset_ff = noise4.held_cf*1e15
let sampled_ff = held_level*1e15
echo "noise is an estimate from .noise, which sees no sampling and no clock; the sampled terms are added as powers"
echo "noise_transfer_ff = $&transfer_ff"
echo "noise_reset_ff = $&reset_ff"
echo "noise_sampled_ff = $&sampled_ff"
echo "noise_ff = $&total"

* latch: the input-referred density Sin at the operating point early in the strobe, over
* the window T of its integration, from the strobe at half supply until the latch outputs
* have fallen 10% of vdd, when the cross-coupled nmos conduct
*   sigma^2 = integral of Sin(f) (sin(pi f T)/(pi f T))^2 df, which is Sin/(2T) for a white Sin
* the latch goes on averaging after T, so the estimate errs high; noise below 10 khz moves
* all 40 decisions of a trim trial alike, so the integral starts there
alterparam phase1 = 0
reset
op
let common = (v(xcomparator.outp) + v(xcomparator.outm))/2
let reference = v(ibias_cmp)
alter vlatch_common dc = $&common
alter vlatch_bias dc = $&reference
tran 1p 7n 0 5p
let half = vdd_v/2
let level = 0.9*vdd_v
let latch_mean = (v(xwindow.latch_a) + v(xwindow.latch_b))/2
* each measure runs only where its crossing exists, since a failed one fails the deck
let strobe_high = vecmax(v(strobe_latch)) gt half
let latch_fell = vecmin(latch_mean) lt level
let crossed = strobe_high*latch_fell
if crossed
  meas tran strobe_mid when v(strobe_latch)=$&half rise=1 > /dev/null
  meas tran latch_low when latch_mean=$&level fall=1 > /dev/null
  if latch_low gt strobe_mid
    let latch_window = latch_low - strobe_mid
  end
end

* a drain node that the core does not hold would float free and carry no current
op
let latch_drain = min(abs(i(vdrain_a)), abs(i(vdrain_b)))
noise v(current_a, current_b) vheld_p dec 20 10k 100g
setplot previous
let window_arc = pi*real(frequency)*latch_window
let window_weight = (sin(window_arc)/window_arc)^2
let window_power = integ(inoise_spectrum^2*window_weight)
let latch_power = window_power[length(window_power) - 1]
if latch_window gt 0
  if latch_drain gt 1u
    let latch_window_ps = latch_window*1e12
    let latch_input_mv = sqrt(latch_power)*1e3
    let latch_ff = sqrt(latch_power)/ac1.gain_low*csensor_f/vdd_v*1e15
    let decision_ff = sqrt(noise6.total^2 + latch_ff^2)
    echo "latch noise is an estimate from .noise at the operating point early in the strobe, over the measured integration window"
    echo "latch_window_ps = $&latch_window_ps"
    echo "latch_input_mv = $&latch_input_mv"
    echo "latch_ff = $&latch_ff"
    echo "decision_ff = $&decision_ff"
  end
end
.endc

.end
