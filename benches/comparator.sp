comparator decision time, trim and kickback

.include spice/comparator.spice
.include spice/bias.spice

vsupply vdd 0 {vdd}
vmeter vdd vdd_comparator 0

* bias, with a diode standing in for the integrator
xbias vdd 0 ibias_int ibias_cmp bias
xload ibias_int ibias_int 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* integrator output behind 1 kohm: mid-supply while sampled, then a step of v(amplitude)
* times +1, -1 and +1 in the three transfers that end at 1, 3 and 5 us
vref ref 0 {vdd/2}
vamplitude amplitude 0 dc 1m
vshape shape 0 pwl(0 0 0.25u 0 0.252u 1 1.2u 1 1.202u 0 2.25u 0 2.252u -1 3.2u -1 3.202u 0
+ 4.25u 0 4.252u 1 5.2u 1 5.202u 0)
bsource source 0 v = v(ref) + v(amplitude)*v(shape)
rinp source vint 1k

* phases as the phase generator gives them: sample falls 150 ns after ph1 and
* 100 ns before the transfer, strobe rises at the end of the transfer
vsample sample_source 0 pwl(0 {vdd} 0.15u {vdd} 0.152u 0 1.25u 0 1.252u {vdd} 2.15u {vdd} 2.152u 0
+ 3.25u 0 3.252u {vdd} 4.15u {vdd} 4.152u 0)
rsample sample_source sample 500
vsample_b sample_b_source 0 pwl(0 0 0.154u 0 0.156u {vdd} 1.25u {vdd} 1.252u 0 2.154u 0 2.156u {vdd}
+ 3.25u {vdd} 3.252u 0 4.154u 0 4.156u {vdd})
rsample_b sample_b_source sample_b 500
vstrobe strobe_source 0 pwl(0 0 1u 0 1.002u {vdd} 2.25u {vdd} 2.252u 0 3u 0 3.002u {vdd} 4.25u {vdd}
+ 4.252u 0 5u 0 5.002u {vdd})
rstrobe strobe_source strobe 200

vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhold hold 0 0

xdut vdd_comparator 0 vint sample sample_b strobe hold trim4 trim3 trim2 trim1 trim0 cmp ibias_cmp comparator
cwire cmp 0 20f

* the latch sees under 10 mv on a 1.4 v common mode, and at the default reltol
* the integration error flips decisions; 1e-5 gives the same thresholds as 1e-6
.option reltol=1e-5

.control
set num_threads=1
save v(vdd) v(vint) v(source) v(strobe) v(cmp) i(vmeter) v(xdut.outp) v(xdut.outm) v(xdut.held)

* search state lives in the const plot, so that destroy all in the search keeps it;
* figures are set only once measured
let supply = 0
let half = 0
let threshold = vector(10)
let measured = 0*vector(10)
let selected = 0
let index = 0
let bits = 0
let level = 0
let low = 0
let high = 0
let middle = 0
let decision = 0
let bracketed = 0
let expected = 0
let upper = 0

* decisions of +1, -1 and +1 mv, each flipping the last
tran 0.2n 5.3u
let supply = v(vdd)[0]
let half = supply/2
meas tran cmp_first find v(cmp) at=2.9u > /dev/null
meas tran cmp_second find v(cmp) at=4.9u > /dev/null
meas tran cmp_third find v(cmp) at=5.3u > /dev/null
let wrong = (cmp_first lt half) + (cmp_second gt half) + (cmp_third lt half)
echo "wrong_decisions = $&wrong"
if wrong eq 0
  meas tran fall_time trig v(strobe) val=$&half rise=1 td=2.9u targ v(cmp) val=$&half fall=1 td=2.9u > /dev/null
  meas tran rise_time trig v(strobe) val=$&half rise=1 td=4.9u targ v(cmp) val=$&half rise=1 td=4.9u > /dev/null
  let resolve_ns = 1e9*max(fall_time, rise_time)
  echo "resolve_ns = $&resolve_ns"
end

* preamp gain from the outputs just before the strobe, at +1 and -1 mv
let preamp_out = v(xdut.outp) - v(xdut.outm)
meas tran out_high find preamp_out at=0.98u > /dev/null
meas tran out_low find preamp_out at=2.98u > /dev/null
let preamp_gain = (out_high - out_low)/2m
echo "preamp_gain = $&preamp_gain"

* kickback on the integrator output, and the held level's step across a decision
let kick = abs(v(vint) - v(source))
meas tran kick_peak max kick from=2.9u to=3.25u > /dev/null
meas tran held_before find v(xdut.held) at=2.95u > /dev/null
meas tran held_after find v(xdut.held) at=3.2u > /dev/null
let kickback_mv = 1000*max(kick_peak, abs(held_after - held_before))
echo "kickback_mv = $&kickback_mv"
meas tran current avg i(vmeter) from=1u to=3u > /dev/null
if current gt 0
  let idd_ua = 1e6*current
  echo "idd_ua = $&idd_ua"
end

* thresholds at codes 0 and 31 for the range, and at codes 1, 16 and 30, each with its upper
* neighbour and in hold, for hold's shift against its own step; an entry of 100 + code is that
* code in hold; each trial is the first decision after the operating point
* a threshold counts only when -16 mv decides low and +16 mv high, because the
* bisection alone would read a threshold outside the window as its nearer end
foreach entry 0 31 1 2 101 16 17 116 30 130
  let selected = $entry
  let bits = selected - 100*floor(selected/100)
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
  let level = supply*floor(selected/100)
  alter vhold dc = $&level

  * window ends; a low decision can read a few nV below 0, and a failed meas leaves -1
  let bracketed = 1
  let expected = 0
  foreach edge -16m 16m
    alter vamplitude dc = $edge
    let cmp_final = -1
    tran 0.5n 1.1u
    meas tran cmp_final find v(cmp) at=1.09u > /dev/null
    let decision = cmp_final
    destroy all
    if decision lt -0.5
      let bracketed = 0
    end
    let upper = decision gt half
    if upper ne expected
      let bracketed = 0
    end
    let expected = 1
  end

  * bisection
  if bracketed
    let low = -16m
    let high = 16m
    repeat 13
      let middle = (low + high)/2
      alter vamplitude dc = $&middle
      let cmp_final = -1
      tran 0.5n 1.1u
      meas tran cmp_final find v(cmp) at=1.09u > /dev/null
      let decision = cmp_final
      destroy all
      if decision lt -0.5
        let bracketed = 0
      end
      if decision gt half
        let high = middle
      else
        let low = middle
      end
    end
  end
  if bracketed
    let threshold[index] = (low + high)/2
    let measured[index] = 1
  end
  let index = index + 1
end

* figures from measured thresholds only
if measured[5]
  let offset_mv = 1000*threshold[5]
  echo "offset_mv = $&offset_mv"
end
let ends = measured[0]*measured[1]
if ends
  let trim_range_mv = 1000*(threshold[1] - threshold[0])
  let trim_step_mv = trim_range_mv/31
  echo "trim_step_mv = $&trim_step_mv"
  echo "trim_range_mv = $&trim_range_mv"
end
let shift = measured[5]*measured[7]
if shift
  let hold_shift_mv = 1000*(threshold[7] - threshold[5])
  echo "hold_shift_mv = $&hold_shift_mv"
end

* hold's shift over the step to the next code, which is where the search must round;
* ngspice divides by zero without an error
let every = measured[5]*measured[6]*measured[7]
if every
  let step = threshold[6] - threshold[5]
  if step ne 0
    let hold_step_ratio = (threshold[7] - threshold[5])/step
    echo "hold_step_ratio = $&hold_step_ratio"
  end
end
let every = measured[2]*measured[3]*measured[4]
if every
  let step = threshold[3] - threshold[2]
  if step ne 0
    let hold_step_ratio_code1 = (threshold[4] - threshold[2])/step
    echo "hold_step_ratio_code1 = $&hold_step_ratio_code1"
  end
end
let every = measured[8]*measured[1]*measured[9]
if every
  let step = threshold[1] - threshold[8]
  if step ne 0
    let hold_step_ratio_code30 = (threshold[9] - threshold[8])/step
    echo "hold_step_ratio_code30 = $&hold_step_ratio_code30"
  end
end
.endc

.end
