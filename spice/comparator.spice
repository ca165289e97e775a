.subckt comparator vdd vss inp inn strobe trim4 trim3 trim2 trim1 trim0 cmp ibias

* bias mirror
* vgs 0.67 v at slow, inside the 0.3 to vdd-0.55 v that the bias output holds
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 20 ua tail, 4 x ibias, with 0.25 v of headroom at slow
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* preamp
* near weak inversion for gm 220u at 10 ua, 90 um2 each for matching
xm1 cascode_m inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm2 cascode_p inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
* the cascodes keep the latch kickback off inp and inn (3 mv without them)
xc1 outm cascode_gate cascode_m vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc2 outp cascode_gate cascode_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 4 x 8 kohm, gain 7.3 at typical; same width as the bias resistor so the gain tracks it
xr1a vdd outm1 vss sky130_fd_pr__res_high_po w=0.69 l=16.5
xr1b outm1 outm2 vss sky130_fd_pr__res_high_po w=0.69 l=16.5
xr1c outm2 outm3 vss sky130_fd_pr__res_high_po w=0.69 l=16.5
xr1d outm3 outm vss sky130_fd_pr__res_high_po w=0.69 l=16.5
xr2a vdd outp1 vss sky130_fd_pr__res_high_po w=0.69 l=16.5
xr2b outp1 outp2 vss sky130_fd_pr__res_high_po w=0.69 l=16.5
xr2c outp2 outp3 vss sky130_fd_pr__res_high_po w=0.69 l=16.5
xr2d outp3 outp vss sky130_fd_pr__res_high_po w=0.69 l=16.5
* about 35 fF each, which halves the latch kick on the outputs
xcop outp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcom outm vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* cascode gate
* 1.1 ua into 4 x 85 kohm drops a little more than the loads, so the gate
* sits just below the outputs at every corner (a gate at vdd left the cascodes
* in triode at fast)
xmg cascode_gate ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrg1 vdd cascode_gate1 vss sky130_fd_pr__res_high_po w=0.69 l=180
xrg2 cascode_gate1 cascode_gate2 vss sky130_fd_pr__res_high_po w=0.69 l=180
xrg3 cascode_gate2 cascode_gate3 vss sky130_fd_pr__res_high_po w=0.69 l=180
xrg4 cascode_gate3 cascode_gate vss sky130_fd_pr__res_high_po w=0.69 l=180
xcg cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* trim sinks
* 60 na a unit; a code moves two units across, 0.54 mv at the input.
* at w 0.84 and l 15 the unit current follows the pair gm to within 10 %
* from -40 to 125 c; the shorter w 0.42 l 7.5 unit drifted +14 %
xu0_0 dac0 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu1_0 dac1 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu1_1 dac1 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu2_0 dac2 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu2_1 dac2 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu2_2 dac2 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu2_3 dac2 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3_0 dac3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3_1 dac3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3_2 dac3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3_3 dac3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3_4 dac3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3_5 dac3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3_6 dac3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3_7 dac3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu4_0 dac4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu4_1 dac4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu4_2 dac4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu4_3 dac4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu4_4 dac4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu4_5 dac4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu4_6 dac4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu4_7 dac4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu4_8 dac4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu4_9 dac4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu4_10 dac4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu4_11 dac4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu4_12 dac4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu4_13 dac4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu4_14 dac4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu4_15 dac4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* one fixed unit on the outm side makes code 16 exactly balanced
xuf dac_fixed ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trim steering, a set bit pulls its current through the outp cascode and raises
* the threshold; below the cascodes the switches add no kickback imbalance
xsp0 cascode_p trim0 dac0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsm0 cascode_m trim0_b dac0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1 cascode_p trim1 dac1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsm1 cascode_m trim1_b dac1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2 cascode_p trim2 dac2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsm2 cascode_m trim2_b dac2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3 cascode_p trim3 dac3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsm3 cascode_m trim3_b dac3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp4 cascode_p trim4 dac4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsm4 cascode_m trim4_b dac4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsf cascode_m vdd dac_fixed vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim inverters, minimum size on static inputs
xin0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin4 trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip4 trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* strongarm latch
* l 0.3 on the input and nmos pairs for matching, still under 1 ns at slow
xlt latch_tail strobe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xla drain_a outp latch_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlb drain_b outm latch_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xna latch_a latch_b drain_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb latch_b latch_a drain_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt because the regular pfet threshold is 1.14 v at slow
xpa latch_a latch_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb latch_b latch_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak precharge, to spread the kick into the preamp outputs over several ns
xra latch_a strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb latch_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrc drain_a strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd drain_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch output buffers
* the nand inputs load the latch unequally with the held state, which gave
* a decision that followed the previous one at 1 mv, so each side sees an
* inverter that is low in both during precharge
xga1n decided_a latch_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xga1p decided_a latch_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgb1n decided_b latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgb1p decided_b latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xga2n set_b decided_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xga2p set_b decided_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgb2n reset_b decided_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgb2p reset_b decided_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* nand sr latch
xqpa q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqpb q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqna q set_b q_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqnb q_n q_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpa q_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpb q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrna q_b reset_b q_b_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnb q_b_n q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer for the bridge input and 20 fF of wire
xbn1 cmp_b q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbp1 cmp_b q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbn2 cmp cmp_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbp2 cmp cmp_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* wire loads, estimates until drawn
cw1 tail vss 5f
cw2 outp vss 5f
cw3 outm vss 5f
cw4 latch_a vss 3f
cw5 latch_b vss 3f
cw6 q vss 2f
cw7 q_b vss 2f
cw8 cmp vss 5f

.ends comparator
