.subckt comparator vdd vss vint sample sample_b strobe hold trim4 trim3 trim2 trim1 trim0 cmp ibias

xcore vdd vss vint held sample sample_b tail cascode_gate outp outm strobe trimp trimm latch_a latch_b
+ comparator_core

* held reference
* 4 pf of mim, several times the preamp pair's gate capacitance, so the held node
* does not follow the tail and divide the input; 1 pf cut the gain from 6.4 to 5.2
xchold held vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* bias mirror
* vgs 0.67 v at slow, inside the 0.3 to vdd-0.55 v that the bias output holds
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 20 ua preamp tail, 4 x ibias, with 0.25 v of headroom at slow
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* about 35 ff on each preamp output halves the latch kick there
xcop outp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcom outm vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* cascode gate
* 1.1 ua into 3 x 85 kohm drops about 0.42 v against the loads' 0.57 v at ff, 125 c and 1.62 v,
* so the gate sits above the outputs and the pair keeps 0.22 v of drain voltage there; the
* pair's drain follows vdd/2 less a constant, and four bars left it 0.11 v, where the gain fell
* 12% from 1.98 to 1.62 v and the trim step rose 21%; a drop that matched the loads put the
* pair in triode (gain 5.9, step +47%); the cascode keeps 0.43 v or more at every process,
* -40 to 125 c and 1.62 to 1.98 v (operating points of the schematic)
xmg cascode_gate ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrg1 vdd cascode_gate1 vss sky130_fd_pr__res_high_po w=0.69 l=180
xrg2 cascode_gate1 cascode_gate2 vss sky130_fd_pr__res_high_po w=0.69 l=180
xrg3 cascode_gate2 cascode_gate vss sky130_fd_pr__res_high_po w=0.69 l=180
xcg cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* trim voltages
* 160 kohm strings from vdd, four times the preamp loads at a quarter of their current,
* so the trim pair's gates sit near the preamp outputs' common mode
xrtrimp0 vdd trimp1 vss sky130_fd_pr__res_high_po w=0.69 l=41.25
xrtrimp1 trimp1 trimp2 vss sky130_fd_pr__res_high_po w=0.69 l=41.25
xrtrimp2 trimp2 trimp3 vss sky130_fd_pr__res_high_po w=0.69 l=41.25
xrtrimp3 trimp3 trimp4 vss sky130_fd_pr__res_high_po w=0.69 l=41.25
xrtrimp4 trimp4 trimp5 vss sky130_fd_pr__res_high_po w=0.69 l=41.25
xrtrimp5 trimp5 trimp6 vss sky130_fd_pr__res_high_po w=0.69 l=41.25
xrtrimp6 trimp6 trimp7 vss sky130_fd_pr__res_high_po w=0.69 l=41.25
xrtrimp7 trimp7 trimp vss sky130_fd_pr__res_high_po w=0.69 l=41.25
xrtrimm0 vdd trimm1 vss sky130_fd_pr__res_high_po w=0.69 l=41.25
xrtrimm1 trimm1 trimm2 vss sky130_fd_pr__res_high_po w=0.69 l=41.25
xrtrimm2 trimm2 trimm3 vss sky130_fd_pr__res_high_po w=0.69 l=41.25
xrtrimm3 trimm3 trimm4 vss sky130_fd_pr__res_high_po w=0.69 l=41.25
xrtrimm4 trimm4 trimm5 vss sky130_fd_pr__res_high_po w=0.69 l=41.25
xrtrimm5 trimm5 trimm6 vss sky130_fd_pr__res_high_po w=0.69 l=41.25
xrtrimm6 trimm6 trimm7 vss sky130_fd_pr__res_high_po w=0.69 l=41.25
xrtrimm7 trimm7 trimm vss sky130_fd_pr__res_high_po w=0.69 l=41.25
xctp trimp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xctm trimm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* common-mode sinks
* 2.5 ua a side of bias current less 0.9 ua of a near-flat one, so the strings drop a little
* more than the preamp loads when hot and less when cold; the trim pair's weight rises with
* its gates against the main pair's (the step by about 1% for each 3 mv), and this holds the
* step within a few percent where equal drops left it 22% high at 125 c; a smaller share
* tilts the step lower when cold and higher when hot, which raised the macro's correction
* drift at 125 c and 1.62 v, so the share stays at 0.9 ua
xmcp trimp ibias vss vss sky130_fd_pr__nfet_01v8 w=4.96 l=2 ad=1.438 as=1.438 pd=10.5 ps=10.5
xmcm trimm ibias vss vss sky130_fd_pr__nfet_01v8 w=4.96 l=2 ad=1.438 as=1.438 pd=10.5 ps=10.5
xfsp trimp flat_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.94 l=4 ad=1.723 as=1.723 pd=12.46 ps=12.46
xfsm trimm flat_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.94 l=4 ad=1.723 as=1.723 pd=12.46 ps=12.46
xfkp trimp flat vss vss sky130_fd_pr__nfet_01v8 w=1.47 l=4 ad=0.426 as=0.426 pd=3.52 ps=3.52
xfkm trimm flat vss vss sky130_fd_pr__nfet_01v8 w=1.47 l=4 ad=0.426 as=0.426 pd=3.52 ps=3.52

* near-flat current
* the resistor takes the gate voltage of xmf1 over 1.1 mohm, which barely moves with
* temperature at this current; the sources above take 1.49 times the mirror current and the
* sinks 1.47 times xmf1's, so each string is fed their difference, 1.47 times the resistor's
xmx1 flat_mirror ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx2 flat_mirror flat_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3 flat flat_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf1 flat flat vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrf1 flat flat1 vss sky130_fd_pr__res_high_po w=0.35 l=212
xrf2 flat1 flat2 vss sky130_fd_pr__res_high_po w=0.35 l=212
xrf3 flat2 flat3 vss sky130_fd_pr__res_high_po w=0.35 l=212
xrf4 flat3 flat4 vss sky130_fd_pr__res_high_po w=0.35 l=212
xrf5 flat4 vss vss sky130_fd_pr__res_high_po w=0.35 l=212

* trim units
* 56 na each; a code moves one unit from trimm to trimp, two units across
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
* the fixed unit on trimm that balances code 16 is split in two halves, each two units in
* series; hold steers one half to trimp, so both trim gates move by the same half unit and
* the shift stays half a step at every code, where one gate alone gave 0.2 to 0.7 of a step
xuf1a dac_half1 ibias half1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuf1b half1 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuf2a dac_half2 ibias half2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuf2b half2 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* always on, so both halves see the drop of a steering switch as every unit does
xsf1 trimm vdd dac_half1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsf2 trimm hold_b dac_half2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsh2 trimp hold dac_half2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim steering, a set bit sinks its units from trimp and raises the threshold
xsp0 trimp trim0 dac0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsm0 trimm trim0_b dac0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1 trimp trim1 dac1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsm1 trimm trim1_b dac1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2 trimp trim2 dac2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsm2 trimm trim2_b dac2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3 trimp trim3 dac3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsm3 trimm trim3_b dac3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp4 trimp trim4 dac4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsm4 trimm trim4_b dac4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim and hold inverters, minimum size on static inputs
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
xinh hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiph hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch output buffers
* each side drives an inverter of its own, so both see the same load in precharge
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

* output buffer for the bridge input and 20 ff of wire
xbn1 cmp_b q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbp1 cmp_b q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbn2 cmp cmp_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbp2 cmp cmp_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* wire loads of the wrapper, estimates until it is drawn
cw1 tail vss 5f
cw2 trimp vss 3f
cw3 trimm vss 3f
cw4 q vss 2f
cw5 q_b vss 2f
cw6 cmp vss 5f

.ends comparator
