Design notes
============

Each entry is a failure met while designing, with its cause and the fix that is now in the design.

Bias
----

A weak always-on pull-up (pfet_01v8, w = 0.42 um, l = 20 um) stopped the run at ss, because the model fails its parameter check ("Pclm is not positive") at that length. It would also have drawn about 1 uA. The start-up now uses xms1, which runs from vbp with its gate on vbn and is cut off once the core conducts.

An lvt PMOS mirror let the core start with the start-up cut at ff and 125 C. Subthreshold leakage lifted vbn to 0.25 V during the ramp. A leakage shunt kept it off but took 35% of the current at fast. The mirror and the outputs are now regular-Vt pfet_01v8, so a dead start-up stays dead at every corner and the planted fault is seen.

With the regular-Vt mirror the first start-up circuit hung half-on (vbn at 0.3 V with no output current at slow, 83 nA at fast), because xms3 fed vbp into vbn. xms3 now pulls vbp to vss, and xms2 is stronger than xms1, so no half-on state is left.

Phases
------

The non-overlap delay was 345 ns at slow. A regular-Vt trip inverter with l = 2 um switches in subthreshold at ss, -40 C and 1.62 V and added 48 ns. The trip inverter is now an nfet_01v8 against a pfet_01v8_lvt, which trips near 0.40 VDD, rises to 0.43 VDD at slow and falls to 0.375 VDD at fast. This moves against the RC spread and cuts it from +20/-17% to +14/-11%.

ngspice's meas prints each result as "name = value", which the sign-off reads as a figure. The phases bench sends every meas to /dev/null and echoes only its figures.
