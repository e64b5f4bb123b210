dds: whole column in digital mode, 500 mV converted, dark and 990 mV clock off

.include benches/interface_dds.spice
.model counter d_cosim simulation="$ROOT/build/rtl/counter_cosim.so" delay=50p

.control
compose levels values 500 0 990 0
compose rows values 0 0 0 0
compose windows values 1 0 0 0
let calibrate = 1
let max_step = 20n
.endc
.include benches/conversion_dds.ctl
.end
