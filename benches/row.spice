.include cells/column.spice

* TIMING
.param period=10n
.param t_reset=0.5u t_sample=4.5u t_step=4.7u t_reset2=4.7u t_reset2_end=5.0u
.param t_hold=5.7u t_restore=5.8u t_ramp=6.2u
.param ramp_top=1.6 ramp_step=0.25 ramp_slope=0.1e6 ramp_length=10.5u $ 1050 codes, past full scale
.param vref_level=1.0 vtrip_level=1.032
.param iph_per_mv=3.8p $ first guess, scaled in the run

* VALUES FOR THE CONTROL SCRIPT
.csparam iph_per_mv=iph_per_mv
.csparam vdd_v=vdd
.csparam vddpix_v=vddpix
.csparam t_ramp_v=t_ramp
.csparam ramp_stop_v={t_ramp+ramp_length}
.csparam t_sample_v=t_sample
.csparam t_hold_v=t_hold
.csparam t_calibrate_v={t_hold+0.1u}
.csparam period_v=period
.csparam pedestal_v={1000*(vtrip_level-vref_level)}

* DARK PIXEL'S CLOCK-OFF PASS
* Junction leakage gives a dark pixel about 80 mV of column signal at 125 C, so its pass runs this many
* codes further than the level asks for.
.csparam dark_pass_codes=192

* SETTINGS CHANGED BETWEEN PASSES
.param iph_a=0 iph_b=0 sel_a=1 sel_b=0 ripple_pp=0 ripple_phase=0
.param ripple_on_ground=0 $ 1 moves the ripple from VDDA to the core's VSS
.param t_clock=1 clocks=1 t_load_on=1 t_load_off=1.1
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0 b8=0 b9=0

* PIXELS
* Two rows share the reset line, and SEL picks the row that is read.
xpix_a vddpix rst sel_a pd_a col 0 pixel3t
xpix_b vddpix rst sel_b pd_b col 0 pixel3t
.include benches/photodiode.spice
xpd_a pd_a 0 photodiode iph={iph_a}
xpd_b pd_b 0 photodiode iph={iph_b}
