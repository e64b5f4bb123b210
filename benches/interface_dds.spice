.include benches/drive_dds.spice
.include benches/supplies.spice

* COUNTER
.include benches/counter.spice
