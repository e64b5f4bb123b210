* pixel3t and colside, one row sequence with hold and swing check

.include cells/pixel3t.spice
.include cells/colside.spice

.param iph=3n
.param t_select=0.1u t_reset=0.2u t_sample=3.2u t_open=4.2u t_reset_end=4.3u

* SUPPLIES
vpix vddpix_src 0 {vddpix}
rpix vddpix_src vddpix 1
vbias vdd_bias 0 {vdd}
ibias vdd_bias ib_col 1u

* ROW AND COLUMN DRIVERS
vsel select_src 0 pwl(0 0 {t_select} 0 {t_select+1n} {vddpix})
rsel select_src sel 2k
vrst reset_src 0 pwl(0 {vddpix} {t_reset} {vddpix} {t_reset+1n} 0 {t_reset+1u} 0 {t_reset+1u+1n} {vddpix}
+ {t_sample} {vddpix} {t_sample+1n} 0 {t_reset_end} 0 {t_reset_end+1n} {vddpix})
rrst reset_src rst 2k
ven enable_src 0 pwl(0 {vddpix} {t_open} {vddpix} {t_open+1n} 0)
ren enable_src col_en 1k

* PIXEL
xpixel vddpix rst sel pd col 0 pixel3t
.include benches/photodiode.spice
xphotodiode pd 0 photodiode iph={iph}

* COLUMN
ccolumn col 0 2p $ column wire estimate
xcolside vddpix 0 col cin col_en ib_col colside
xc1 cin sum sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vsum sum 0 1.0 $ summing node stand-in

.control
set num_threads=1
save v(col) v(pd) v(cin) v(ib_col) v(xpixel.source) i(vpix)
tran 2n 14.8u

* LEVELS
meas tran col_signal_v find v(col) at=3.19u
meas tran col_reset_v find v(col) at=4.19u
meas tran pd_reset_v find v(pd) at=4.19u
meas tran follower_v find v(xpixel.source) at=4.19u
meas tran pd_start find v(pd) at=1.4u
meas tran pd_end find v(pd) at=3.19u
meas tran ib_col_v find v(ib_col) at=4.1u
meas tran ipix avg i(vpix) from=4.0u to=4.19u
let dv_mv = (col_reset_v - col_signal_v)*1000
let select_drop_mv = (follower_v - col_reset_v)*1000
let pd_cap_ff = 3n*1.79u/(pd_start - pd_end)*1e15
let ipix_ua = -ipix*1e6

* SETTLING AFTER THE SECOND RESET
let window = (time gt 3.2u)*(time lt 4.2u)
let col_error = abs(v(col) - col_reset_v)*window
meas tran t_col_settled when col_error=1m fall=last
let settle_ns = (t_col_settled - 3.2u)*1e9
meas tran cin_reset_v find v(cin) at=4.19u
let cin_error = abs(v(cin) - cin_reset_v)*window
meas tran t_cin_settled when cin_error=1m fall=last
let cin_settle_ns = (t_cin_settled - 3.2u)*1e9

* HOLD ON CIN
meas tran cin_before find v(cin) at=4.195u
meas tran cin_after find v(cin) at=4.25u
meas tran cin_end find v(cin) at=14.7u
let cin_step_mv = (cin_after - cin_before)*1000
let cin_droop_mv = (cin_end - cin_after)*1000

* SWING DURING THE HOLD
* The photodiode keeps discharging through the hold and takes the column down past the load limit.
let col_top = col_reset_v - 0.05
let col_mid = col_reset_v - 0.45
let col_bottom = col_reset_v - 0.85
meas tran t_top when v(col)=$&col_top fall=1 td=4.4u
meas tran t_mid when v(col)=$&col_mid fall=1 td=4.4u
meas tran t_bottom when v(col)=$&col_bottom fall=1 td=4.4u
meas tran pd_top find v(pd) at=$&t_top
meas tran pd_mid find v(pd) at=$&t_mid
meas tran pd_bottom find v(pd) at=$&t_bottom
let gain_upper = 0.4/(pd_top - pd_mid)
let gain_lower = 0.4/(pd_mid - pd_bottom)
let gain_mean = 0.8/(pd_top - pd_bottom)
let col_line = col_top - 0.8*(pd_top - pd_mid)/(pd_top - pd_bottom)
let col_inl_mv = (col_mid - col_line)*1000

* The floor is where the follower gain drops 10% below its mean over the top 0.8 V.
let gain_limit = 0.9*gain_mean
let slope_margin = deriv(v(col)) - gain_limit*deriv(v(pd))
meas tran t_floor when slope_margin=0 rise=1 td=$&t_top
meas tran col_floor_v find v(col) at=$&t_floor
let col_swing_mv = (col_reset_v - col_floor_v)*1000
let swing_above_04_mv = (col_reset_v - 0.4)*1000

* FIGURES
echo "col_reset_v = $&col_reset_v"
echo "col_signal_v = $&col_signal_v"
echo "dv_mv = $&dv_mv"
echo "settle_ns = $&settle_ns"
echo "cin_settle_ns = $&cin_settle_ns"
echo "cin_step_mv = $&cin_step_mv"
echo "cin_droop_mv = $&cin_droop_mv"
echo "ipix_ua = $&ipix_ua"
echo "pd_reset_v = $&pd_reset_v"
echo "pd_cap_ff = $&pd_cap_ff"
echo "select_drop_mv = $&select_drop_mv"
echo "ib_col_v = $&ib_col_v"
echo "gain_upper = $&gain_upper"
echo "gain_lower = $&gain_lower"
echo "gain_mean = $&gain_mean"
echo "col_inl_mv = $&col_inl_mv"
echo "col_floor_v = $&col_floor_v"
echo "col_swing_mv = $&col_swing_mv"
echo "swing_above_04_mv = $&swing_above_04_mv"
.endc
