* comparator fixture: the wrapper behind 1 kohm from a stepped integrator output, the phases
* and trim pins as the macro drives them, and one transient of three decisions for the
* decision time, preamp gain, kickback and current; the comparator and decision-time
* decks include it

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

* the supply lives in the const plot, where the comparator deck's search finds it after
* destroy all; figures are set only once measured
let supply = 0
let half = 0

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
.endc
