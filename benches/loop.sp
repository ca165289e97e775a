Dricap integrator loop gain

.include spice/comparator.spice
.param cu = {sw_cap_mim_ca*(3.39+sw_cap_mim_dw*1e6)**2}
.param csensor = {255*cu}
.param csensor2 = 0
.param differential = 0
.param phase1 = 0
.param transfer = 1

* supplies and bias
vdd vdd 0 {vdd}
xbias vdd 0 ibias_int ibias_cmp bias

* the loop is closed inside the cell and cannot be broken at the summing node,
* so the + input is driven and the loop gain is t = h/(1 - h) with h = v(sns)/v(vref)
vref vref 0 dc {vdd/2} ac 1

* phases through 500 ohm
vph1 ph1_source 0 {phase1*vdd}
rph1 ph1_source ph1 500
vph1b ph1_b_source 0 {(1-phase1)*vdd}
rph1b ph1_b_source ph1_b 500
vsample sample_source 0 {phase1*vdd}
rsample sample_source sample 500
vsample_b sample_b_source 0 {(1-phase1)*vdd}
rsample_b sample_b_source sample_b 500
vdrv drv_source 0 {transfer*vdd}
rdrv drv_source drv 500

* single mode until the diff case
vdiff diff 0 {differential*vdd}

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

* sensor
csensor exc sense {csensor}
csensor2 excn sense {csensor2}
rsensor sense sns 1k
cparasitic sense 0 2p

* the summing node has no dc path while the reset switch is open,
* so a huge inductor closes the loop at dc only to set the operating point
lbias vint sns 1e9

xintegrator vdd 0 vref sns vint ph1 ph1_b ibias_int integrator
xarray vdd 0 sns exc excn drv diff sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 array

* comparator in precharge at trim code 16, its sample switch closed only in reset
xcomparator vdd 0 vint sample sample_b 0 0 vdd 0 0 0 0 cmp ibias_cmp comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sns) v(vref)

* settling case
ac dec 20 100 300meg
let h = v(sns)/v(vref)
let t = h/(1-h)
let gain_db = db(t)
let phase_deg = cph(t)*180/pi
wrdata loop_settle.dat gain_db phase_deg
let dc_gain = gain_db[0]
echo "dc_gain_db = $&dc_gain"

* no sensor
alterparam csensor = 0
reset
ac dec 20 100 300meg
let h = v(sns)/v(vref)
let t = h/(1-h)
let gain_db = db(t)
let phase_deg = cph(t)*180/pi
wrdata loop_cs0.dat gain_db phase_deg

* reset phase, without sensor because that loop is the faster one
alterparam phase1 = 1
alterparam transfer = 0
reset
ac dec 20 100 300meg
let h = v(sns)/v(vref)
let t = h/(1-h)
let gain_db = db(t)
let phase_deg = cph(t)*180/pi
wrdata loop_reset.dat gain_db phase_deg

* diff mode in transfer, both halves of the pair at 6.4 pF
alterparam phase1 = 0
alterparam transfer = 1
alterparam csensor = 6.4p
alterparam csensor2 = 6.4p
alterparam differential = 1
reset
ac dec 20 100 300meg
let h = v(sns)/v(vref)
let t = h/(1-h)
let gain_db = db(t)
let phase_deg = cph(t)*180/pi
wrdata loop_diff.dat gain_db phase_deg
.endc

.end
