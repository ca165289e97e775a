.subckt comparator_core vdd vss inp inm out
* pair
xm1 out inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1.5
xm2 outb inm tail vss sky130_fd_pr__nfet_01v8_lvt w=60
+ l=1.5
xr1a vdd out vss sky130_fd_pr__res_high_po w=0.69 l=16.5
cw1 out vss 2f
.ends comparator_core
.subckt comparator vdd vss inp inm out
xcore vdd vss inp inm out
+ comparator_core
xchold inm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends comparator
xload ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
