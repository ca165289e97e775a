Dricap integrator settling

.include spice/comparator.spice
.param cu = {sw_cap_mim_ca*(3.39+sw_cap_mim_dw*1e6)**2}
.param csensor = {255*cu}
.param differential = 0
.param reset_again = 10u
.csparam cu_ff = {cu*1e15}
.csparam vdd_v = {vdd}
* the settling band is 0.23 mV at slow, far inside the default tolerance
.options reltol=1e-5 vntol=1e-7 abstol=1e-13

* supplies, bias and reference
vdd vdd 0 {vdd}
xbias vdd 0 ibias_int ibias_cmp bias
vmid mid 0 {vdd/2}
rref mid vref 10k

* phases through 500 ohm with 2 ns edges
* the second reset starts at reset_again, which lies past the end of the first run
vph1 ph1_source 0 pwl(0 {vdd} 750n {vdd} 752n 0 {reset_again} 0 {reset_again+2n} {vdd} {reset_again+750n} {vdd} {reset_again+752n} 0)
rph1 ph1_source ph1 500
vph1b ph1_b_source 0 pwl(0 0 750n 0 752n {vdd} {reset_again} {vdd} {reset_again+2n} 0 {reset_again+750n} 0 {reset_again+752n} {vdd})
rph1b ph1_b_source ph1_b 500
* the sample switch opens 150 ns after ph1
vsample sample_source 0 pwl(0 {vdd} 900n {vdd} 902n 0 {reset_again} 0 {reset_again+2n} {vdd} {reset_again+900n} {vdd} {reset_again+902n} 0)
rsample sample_source sample 500
vsample_b sample_b_source 0 pwl(0 0 900n 0 902n {vdd} {reset_again} {vdd} {reset_again+2n} 0 {reset_again+900n} 0 {reset_again+902n} {vdd})
rsample_b sample_b_source sample_b 500
vdrv drv_source 0 pwl(0 0 1000n 0 1002n {vdd} {reset_again+10n} {vdd} {reset_again+12n} 0)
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
* c2 scales with differential and takes no alterparam of its own, because ngspice
* evaluates an altered expression in cu before cu itself and stops
csensor2 excn sense {differential*(6.4p - 127*cu)}
rsensor sense sns 1k
cparasitic sense 0 2p

xintegrator vdd 0 vref sns vint ph1 ph1_b ibias_int integrator
xarray vdd 0 sns exc excn drv diff sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 array

* comparator in precharge at trim code 16
xcomparator vdd 0 vint sample sample_b 0 0 vdd 0 0 0 0 cmp ibias_cmp comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "cu_ff = $&cu_ff"
echo "vdd_v = $&vdd_v"
save vint drv ph1

* full sensor against the 128-unit bit
tran 1n 6u
wrdata settling.dat v(vint) v(drv)

* no sensor, then a second reset
alterparam csensor = 0
alterparam reset_again = 2000n
reset
tran 1n 3u
wrdata recovery.dat v(vint) v(ph1)

* bridged pair 127 units apart, bank 7 held at vdd
alterparam csensor = 6.4p
alterparam differential = 1
alterparam reset_again = 10u
reset
tran 1n 6u
wrdata settling_diff.dat v(vint) v(drv)
.endc

.end
