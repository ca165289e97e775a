.subckt afe vdd vss clk vref exc excn sns diff hold trim4 trim3 trim2 trim1 trim0
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 cmp
xbias vdd vss ibias_int ibias_cmp bias
xphases vdd vss clk hold ph1 ph1_b ph2 drv strobe sample sample_b phases
xintegrator vdd vss vref sns vint ph1 ph1_b ibias_int integrator
xarray vdd vss sns exc excn drv diff sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 array
xcomparator vdd vss vint sample sample_b strobe hold trim4 trim3 trim2 trim1 trim0 cmp ibias_cmp comparator
.ends afe
