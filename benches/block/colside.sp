* colside charge injection onto CIN when COL_EN falls

.include cells/pixel3t.spice

.param t_open=1u

* SUPPLIES
vpix vddpix_src 0 {vddpix}
rpix vddpix_src vddpix 1
vbias vdd_bias 0 {vdd}
ibias vdd_bias ib_col 1u

* PIXEL AT ITS RESET LEVEL
xpixel vddpix vddpix vddpix vddpix col 0 pixel3t
ccolumn col 0 2p $ column wire estimate

* COLUMN SIDE
ven enable_src 0 pwl(0 {vddpix} {t_open} {vddpix} {t_open+1n} 0)
ren enable_src col_en 1k
xcolside vddpix 0 col cin col_en ib_col colside

* C1 AS THE CORE DRAWS IT
xc1a sum cin sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc1b sum cin sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc1c sum cin sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc1d sum cin sky130_fd_pr__cap_mim_m3_1 w=11 l=11
ccin cin 0 10f $ wire to the core
vsum sum 0 1.0 $ summing node stand-in

.control
set num_threads=1
save v(col) v(cin) v(col_en)
tran 0.5n 1.2u

meas tran cin_before find v(cin) at=0.995u
meas tran cin_after find v(cin) at=1.1u
meas tran col_level find v(col) at=0.995u
let injection_mv = (cin_after - cin_before)*1000
echo "injection_mv = $&injection_mv"
.endc
.end
