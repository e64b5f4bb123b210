.include benches/row.spice

* DIGITAL MODE TIMING
* The zero ramp adds 0.9 us to the row, and every event from the second reset on moves by that much.
.param t_dds_hold=4.4u t_zero=4.8u zero_length=0.64u t_dds_enable=5.55u
.param t_dds_reset2=5.6u t_dds_reset2_end=5.9u t_dds_hold2=6.6u t_dds_restore=6.7u t_dds_ramp=7.1u
.param t_zero_clock=1 zero_clocks=1 t_clear_on=1.2 t_clear_off=1.3
.param digital_preset=32 $ keeps a dark column above code 0
.csparam dds_v=1
.csparam digital_preset=digital_preset
.csparam t_dds_hold_v=t_dds_hold
.csparam t_zero_v=t_zero
.csparam zero_stop_v={t_zero+zero_length}
.csparam t_dds_enable_v=t_dds_enable
.csparam t_dds_hold2_v=t_dds_hold2
.csparam t_dds_restore_v=t_dds_restore
.csparam t_dds_ramp_v=t_dds_ramp
.csparam dds_ramp_stop_v={t_dds_ramp+ramp_length}
.csparam dds_calibrate_v={t_dds_hold2+0.1u}

* ROW AND COLUMN DRIVERS
* COL_EN falls 0.1 us before AZ, so the auto-zero takes in its injection, and falls again on the reset level.
vrst rst_src 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {vddpix} {t_dds_reset2} {vddpix} {t_dds_reset2+1n} 0 {t_dds_reset2_end} 0 {t_dds_reset2_end+1n} {vddpix})
rrst rst_src rst 2k
vsel_a sel_a_src 0 {sel_a*vddpix}
rsel_a sel_a_src sel_a 2k
vsel_b sel_b_src 0 {sel_b*vddpix}
rsel_b sel_b_src sel_b 2k
vcol_en col_en_src 0 pwl(0 {vddpix} {t_dds_hold} {vddpix} {t_dds_hold+1n} 0 {t_dds_enable} 0 {t_dds_enable+1n} {vddpix} {t_dds_hold2} {vddpix} {t_dds_hold2+1n} 0)
rcol_en col_en_src col_en 1k
vaz az_src 0 pwl(0 {vdd} {t_sample} {vdd} {t_sample+200p} 0)
raz az_src az 500

* RAMP
* The zero ramp falls 64 codes from the top and returns. The step and the main ramp follow as in the analog mode.
vramp ramp_src 0 pwl(0 {ramp_top} {t_zero} {ramp_top} {t_zero+zero_length} {ramp_top-ramp_slope*zero_length}
+ {t_zero+zero_length+50n} {ramp_top} {t_dds_reset2} {ramp_top} {t_dds_reset2+50n} {ramp_top-ramp_step}
+ {t_dds_restore} {ramp_top-ramp_step} {t_dds_restore+50n} {ramp_top} {t_dds_ramp} {ramp_top}
+ {t_dds_ramp+ramp_length} {ramp_top-ramp_slope*ramp_length})
rramp ramp_src ramp 200

* REFERENCES
vvref vref_src 0 {vref_level}
rvref vref_src vref 1k
vvtrip vtrip_src 0 {vtrip_level}
rvtrip vtrip_src vtrip 1k

* CLOCK, LOAD AND CLEAR
* One clock train a window, the two in series. The counter's load and clear inputs get one pulse each, and
* the core's LOAD pin gets both, because each must clear the latch's set-reset stage.
vclk_zero clk_zero 0 pulse(0 {vdd} {t_zero_clock} 100p 100p 4.9n {period} {zero_clocks})
vclk clk_src clk_zero pulse(0 {vdd} {t_clock} 100p 100p 4.9n {period} {clocks})
rclk clk_src clk 50
vload load_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 {t_load_on} 0 {t_load_on+200p} {vdd} {t_load_off} {vdd} {t_load_off+200p} 0)
rload load_src load 500
vclear clear_src 0 pwl(0 0 {t_clear_on} 0 {t_clear_on+200p} {vdd} {t_clear_off} {vdd} {t_clear_off+200p} 0)
rclear clear_src clear 500
vlatch_load latch_load_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 {t_load_on} 0 {t_load_on+200p} {vdd} {t_load_off} {vdd}
+ {t_load_off+200p} 0 {t_clear_on} 0 {t_clear_on+200p} {vdd} {t_clear_off} {vdd} {t_clear_off+200p} 0)
rlatch_load latch_load_src latch_load 500

* The counter counts down through the zero conversion and up from COL_EN rising.
vup up_src 0 pwl(0 0 {t_dds_enable} 0 {t_dds_enable+200p} {vdd})
rup up_src up 500

* COLUMN
xcol vdda vddpix 0 vss_core 0 col col_en ramp vref vtrip az latch_load clk dec column
