* latch block testbench

.include cells/preamp.spice
.include cells/latch.spice

.param step=0.5m

* SUPPLIES
vpre vdda_pre 0 {vdd}
vlatch vdda_latch 0 {vdd}
vother vdda_other 0 {vdd}

* CLOCK AND LOAD
* The first rising edge after LOAD falls is at 25 ns.
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vload load_src 0 pwl(0 {vdd} 22n {vdd} 22.2n 0)
rload load_src load 500

* INPUTS
vtrip_src vtrip_src 0 1.032
vabove above_src 0 {1.032+step}
vbelow below_src 0 {1.032-step}
rtrip vtrip_src inn 1k
ctrip inn 0 2p
rabove above_src inp_above 1k
rbelow below_src inp_below 1k
cabove inp_above 0 1p $ ota output load
cbelow inp_below 0 1p

* INPUT ABOVE VTRIP
ibias vdda_pre ib 2u
xpre vdda_pre 0 inp_above inn outp outn ib preamp
xlat vdda_latch 0 clk load outp outn dec latch
cdec dec 0 5f

* INPUT BELOW VTRIP
ibias_other vdda_pre ib_other 2u
xpre_other vdda_pre 0 inp_below inn outp_other outn_other ib_other preamp
xlat_other vdda_other 0 clk load outp_other outn_other dec_other latch
cdec_other dec_other 0 5f

.control
set num_threads=1
save clk dec dec_other vdda_latch i(vlatch)
tran 10p 80n
let half = v(vdda_latch)[0]/2
meas tran t_clk when v(clk)=$&half rise=3
meas tran t_dec when v(dec)=$&half rise=1
let resolve_ns = (t_dec-t_clk)*1e9
meas tran dec_other_max max v(dec_other) from=23n to=80n
let wrong_sign_dec = dec_other_max gt half
meas tran iavg avg i(vlatch) from=40n to=80n
let ilatch_ua = -iavg*1e6
print resolve_ns wrong_sign_dec ilatch_ua
.endc
