comparator decision time, trim and kickback

vsupply vdd 0 {vdd}
vmeter vdd vdd_comparator 0

* bias, with a diode standing in for the integrator
xbias vdd 0 ibias_int ibias_cmp bias
xload ibias_int ibias_int 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* inputs behind the integrator and vref source impedances
vref ref 0 {vdd/2}
vstep step ref pwl(0 1m 0.8u 1m 0.805u -1m 2.8u -1m 2.805u 1m)
voffset source step dc 0 ac 1
rinp source inp 1k
rinn ref inn 1k

vstrobe strobe_source 0 pulse(0 {vdd} 0.3u 2n 2n 1.248u 2u)
rstrobe strobe_source strobe 200

vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdut vdd_comparator 0 inp inn strobe trim4 trim3 trim2 trim1 trim0 cmp ibias_cmp comparator
cwire cmp 0 20f

* the latch sees under 10 mv on a 1.4 v common mode, and at the default reltol
* the integration error flips decisions; 1e-5 gives the same thresholds as 1e-6
.option reltol=1e-5

.control
set num_threads=1
save v(vdd) v(inp) v(source) v(inn) v(ref) v(strobe) v(cmp) i(vmeter) v(xdut.outp) v(xdut.outm)

* results are declared before the first analysis so that they live in the
* const plot and survive the analyses and destroy calls below
let supply = 0
let half = 0
let wrong = 0
let kickback_mv = 0
let idd_ua = 0
let resolve_ns = 0
let preamp_gain = 0
let threshold = vector(3)
let index = 0
let bits = 0
let level = 0
let low = 0
let high = 0
let middle = 0
let decision = 0

* decisions of +1, -1 and +1 mv, each flipping the last
tran 0.2n 5u
let supply = v(vdd)[0]
let half = supply/2
meas tran cmp_first find v(cmp) at=2.29u > /dev/null
meas tran cmp_second find v(cmp) at=4.29u > /dev/null
meas tran cmp_third find v(cmp) at=5u > /dev/null
let wrong = (cmp_first lt half) + (cmp_second gt half) + (cmp_third lt half)

* kickback, with inp read only after its own 2 mv input step has settled
let kick_p = abs(v(inp) - v(source))
let kick_n = abs(v(inn) - v(ref))
meas tran kick_peak_p max kick_p from=2.85u to=5u > /dev/null
meas tran kick_peak_n max kick_n from=2.2u to=5u > /dev/null
meas tran current avg i(vmeter) from=2.3u to=4.3u > /dev/null
let kickback_mv = 1000*max(kick_peak_p, kick_peak_n)
let idd_ua = 1e6*current
if wrong gt 0
  echo "wrong_decisions = $&wrong"
else
  meas tran fall_time trig v(strobe) val=$&half rise=1 td=2.2u targ v(cmp) val=$&half fall=1 td=2.2u > /dev/null
  meas tran rise_time trig v(strobe) val=$&half rise=1 td=4.2u targ v(cmp) val=$&half rise=1 td=4.2u > /dev/null
  let resolve_ns = 1e9*max(fall_time, rise_time)
  echo "resolve_ns = $&resolve_ns"
end
echo "kickback_mv = $&kickback_mv"
echo "idd_ua = $&idd_ua"

* preamp gain
ac lin 1 1k 1k
let preamp_gain = mag(v(xdut.outp) - v(xdut.outm))
echo "preamp_gain = $&preamp_gain"

* thresholds at codes 0, 16 and 31, bisecting the input over +-24 mv
* each trial is the first decision after the operating point, taken while
* vstep still adds its +1 mv, which is added back to the result
foreach code 0 16 31
  let bits = $code
  let level = supply*floor(bits/16)
  alter vtrim4 dc = $&level
  let level = supply*(floor(bits/8) - 2*floor(bits/16))
  alter vtrim3 dc = $&level
  let level = supply*(floor(bits/4) - 2*floor(bits/8))
  alter vtrim2 dc = $&level
  let level = supply*(floor(bits/2) - 2*floor(bits/4))
  alter vtrim1 dc = $&level
  let level = supply*(bits - 2*floor(bits/2))
  alter vtrim0 dc = $&level
  let low = -24m
  let high = 24m
  repeat 13
    let middle = (low + high)/2
    alter voffset dc = $&middle
    tran 0.5n 0.4u
    meas tran cmp_final find v(cmp) at=0.39u > /dev/null
    let decision = cmp_final
    destroy all
    if decision gt half
      let high = middle
    else
      let low = middle
    end
  end
  let threshold[index] = 1m + (low + high)/2
  let index = index + 1
end
let offset_mv = 1000*threshold[1]
let trim_range_mv = 1000*(threshold[2] - threshold[0])
let trim_step_mv = trim_range_mv/31
echo "offset_mv = $&offset_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_range_mv = $&trim_range_mv"
.endc

.end
