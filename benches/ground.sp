ground: whole column at 500 mV, quiet ground, then 30 mV at 100 MHz on the core's VSS in four phases

.include benches/interface.spice

* TOLERANCES
* The same as the ripple bench's, for the same reason: the bounced runs need reltol=1e-5 and steps of 1 ns
* or less, ten points a bounce period. KLU solves them faster than the sparse solver, with the same codes.
.options reltol=1e-5 klu
.model counter d_cosim simulation="$ROOT/build/rtl/counter_cosim.so" delay=50p

.control
alterparam ripple_on_ground = 1
compose levels values 500 500 500 500 500 0
compose rows values 0 0 0 0 0 0
compose ripples values 0 0.03 0.03 0.03 0.03 0
compose phases values 0 0 90 180 270 0
let max_step = 1n
.endc
.include benches/conversion.ctl
.end
