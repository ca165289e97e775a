.subckt nokit__nfet d g s b mult=1
.param l = 1 w = 1
+ swx_vth = {sw_vth0_nokit__nfet+sw_mm_vth0_nokit__nfet*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
mnfet d g s b nmodel l = {l} w = {w}
+ delvto = {swx_vth*(0.5*4/l+1.5)}
.ends nokit__nfet
.subckt nokit__pfet d g s b mult=1
.param l = 1 w = 1
mpfet d g s b pmodel l = {l} w = {w} m = {mult}
+ delvto = {sw_mm_vth0_nokit__pfet*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends nokit__pfet
