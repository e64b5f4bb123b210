* The deck that includes it gives the counter's d_cosim model, whose path needs $ROOT. Its outputs are
* given 50 ps of delay. With 1 ps, d_cosim asked for a step ending 0.33 ps after a clock edge, ngspice
* sometimes ended it a few fs before the edge it had already passed to the counter, and the replayed edge
* counted twice or a code bit was lost (862 read as 864 inside a window, 284 read as 28 at its end).

.include benches/drive.spice
.include benches/supplies.spice

* COUNTER
* analog mode: counting up, CLEAR low
vclear clear 0 0
vup up 0 {vdd}
.include benches/counter.spice
