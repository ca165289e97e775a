phase generator timing, drv in hold and supply current

vsupply vdd 0 {vdd}

* clock and hold
vclock clock_source 0 pulse(0 {vdd} 100n 5n 5n 995n 2u)
rclock clock_source clk 200
vhold hold_source 0 pwl(0 0 8.5u 0 8.51u {vdd})
rhold hold_source hold 1k

xphases vdd 0 clk hold ph1 ph1_b ph2 drv strobe sample sample_b phases

* reset switch and dummy gates
xreset vint ph1 sns 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy sns ph1_b sns 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsns sns 0 {vdd/2}
vvint vint 0 {vdd/2}

* array and comparator inputs
cdrv drv 0 60f
cstrobe strobe 0 80f
cph2 ph2 0 5f

* sample switch and its dummy
csample sample 0 10f
csample_b sample_b 0 5f

.control
set num_threads=1
save vdd clk ph1 ph2 drv strobe sample vsupply#branch
tran 0.2n 12u

* measures are sent to /dev/null because signoff reads every printed name = value line as a figure
let half = v(vdd)[0]/2

* third period, hold low
meas tran t_clk_rise when v(clk)=half rise=3 > /dev/null
meas tran t_ph1_rise when v(ph1)=half rise=3 > /dev/null
meas tran t_ph1_fall when v(ph1)=half fall=3 > /dev/null
meas tran t_ph2_fall when v(ph2)=half fall=3 > /dev/null
meas tran t_ph2_rise when v(ph2)=half rise=3 > /dev/null
meas tran t_ph2_next when v(ph2)=half fall=4 > /dev/null
meas tran t_strobe_rise when v(strobe)=half rise=3 > /dev/null
meas tran t_drv_fall when v(drv)=half fall=3 > /dev/null
meas tran t_sample_fall when v(sample)=half fall=1 td=t_ph1_fall > /dev/null
meas tran t_drv_rise when v(drv)=half rise=1 td=t_ph1_fall > /dev/null
meas tran t_strobe_next when v(strobe)=half rise=1 td=t_drv_rise > /dev/null
meas tran i_supply avg vsupply#branch from=4.1u to=6.1u > /dev/null

* fifth period, hold high
meas tran v_drv_hold max v(drv) from=9.1u to=11.1u > /dev/null

let ph1_width = (t_ph1_fall - t_ph1_rise)*1e9
let ph2_width = (t_ph2_next - t_ph2_rise)*1e9
let gap_rise = (t_ph1_rise - t_ph2_fall)*1e9
let gap_fall = (t_ph2_rise - t_ph1_fall)*1e9
let gap = gap_rise
if gap_fall < gap_rise
  let gap = gap_fall
end
let clear = (t_drv_fall - t_ph1_rise)*1e9
let strobe_delay = (t_strobe_rise - t_clk_rise)*1e9
let current = -i_supply*1e6
let sample_delay = (t_sample_fall - t_ph1_fall)*1e9
let sample_lead = (t_drv_rise - t_sample_fall)*1e9
let drv_strobe = (t_strobe_next - t_drv_rise)*1e9
echo "ph1_ns = $&ph1_width"
echo "ph2_ns = $&ph2_width"
echo "nonoverlap_ns = $&gap"
echo "drv_clear_ns = $&clear"
echo "strobe_ns = $&strobe_delay"
echo "phases_ua = $&current"
echo "drv_in_hold_v = $&v_drv_hold"
echo "sample_delay_ns = $&sample_delay"
echo "sample_lead_ns = $&sample_lead"
echo "drv_strobe_ns = $&drv_strobe"
.endc

.end
