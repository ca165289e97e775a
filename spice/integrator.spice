.subckt integrator vdd vss vref sns vint ph1 ph1_b ibias

* bias input and reference branches
* 5 ua unit, l=1 so the tail still copies it with 0.2 v across at slow
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3 vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folding source reference, cascoded like the folding sources so both see the same vsd
xmb2 pref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* same 1 ua/um as the output cascodes
xmb2c vbp vcp pref vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos cascode gate
* narrow diode leaves 0.26 v across the folding sources at slow, 0.47 v at fast
xmb4 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nmos cascode gate
xmb5 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* weak diode leaves 0.16 v across the sinks at slow
xmb6 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58

* tail
* 16 units, 77 ua at typical and 48 ua from the 3.3 ua that the bias gives at slow
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16

* input pair
* gm 590 us at slow with 24 ua a side, moderate inversion
xm1 foldl vref tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 foldr sns tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* folding sources
* 16 units, 50 ua at slow, so the slew current is the whole tail current
xm3 foldl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 mult=16
xm4 foldr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 mult=16

* pmos cascodes
* l=1 for output resistance, l=0.35 gave an intrinsic gain of only 12
xm5 mirror vcp foldl vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm6 vint vcp foldr vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* nmos cascodes
xm7 mirror vcn sinkl vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8 vint vcn sinkr vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror sinks
xm9 sinkl mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm10 sinkr mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* feedback capacitor
* 600 array units, so cf tracks cu at every cap corner
* top plate on sns, so the bottom plate's substrate capacitance loads the output and not the summing node
xcf sns vint sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 m=600 mult=600

* reset switch and dummy
* 0.2 kohm at typical; at ss, -40 c and 1.62 v the switch has little overdrive at mid-supply,
* and w=4 left a reset tail with two 6 pf pair capacitors on sns that the sampled level missed
xsw sns ph1 vint vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdum sns ph1_b sns vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference decoupling
* 5 pf, so the kick from the two input pairs decays with the 10 kohm source in 50 ns
* 10 pf left a 100 ns tail that added 220 ns to the settling at slow
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 m=2 mult=2

* wire loads, estimates until the block is drawn
* vint includes about 0.2 pf of cf bottom plate to substrate
cw1 sns vss 20f
cw2 vint vss 220f
cw3 foldl vss 5f
cw4 foldr vss 5f
cw5 mirror vss 5f
cw6 tail vss 5f
cw7 vref vss 10f
.ends integrator
