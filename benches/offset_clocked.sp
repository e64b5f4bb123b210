offset clocked: a dark pixel on the whole column, converted through its clocked window

.include benches/interface.spice
.model counter d_cosim simulation="$ROOT/build/rtl/counter_cosim.so" delay=50p

.control
set first_pass_codes = $&dark_pass_codes
compose levels values 0 0
compose rows values 0 0
compose ripples values 0 0
compose phases values 0 0
let max_step = 20n
.endc
.include benches/conversion.ctl
.end
