* ota block testbench

.include cells/ota.spice
.include cells/preamp.spice

.param cunit_w=22 cunit_l=22

* COMMON SOURCES
vref_src vref_src 0 1.0
vtrip_src vtrip_src 0 1.032
vramp_src ramp_src 0 1.6
vcol_src col_src 0 1.0
vpre vdda_pre 0 {vdd}
vazon az_on 0 {vdd}
vazoff az_off 0 0

* AUTO-ZERO LOOP GAIN
* The loop is broken at the ota input. The inductor carries the DC feedback and the
* injection cap drives the input alone at AC.
vaz vdda_az 0 {vdd}
iaz vdda_az ib_az 2u
rref_az vref_src inp_az 1k
cref_az inp_az 0 2p
xota_az vdda_az 0 0 inp_az inn_az out_az ib_az ota
lbreak_az sum_az inn_az 1e9
cinject_az inn_az inject_az 1
vinject_az inject_az 0 0 ac 1
xc1_az sum_az cin_az sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xcr_az sum_az ramp_az sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2_az sum_az out_az sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
rcol_az col_src cin_az 1k
rramp_az ramp_src ramp_az 200
xtgn_az out_az az_on sum_az 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp_az out_az az_off sum_az vdda_az sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipre_az vdda_pre ibpre_az 2u
rtrip_az vtrip_src inn_pre_az 1k
ctrip_az inn_pre_az 0 2p
xpre_az vdda_pre 0 out_az inn_pre_az outp_az outn_az ibpre_az preamp

* CONVERSION LOOP GAIN
* AZ is open. A 10 Mohm path with a 32 mV source sets the DC point at VTRIP and is
* negligible above 100 kHz.
vconv vdda_conv 0 {vdd}
iconv vdda_conv ib_conv 2u
rref_conv vref_src inp_conv 1k
cref_conv inp_conv 0 2p
xota_conv vdda_conv 0 0 inp_conv inn_conv out_conv ib_conv ota
lbreak_conv sum_conv inn_conv 1e9
cinject_conv inn_conv inject_conv 1
vinject_conv inject_conv 0 0 ac 1
xc1_conv sum_conv cin_conv sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xcr_conv sum_conv ramp_conv sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2_conv sum_conv out_conv sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
rcol_conv col_src cin_conv 1k
rramp_conv ramp_src ramp_conv 200
xtgn_conv out_conv az_off sum_conv 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp_conv out_conv az_on sum_conv vdda_conv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdc_conv out_conv dc_conv 32m
rdc_conv dc_conv sum_conv 10meg
ipre_conv vdda_pre ibpre_conv 2u
rtrip_conv vtrip_src inn_pre_conv 1k
ctrip_conv inn_pre_conv 0 2p
xpre_conv vdda_pre 0 out_conv inn_pre_conv outp_conv outn_conv ibpre_conv preamp

* SUPPLY REJECTION
* Closed conversion loop with the ripple on the ota supply only.
vpsr vdda_psr 0 {vdd} ac 1
ipsr vdda_psr ib_psr 2u
rref_psr vref_src inp_psr 1k
cref_psr inp_psr 0 2p
xota_psr vdda_psr 0 0 inp_psr sum_psr out_psr ib_psr ota
xc1_psr sum_psr cin_psr sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xcr_psr sum_psr ramp_psr sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2_psr sum_psr out_psr sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
rcol_psr col_src cin_psr 1k
rramp_psr ramp_src ramp_psr 200
xtgn_psr out_psr az_off sum_psr 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp_psr out_psr vdda_psr sum_psr vdda_psr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdc_psr out_psr dc_psr 32m
rdc_psr dc_psr sum_psr 10meg
ipre_psr vdda_pre ibpre_psr 2u
rtrip_psr vtrip_src inn_pre_psr 1k
ctrip_psr inn_pre_psr 0 2p
xpre_psr vdda_pre 0 out_psr inn_pre_psr outp_psr outn_psr ibpre_psr preamp

* SETTLING
* Auto-zero until 200 ns, then CIN moves OUT down to 0.35 V and the ramp steps it up by 0.9 V at 2 us.
vstep vdda_step 0 {vdd}
istep vdda_step ib_step 2u
rref_step vref_src inp_step 1k
cref_step inp_step 0 2p
xota_step vdda_step 0 0 inp_step sum_step out_step ib_step ota
xc1_step sum_step cin_step sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xcr_step sum_step ramp_step sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2_step sum_step out_step sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
vcol_step col_step 0 pwl(0 1.0 500n 1.0 510n 1.65)
rcol_step col_step cin_step 1k
vramp_step ramp_step_src 0 pwl(0 1.6 2u 1.6 2.01u 0.7)
rramp_step ramp_step_src ramp_step 200
vazn_step azn_src 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
vazp_step azp_src 0 pwl(0 0 200n 0 200.2n {vdd})
razn_step azn_src azn_step 500
razp_step azp_src azp_step 500
xtgn_step out_step azn_step sum_step 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp_step out_step azp_step sum_step vdda_step sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipre_step vdda_pre ibpre_step 2u
rtrip_step vtrip_src inn_pre_step 1k
ctrip_step inn_pre_step 0 2p
xpre_step vdda_pre 0 out_step inn_pre_step outp_step outn_step ibpre_step preamp

.control
set num_threads=1
op
let iota_ua = -i(vconv)*1e6
let out_conv_v = v(out_conv)
print iota_ua out_conv_v

ac dec 20 1 1g
let loop_az = -v(sum_az)/v(inn_az)
let loop_conv = -v(sum_conv)/v(inn_conv)
let mag_az = db(loop_az)
let mag_conv = db(loop_conv)
let phase_az = 180/pi*cph(loop_az)
let phase_conv = 180/pi*cph(loop_conv)
meas ac gain_db find mag_az at=1
meas ac ugf_az when mag_az=0 fall=1
meas ac ugf_conv when mag_conv=0 fall=1
meas ac phase_az_ugf find phase_az at=ugf_az
meas ac phase_conv_ugf find phase_conv at=ugf_conv
let pm_az_deg = 180+phase_az_ugf
let pm_conv_deg = 180+phase_conv_ugf
let ugf_mhz = ugf_conv/1e6
let ugf_az_mhz = ugf_az/1e6
let psr = db(v(out_psr))
meas ac psr_100mhz_db find psr at=100e6
print pm_az_deg pm_conv_deg ugf_mhz ugf_az_mhz

* Restore the loops for the transient. The 1e9 H breaks stall the time step otherwise.
alter lbreak_az = 1n
alter lbreak_conv = 1n
alter cinject_az = 1f
alter cinject_conv = 1f
option noinit
save out_step
tran 1n 4u
meas tran out_final find v(out_step) at=4u
meas tran out_low find v(out_step) at=1.99u
let error = abs(v(out_step)-out_final)
meas tran t_settle when error=1m cross=last
let settle_ns = t_settle*1e9-2000
print out_low out_final settle_ns
.endc
