noise: readout noise at the column line, an estimate from .noise plus the sampling capacitors' kT/C

* SUPPLIES AND BIAS
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 1
vvddpix vddpix_src 0 {vddpix}
rvddpix vddpix_src vddpix 1
xbias vdda 0 ib_ota ib_pre ib_col bias

* PIXEL AT ITS RESET LEVEL ON THE COLUMN
xpix vddpix rst sel pd col 0 pixel3t
vsel sel 0 {vddpix}
xpd pd 0 photodiode
.include benches/photodiode.spice
ccol col 0 2p
xcolside vddpix 0 col cin col_en ib_col colside
vcol_en col_en_src 0 {vddpix}
rcol_en col_en_src col_en 1k

* CORE
xcore vdda 0 cin ramp vref vtrip az vdda 0 dec ib_ota ib_pre core
vramp ramp_src 0 dc 1.6 ac 1
rramp ramp_src ramp 200
vvref vref_src 0 1.0
rvref vref_src vref 1k
vvtrip vtrip_src 0 1.032
rvtrip vtrip_src vtrip 1k
vaz az_src 0 {vdd}
raz az_src az 500

* Reset on through the pfet, so the operating point has PD at VDDPIX and the reset device's noise on PD is
* the hard-reset noise reported beside the readout noise.
vrst rst 0 0

btemp temperature 0 v=temper
.csparam vdd_v=vdd
.csparam az_floor={0.4*vdd}

.control
set num_threads=1

* Noise below 10 kHz is taken out by the double sampling, whose two samples lie about 10 us apart.

* SAMPLING PHASE, COLUMN AND OTA AT THE SAMPLED NODES
op
let gm_follower = @m.xpix.xfollow.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmbs_follower = @m.xpix.xfollow.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let gds_select = @m.xpix.xselect.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_switch = @m.xcolside.xswn.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xcolside.xswp.msky130_fd_pr__pfet_g5v0d10v5[gds]
let temp_c = v(temperature)
let aout = v(xcore.aout)
echo "temperature_c = $&temp_c" > noise_values
echo "gm_follower = $&gm_follower" >> noise_values
echo "gmbs_follower = $&gmbs_follower" >> noise_values
echo "gds_select = $&gds_select" >> noise_values
echo "gds_switch = $&gds_switch" >> noise_values
echo "aout_sampling_v = $&aout" >> noise_values
noise v(cin) vramp dec 20 10k 1g 1
setplot noise2
print all > noise_column
destroy all
noise v(xcore.aout) vramp dec 20 10k 1g 1
setplot noise2
print all > noise_autozero
destroy all

* CONVERSION PHASE, AZ HELD IN DEEP SUBTHRESHOLD
alter vcol_en dc = 0
dc vaz $&vdd_v $&az_floor -5m
let gap = abs(v(xcore.aout) - v(xcore.sum))
meas dc az_level when gap=0.03 rise=1
let az_hold = az_level + 5m
alter vaz dc = $&az_hold
set az_value = "$&az_hold"
destroy all
op
let aout = v(xcore.aout)
echo "aout_conversion_v = $&aout" >> noise_values
echo "az_hold_v = $az_value" >> noise_values
ac lin 1 10k 10k
let gain = mag(v(xcore.outp) - v(xcore.outn))
echo "gain_ramp_to_preamp = $&gain" >> noise_values
destroy all
noise v(xcore.outp, xcore.outn) vramp dec 20 10k 1g 1
setplot noise2
print all > noise_conversion
.endc
.end
