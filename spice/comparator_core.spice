.subckt comparator_core vdd vss vint held sample sample_b tail cascode_gate outp outm
+ strobe trimp trimm latch_a latch_b

* sample switch and dummy
* lvt, so 0.1 v of overdrive is left at ss, -40 c and 1.62 v with vint at mid-supply
xsw held sample vint vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half size, both ends on the held node, takes back the switch's channel charge
xsd held sample_b held vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamp pair
* 720 um2 each, eight times the first pair's area for a third of its offset, at twice
* its w/l, which takes the pair deeper into weak inversion and raises gm to the
* limit; two rows of sixteen fingers, aabbbbaaaabbbbaa over its complement, give
* both devices the same mean diffusion lengths
xm1 cascode_m vint tail vss sky130_fd_pr__nfet_01v8_lvt w=240 l=3 ad=69.6 as=69.6 pd=480.58 ps=480.58
xm2 cascode_p held tail vss sky130_fd_pr__nfet_01v8_lvt w=240 l=3 ad=69.6 as=69.6 pd=480.58 ps=480.58

* cascodes keep the latch kick off vint and the held node
xc1 outm cascode_gate cascode_m vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc2 outp cascode_gate cascode_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loads, 4 x 10.1 kohm a side
* a 25% larger drop than the first loads for 25% more gain, which divides every latch
* offset at vint; more would push the pair into triode at ff, 125 c; w 1.41 for four
* times the old area, and l 43.84 with the heads' 263 ohm for 10.14 kohm a bar
xr1a vdd outm1 vss sky130_fd_pr__res_high_po w=1.41 l=43.84
xr1b outm1 outm2 vss sky130_fd_pr__res_high_po w=1.41 l=43.84
xr1c outm2 outm3 vss sky130_fd_pr__res_high_po w=1.41 l=43.84
xr1d outm3 outm vss sky130_fd_pr__res_high_po w=1.41 l=43.84
xr2a vdd outp1 vss sky130_fd_pr__res_high_po w=1.41 l=43.84
xr2b outp1 outp2 vss sky130_fd_pr__res_high_po w=1.41 l=43.84
xr2c outp2 outp3 vss sky130_fd_pr__res_high_po w=1.41 l=43.84
xr2d outp3 outp vss sky130_fd_pr__res_high_po w=1.41 l=43.84

* strongarm latch
xlt latch_tail strobe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input and cross pairs at four times their old area and the same w/l, which
* halves their share of the offset and still decides in under 2 ns at slow
xla drain_a outp latch_tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlb drain_b outm latch_tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.6 ad=4.64 as=4.64 pd=32.58 ps=32.58
* trim pair at the main pair's length, its gates at the preamp outputs' common mode;
* 1 um sets a 0.34 mv step at vint through the preamp's gain of 8 and leaves range
* above 8.4 mv at ss; scaling the first 0.9 um with the latch to 1.8 um gave 0.86 mv
xta drain_a trimp latch_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb drain_b trimm latch_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna latch_a latch_b drain_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb latch_b latch_a drain_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt because the regular pfet threshold is 1.14 v at slow
xpa latch_a latch_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb latch_b latch_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak precharge spreads the kick into the preamp outputs over several ns
xra latch_a strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb latch_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrc drain_a strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd drain_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends comparator_core
