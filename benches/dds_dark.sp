dds_dark: digital-mode column offset at dark and column gain at about 400 mV, clock off

.include benches/interface_dds.spice
.model counter d_cosim simulation="$ROOT/build/rtl/counter_cosim.so" delay=50p

.control
* The lit level is not calibrated, so the photocurrent's first guess for 500 mV gives about 400 mV.
compose levels values 0 500 0
compose rows values 0 0 0
compose windows values 0 0 0
let calibrate = 0
let max_step = 20n
.endc
.include benches/conversion_dds.ctl
.end
