* pixel3t follower gain on a colside column load

.include cells/colside.spice

* SUPPLIES
vpix vddpix_src 0 {vddpix}
rpix vddpix_src vddpix 1
vbias vdd_bias 0 {vdd}
ibias vdd_bias ib_col 1u

* PIXEL
* PD is held below the reset level by vdrop, so PD = VDDPIX - vdrop.
xpixel vddpix vddpix vddpix pd col 0 pixel3t
vdrop vddpix_src pd dc 0

* COLUMN
ccolumn col 0 2p $ column wire estimate
xcolside vddpix 0 col cin vddpix ib_col colside
xc1a cin sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc1b cin sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc1c cin sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc1d cin sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
vsum sum 0 1.0 $ summing node stand-in

.control
set num_threads=1
save v(col) v(pd)
dc vdrop 0 1.2 0.01

* GAIN OVER THE TOP VOLT OF PD
meas dc col_reset find v(col) at=0
meas dc col_low find v(col) at=1.0
let follower_gain = col_reset - col_low
echo "follower_gain = $&follower_gain"
.endc
.end
