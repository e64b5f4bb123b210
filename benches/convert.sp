convert: whole column, one level at 500 mV

.include benches/interface.spice
.model counter d_cosim simulation="$ROOT/build/rtl/counter_cosim.so" delay=1p
.param iph_per_mv=3.8p
.csparam iph_per_mv=iph_per_mv
.csparam vdd_v=vdd
.csparam vddpix_v=vddpix
.csparam t_ramp_v=t_ramp
.csparam period_v=period
.csparam pedestal_v={1000*(vtrip_level-vref_level)}

.control
compose levels values 500 0
compose rows values 0 0
compose ripples values 0 0
compose phases values 0 0
.endc
.include benches/conversion.ctl
.end
