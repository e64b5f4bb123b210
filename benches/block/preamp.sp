* preamp block testbench

.include cells/preamp.spice
.include cells/latch.spice

* SUPPLIES
vdda vdda 0 {vdd}
vpsr vdda_psr 0 {vdd} ac 1
vtrip_src vtrip_src 0 1.032

* GAIN AND BANDWIDTH
vpre vdda_pre 0 {vdd}
ibias vdda_pre ib 2u
vin inp 0 1.032 ac 1
rtrip vtrip_src inn 1k
ctrip inn 0 2p
xpre vdda_pre 0 inp inn outp outn ib preamp
xlat vdda 0 0 0 outp outn dec latch

* SUPPLY REJECTION
* A second copy sees ripple on its own supply, with the inputs quiet.
ibias_psr vdda_psr ib_psr 2u
rtrip_psr vtrip_src inn_psr 1k
ctrip_psr inn_psr 0 2p
rin_psr vtrip_src inp_psr 1k
xpre_psr vdda_psr 0 inp_psr inn_psr outp_psr outn_psr ib_psr preamp
xlat_psr vdda 0 0 0 outp_psr outn_psr dec_psr latch

.control
set num_threads=1
op
let ipre_ua = -i(vpre)*1e6
let out_cm_v = (v(outp)+v(outn))/2
print ipre_ua out_cm_v

ac dec 40 1k 1g
let gain = abs(v(outp)-v(outn))
let gain_vv = gain[0]
let corner = gain_vv/sqrt(2)
meas ac bw_hz when gain=$&corner fall=1
let bw_mhz = bw_hz/1e6
let psr = db(v(outp_psr)-v(outn_psr))
let psr_cm = db((v(outp_psr)+v(outn_psr))/2)
meas ac psr_100mhz_db find psr at=100e6
meas ac psr_cm_100mhz_db find psr_cm at=100e6
print gain_vv bw_mhz
.endc
