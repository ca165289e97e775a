.subckt phases vdd vss clk hold ph1 ph1_b ph2 drv strobe sample sample_b

* clock input
xmi1 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi2 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3 clk_buf clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi4 clk_buf clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ph1 delay
* ramp1 is held at vdd while clk is low and falls through the resistor once clk rises
xma1 ramp1 clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma2 tail1 clk_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 330 kohm into 0.82 pF, 250 ns at typical
xra1 ramp1 seg1a vss sky130_fd_pr__res_high_po w=0.35 l=106
xra2 seg1a seg1b vss sky130_fd_pr__res_high_po w=0.35 l=106
xra3 seg1b tail1 vss sky130_fd_pr__res_high_po w=0.35 l=106
xca ramp1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* trip near 0.4 vdd: regular nfet against lvt pfet moves it up at slow and down at fast,
* which takes about 7 % off each end of the rc spread
xma3 late1 ramp1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma4 late1 ramp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ph1 gate and drivers
xma5 ph1_n clk_buf stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma6 stack1 late1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma7 ph1_n clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma8 ph1_n late1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset switch w=4 and dummy w=2 plus wire
xma9 ph1 ph1_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma10 ph1 ph1_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma11 ph1_b ph1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma12 ph1_b ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sample delay
* ramp4 is held at vdd while ph1 is high and falls through the resistor once it falls,
* the same rc as the ph2 delay at 0.55 of its capacitance, so sample opens about 145 ns
* after ph1 and keeps over 40% of the non-overlap before drv, also at the crossings
xmf1 ramp4 ph1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf2 tail4 ph1_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrf1 ramp4 seg4a vss sky130_fd_pr__res_high_po w=0.35 l=106
xrf2 seg4a seg4b vss sky130_fd_pr__res_high_po w=0.35 l=106
xrf3 seg4b tail4 vss sky130_fd_pr__res_high_po w=0.35 l=106
xcf ramp4 vss sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xmf3 late4 ramp4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf4 late4 ramp4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sample drivers
* sample_b follows sample by one gate, so the dummy takes its charge just after the switch opens
xmf5 sample late4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf6 sample late4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf7 sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf8 sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ph2 delay
xmb1 ramp2 clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2 tail2 clk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb1 ramp2 seg2a vss sky130_fd_pr__res_high_po w=0.35 l=106
xrb2 seg2a seg2b vss sky130_fd_pr__res_high_po w=0.35 l=106
xrb3 seg2b tail2 vss sky130_fd_pr__res_high_po w=0.35 l=106
xcb ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmb3 late2 ramp2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb4 late2 ramp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ph2 gate, strobe and drivers
xmb5 ph2_n clk_b stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb6 stack2 late2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7 ph2_n clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb8 ph2_n late2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb9 ph2 ph2_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb10 ph2 ph2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* comparator latch clock, about 80 fF
xmb11 strobe ph2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb12 strobe ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drv clear delay
* about 25 ns after ph1 rises, so the plates move only with the reset switch closed
xmc1 ramp3 ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc2 tail3 ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrc1 ramp3 tail3 vss sky130_fd_pr__res_high_po w=0.35 l=110
xcc ramp3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmc3 clear ramp3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4 clear ramp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drv latch
* nor latch set by ph2, cleared by the delayed ph1 or by hold
xmd2 q_b ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd3 q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd4 qbx ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd5 q_b q qbx vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd6 q clear vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd7 q hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd8 q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd9 qx1 clear vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmd10 qx2 hold qx1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmd11 q q_b qx2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* drv driver
xme1 drv_b q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xme2 drv_b q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* eight bank nand inputs and the exc driver, about 60 fF
xme3 drv drv_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme4 drv drv_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads, estimates until drawn
cw1 clk_buf vss 5f
cw2 clk_b vss 5f
cw3 ramp1 vss 5f
cw4 ramp2 vss 5f
cw5 ph1 vss 10f
cw6 ph1_b vss 10f
cw7 ph2 vss 5f
cw8 drv vss 10f
cw9 strobe vss 10f
cw10 ramp4 vss 5f
cw11 sample vss 5f
cw12 sample_b vss 5f

.ends phases
