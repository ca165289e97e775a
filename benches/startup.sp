bias start-up from a 10 us supply ramp

vsupply ramp 0 pwl(0 0 10u {vdd})
rsupply ramp vdd 1

xbias vdd 0 ibias_int ibias_cmp bias

* consumer diodes
vsense_int ibias_int load_int 0
vsense_cmp ibias_cmp load_cmp 0
xload_int load_int load_int 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cmp load_cmp load_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save vdd vsense_int#branch vsense_cmp#branch
* uic so that every node starts at 0 v and no operating point starts the core
tran 20n 60u uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) i(vsense_int) i(vsense_cmp)
.endc

.end
