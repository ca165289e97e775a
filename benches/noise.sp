Dricap integrator and preamp noise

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
xarray vdd 0 sns exc drv sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 array

* comparator in precharge at trim code 16, its preamp loaded by the latch
xcomparator vdd 0 vint sample sample_b 0 0 vdd 0 0 0 0 cmp ibias_cmp comparator
* the held level is frozen in transfer, so its node gets a dc path that is open at every noise frequency
lhold xcomparator.held vint 1e9

.control
set num_threads=1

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
.endc

.end
