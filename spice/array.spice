.subckt array vdd vss sns exc excn drv diff sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0

* sensor drive plate
* 1 kohm and 6.4 pF of sensor need under 15 ns, so the driver stays well under 1 kohm
xexc exc drv vdd vss array_inverter wn=8 wp=16

* second plate of a bridged pair, rising with drv in diff mode
* the gate's wide nand keeps its delay to a few hundred ps, so excn stays within 5 ns of exc
xexcn_gate excn_gate drv diff vdd vss array_nand wn=1.68 wp=1.68
xexcn excn excn_gate vdd vss array_inverter wn=8 wp=16

* bank drivers, plate = sel and drv
* widths scale with the bank so every plate settles in under 10 ns at slow
* bank 7 is driven inverted in diff mode
xd7 vdd vss sel7 drv diff plate7 array_driver_msb wn=6 wp=12
xd6 vdd vss sel6 drv plate6 array_driver wn=3 wp=6
xd5 vdd vss sel5 drv plate5 array_driver wn=1.5 wp=3
xd4 vdd vss sel4 drv plate4 array_driver wn=0.84 wp=1.68
xd3 vdd vss sel3 drv plate3 array_driver wn=0.42 wp=0.84
xd2 vdd vss sel2 drv plate2 array_driver wn=0.42 wp=0.84
xd1 vdd vss sel1 drv plate1 array_driver wn=0.42 wp=0.84
xd0 vdd vss sel0 drv plate0 array_driver wn=0.42 wp=0.84

* banks of 1 to 128 units, top plate on sns
xb7 sns plate7 array_x128
xb6a sns plate6 array_x32
xb6b sns plate6 array_x32
xb5 sns plate5 array_x32
xb4a sns plate4 array_x8
xb4b sns plate4 array_x8
xb3 sns plate3 array_x8
xb2a sns plate2 array_x2
xb2b sns plate2 array_x2
xb1 sns plate1 array_x2
xb0 sns plate0 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39

* wire loads, estimates until the array is drawn
* 0.4 fF a unit of plate routing, 150 fF of common plate
cw7 plate7 vss 51f
cw6 plate6 vss 26f
cw5 plate5 vss 13f
cw4 plate4 vss 6.4f
cw3 plate3 vss 3.2f
cw2 plate2 vss 2f
cw1 plate1 vss 1f
cw0 plate0 vss 1f
cwsns sns vss 150f
cwexc exc vss 20f
cwexcn excn vss 20f
cwdiff diff vss 10f
cwdrv drv vss 30f
.ends array

.subckt array_driver vdd vss sel drv plate wn=0.42 wp=0.84
* nand then inverter, so plates rest at vss while drv is low
xn1 gate sel mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 mid drv vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1 gate sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 gate drv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv plate gate vdd vss array_inverter wn={wn} wp={wp}
cwg gate vss 2f
.ends array_driver

.subckt array_driver_msb vdd vss sel drv diff plate wn=6 wp=12
* single: plate = sel and drv, at vss in ph1
* diff: plate = nand(drv, not sel), at vdd in ph1 whatever sel is
xdrv_b drv_b drv vdd vss array_inverter wn=0.42 wp=0.84
xdiff_b diff_b diff vdd vss array_inverter wn=0.42 wp=0.84
xsingle gate_single sel drv vdd vss array_nand wn=0.84 wp=0.84

* nor(sel, not drv)
xdn1 gate_diff sel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdn2 gate_diff drv_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdp1 gate_diff sel nor_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.48 as=0.48 pd=3.94 ps=3.94
xdp2 nor_mid drv_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.48 as=0.48 pd=3.94 ps=3.94

* mode select, static, so pass gates serve
* 1 um gates put about 0.1 ns on the output stage's input
xts_n gate diff_b gate_single vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xts_p gate diff gate_single vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtd_n gate diff gate_diff vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtd_p gate diff_b gate_diff vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xinv plate gate vdd vss array_inverter wn={wn} wp={wp}
cwg gate vss 2f
.ends array_driver_msb

.subckt array_nand out a b vdd vss wn=0.84 wp=0.84
xn1 out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends array_nand

.subckt array_inverter out in vdd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends array_inverter

* unit groups, each unit its own instance so each draws its own mismatch
.subckt array_x2 top bottom
xc0 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
.ends array_x2

.subckt array_x8 top bottom
x0 top bottom array_x2
x1 top bottom array_x2
x2 top bottom array_x2
x3 top bottom array_x2
.ends array_x8

.subckt array_x32 top bottom
x0 top bottom array_x8
x1 top bottom array_x8
x2 top bottom array_x8
x3 top bottom array_x8
.ends array_x32

.subckt array_x128 top bottom
x0 top bottom array_x32
x1 top bottom array_x32
x2 top bottom array_x32
x3 top bottom array_x32
.ends array_x128
