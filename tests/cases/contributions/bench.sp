comparator decision time, trim and kickback

.include spice/comparator.spice
vsupply vdd 0 {vdd}
vamplitude amplitude 0 dc 1m
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhold hold 0 0
xdut vdd 0 vint sample sample_b strobe hold trim4 trim3 trim2 trim1 trim0 cmp ibias_cmp comparator

.control
set num_threads=1
  foreach edge -16m 16m
    alter vamplitude dc = $edge
    let cmp_final = -1
    tran 0.5n 1.1u
    meas tran cmp_final find v(cmp) at=1.09u > /dev/null
  end
.endc

.end
