* nokit device models
.param sw_mm_vth0_nokit__nfet = 1.0e-02 ; vt
+ sw_mm_vth0_nokit__pfet = 2.0e-02 ; vt
.include devices.spice
