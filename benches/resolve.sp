comparator decision time for 1 mV, preamp gain, kickback and current

.include benches/comparator_fixture.spice

.end
