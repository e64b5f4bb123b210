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

* ROW AND COLUMN DRIVERS
vrst rst_src 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {vddpix} {t_reset2} {vddpix} {t_reset2+1n} 0 {t_reset2_end} 0 {t_reset2_end+1n} {vddpix})
rrst rst_src rst 2k
vsel_a sel_a_src 0 {sel_a*vddpix}
rsel_a sel_a_src sel_a 2k
vsel_b sel_b_src 0 {sel_b*vddpix}
rsel_b sel_b_src sel_b 2k
vcol_en col_en_src 0 pwl(0 {vddpix} {t_hold} {vddpix} {t_hold+1n} 0)
rcol_en col_en_src col_en 1k
vaz az_src 0 pwl(0 {vdd} {t_sample} {vdd} {t_sample+200p} 0)
raz az_src az 500

* RAMP
* The ramp steps down while the column is reset, so the ota stays linear when COL_EN falls, and is restored before it runs.
* The step starts with the reset, so its swing at AOUT and the column's largely cancel and the ota slews by their
* difference. Stepped 0.1 us earlier, the ota slewed 1 V at about 1 V/us and was still slewing when COL_EN fell
* at 990 mV and ss_cold.
vramp ramp_src 0 pwl(0 {ramp_top} {t_step} {ramp_top} {t_step+50n} {ramp_top-ramp_step} {t_restore} {ramp_top-ramp_step} {t_restore+50n} {ramp_top} {t_ramp} {ramp_top} {t_ramp+ramp_length} {ramp_top-ramp_slope*ramp_length})
rramp ramp_src ramp 200

* REFERENCES
vvref vref_src 0 {vref_level}
rvref vref_src vref 1k
vvtrip vtrip_src 0 {vtrip_level}
rvtrip vtrip_src vtrip 1k

* CLOCK AND LOAD
vclk clk_src 0 pulse(0 {vdd} {t_clock} 100p 100p 4.9n {period} {clocks})
rclk clk_src clk 50
vload load_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 {t_load_on} 0 {t_load_on+200p} {vdd} {t_load_off} {vdd} {t_load_off+200p} 0)
rload load_src load 500

* COLUMN
xcol vdda vddpix 0 vss_core 0 col col_en ramp vref vtrip az load clk dec column

