model conversion: whole column at four levels from 150 to 850 mV, codes from the counter

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include benches/interface.spice
.model counter d_cosim simulation="$ROOT/build/rtl/counter_cosim.so" delay=50p

.control
compose levels values 150 383 617 850 0
compose rows values 0 0 0 0 0
compose ripples values 0 0 0 0 0
compose phases values 0 0 0 0 0
let max_step = 20n
.endc
.include benches/conversion.ctl
.end
