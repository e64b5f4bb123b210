ripple: whole column at 500 mV, quiet VDDA, then 30 mV and 100 mV at 100 MHz in four phases each

.include benches/interface.spice
.model counter d_cosim simulation="$ROOT/build/rtl/counter_cosim.so" delay=1p

.control
compose levels values 500 500 500 500 500 500 500 500 500 0
compose rows values 0 0 0 0 0 0 0 0 0 0
compose ripples values 0 0.03 0.03 0.03 0.03 0.1 0.1 0.1 0.1 0
compose phases values 0 0 90 180 270 0 90 180 270 0
.endc
.include benches/conversion.ctl
.end
