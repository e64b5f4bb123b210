convert990: whole column, one level at 990 mV, the top of the code range

.include benches/interface.spice
.model counter d_cosim simulation="$ROOT/build/rtl/counter_cosim.so" delay=50p

.control
compose levels values 990 0
compose rows values 0 0
compose ripples values 0 0
compose phases values 0 0
let max_step = 20n
.endc
.include benches/conversion.ctl
.end
