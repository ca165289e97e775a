.subckt bias vdd vss ibias_int ibias_cmp

* pmos mirror
* regular vt on purpose: lvt leaks enough at ff and 125 c to start the core without the start-up
xmp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* w/l 4 keeps vsg under 1.35 v at slow, so the core fits in 1.62 v
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* nmos core, ratio 4
* lvt for headroom, w/l 1 keeps the pair in moderate inversion
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2a vbp vbn vr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2b vbp vbn vr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2c vbp vbn vr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2d vbp vbn vr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 20 kohm, sets 5 ua at typical
xr1 vr vss vss sky130_fd_pr__res_high_po w=0.69 l=39

* decoupling
* these also hold vsg and vbn at zero while vdd ramps, so the core cannot start by itself
xc1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2 vdd vbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* start-up
* xms1 runs from vbp with its gate on vbn, so it is cut off once the core conducts
xms1 su vbn vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* strong against xms1 to leave no half-on state
xms2 su vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pulls vbp down until vbn turns xms2 on
xms3 vbp su vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lifts su with vdd during the ramp, before xms1 can conduct
xcs vdd su sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* outputs
* long channel for output resistance, 0.6 % change from 0.3 v to vdd-0.55 v at slow
xmp3 ibias_int vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp4 ibias_cmp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* wire loads, estimates until drawn
cw1 vbn vss 5f
cw2 vbp vss 5f
cw3 su vss 2f
cw4 ibias_int vss 10f
cw5 ibias_cmp vss 10f

.ends bias
