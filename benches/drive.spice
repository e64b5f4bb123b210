.include benches/row.spice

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

