* The analog interface with the digital mode's drivers (row, ramp, clock, load, clear and count direction).
* Its counter hookup and d_cosim model are those of the analog interface.

.include benches/drive_dds.spice
.include benches/supplies.spice

* COUNTER
.include benches/counter.spice
