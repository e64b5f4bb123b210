ripple: whole column at 500 mV, quiet VDDA, then 30 mV and 100 mV at 100 MHz in four phases each

.include benches/interface.spice

* TOLERANCES
* The rippled runs need reltol=1e-5 and steps of 1 ns or less, ten points a ripple period. At the
* configuration's reltol=1e-4 the trip of a 30 mV run at 90 deg moved by 1.1 LSB against 1e-5, and by
* 0.01 LSB between 1e-5 and reltol=1e-4 with chgtol=1e-16.
.options reltol=1e-5
.model counter d_cosim simulation="$ROOT/build/rtl/counter_cosim.so" delay=50p

.control
compose levels values 500 500 500 500 500 500 500 500 500 0
compose rows values 0 0 0 0 0 0 0 0 0 0
compose ripples values 0 0.03 0.03 0.03 0.03 0.1 0.1 0.1 0.1 0
compose phases values 0 0 90 180 270 0 90 180 270 0
let max_step = 1n
.endc
.include benches/conversion.ctl
.end
