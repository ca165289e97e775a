Crossings
=========

The sign-off corners move process, passives, temperature and supply together. The crossings below
take the combinations that those corners leave out, and each block's shortest testbench is run once
at each of them, outside CI. Every row is held at every crossing, including the settling and noise
rows that sign-off judges at one corner only. The rows and limits are those of the sign-off
configuration, under the same names.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - Supply
     - Resistors and capacitors
   * - cold_slow
     - ss
     - -40 C
     - 1.62 V
     - low
   * - hot_fast_low_supply
     - ff
     - 125 C
     - 1.62 V
     - low
   * - hot_fast_slow_passives
     - ff
     - 125 C
     - 1.98 V
     - high

Results
-------

The figures are from ``make crossings`` on 2026-12-23 at commit 662f07b with uncommitted changes,
and every figure is simulated from the extracted layout of comparator_core and the schematics of the
other blocks. Each figure is given as measured. The verdict and result of each row are those of
signoff 1.6c, whose verdict on the whole run was PASS. The noise figure is an estimate from .noise,
which sees no sampling and no clock.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - cold_slow
     - hot_fast_low_supply
     - hot_fast_slow_passives
     - Netlist
     - Verdict
     - Signoff's result
   * - ``settling``
     - at most 600
     - ns
     - 180.9
     - 170.4
     - 320.5
     - schematic
     - pass
     - 320.5 ns (at most 600) at hot_fast_slow_passives; 3 values from 170.4 to 320.5
   * - ``recovery``
     - at most 2.5
     - fF
     - 0
     - 0
     - 0
     - schematic
     - pass
     - 0 fF (at most 2.5) at cold_slow; 3 values from 0 to 0
   * - ``phase_margin``
     - at least 55
     - deg
     - 103.2
     - 103.2
     - 99.7
     - schematic
     - pass
     - 99.7 deg (at least 55) at hot_fast_slow_passives; 3 values from 99.7 to 103.2
   * - ``margin_cs0``
     - at least 55
     - deg
     - 92
     - 91.2
     - 90.3
     - schematic
     - pass
     - 90.3 deg (at least 55) at hot_fast_slow_passives; 3 values from 90.3 to 92
   * - ``margin_reset``
     - at least 55
     - deg
     - 94.2
     - 89.2
     - 88.4
     - schematic
     - pass
     - 88.4 deg (at least 55) at hot_fast_slow_passives; 3 values from 88.4 to 94.2
   * - ``comparator_resolve``
     - at most 50
     - ns
     - 1.01755
     - 0.719379
     - 0.417175
     - schematic
     - pass
     - 1.01755 ns (at most 50) at cold_slow; 3 values from 0.41718 to 1.0175
   * - ``startup``
     - at most 20
     - us
     - 9.38
     - 8.98
     - 7.84
     - schematic
     - pass
     - 9.38 us (at most 20) at cold_slow; 3 values from 7.84 to 9.38
   * - ``noise``
     - at most 2.5
     - fF
     - 1.86238
     - 2.471
     - 2.4724
     - schematic
     - pass
     - 2.4724 fF (at most 2.5) at hot_fast_slow_passives; 3 values from 1.8624 to 2.4724
   * - ``ph2_length``
     - at least 600
     - ns
     - 828.906
     - 794.691
     - 622.137
     - schematic
     - pass
     - 622.137 ns (at least 600) at hot_fast_slow_passives; 3 values from 622.14 to 828.91
   * - ``sample_lead``
     - at least 70
     - ns
     - 72.231
     - 88.195
     - 161.957
     - schematic
     - pass
     - 72.231 ns (at least 70) at cold_slow; 3 values from 72.231 to 161.96
   * - ``trim_range``
     - at least 8.4
     - mV
     - 10.5859
     - 13.2734
     - 10.7734
     - schematic
     - pass
     - 10.5859 mV (at least 8.4) at cold_slow; 3 values from 10.586 to 13.273
   * - ``hold_half_step``
     - 0.4 to 0.6
     - 
     - 0.51476
     - 0.510889
     - 0.517041
     - schematic
     - pass
     - 0.517041 (at least 0.4, at most 0.6) at hot_fast_slow_passives; 3 values from 0.51089 to 0.51704
   * - ``array_weights``
     - at most 0.5
     - units
     - 0.0082
     - 0.0062
     - 0.0075
     - schematic
     - pass
     - 0.0082 units (at most 0.5) at cold_slow; 3 values from 0.0062 to 0.0082
