inl8: whole column, eight levels over 0.8 V

.include benches/interface.spice
.model counter d_cosim simulation="$ROOT/build/rtl/counter_cosim.so" delay=50p

.control
compose levels values 50 164 279 393 507 621 736 850 0
compose rows values 0 0 0 0 0 0 0 0 0
compose ripples values 0 0 0 0 0 0 0 0 0
compose phases values 0 0 0 0 0 0 0 0 0
let max_step = 20n
.endc
.include benches/conversion.ctl
.end
