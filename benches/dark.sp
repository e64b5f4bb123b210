dark: two dark pixels on one column, read in turn

.include benches/interface.spice
.model counter d_cosim simulation="$ROOT/build/rtl/counter_cosim.so" delay=50p

.control
* Junction leakage gives a dark pixel about 80 mV of column signal at 125 C, so the clock-off pass runs
* further than the level asks for.
set first_pass_codes = 192
compose levels values 0 0 0
compose rows values 0 1 0
compose ripples values 0 0 0
compose phases values 0 0 0
let max_step = 20n
.endc
.include benches/conversion.ctl
.end
