dds_dark: digital-mode column offset at dark and column gain at about 500 mV, clock off

.include benches/interface_dds.spice
.model counter d_cosim simulation="$ROOT/build/rtl/counter_cosim.so" delay=50p

.control
compose levels values 0 500 0
compose rows values 0 0 0
compose windows values 0 0 0
let calibrate = 0
let max_step = 20n
.endc
.include benches/conversion_dds.ctl
.end
