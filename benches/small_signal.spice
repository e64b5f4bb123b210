* The deck that includes it sets the AC magnitudes vref_ac and ramp_ac.

* SUPPLIES AND BIAS
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 1
vvddpix vddpix_src 0 {vddpix}
rvddpix vddpix_src vddpix 1
xbias vdda 0 ib_ota ib_pre ib_col bias

* PIXEL IN RESET ON THE COLUMN
* The reset pfet is on, so PD sits at VDDPIX in the operating point.
xpix vddpix 0 vddpix pd col 0 pixel3t
.include benches/photodiode.spice
xpd pd 0 photodiode
ccol col 0 2p
xcolside vddpix 0 col cin col_en ib_col colside
vcol_en col_en_src 0 {vddpix}
rcol_en col_en_src col_en 1k

* CORE
* LOAD is held high, so the set-reset stage has one operating point.
xcore vdda 0 0 cin ramp vref vtrip az vdda 0 dec ib_ota ib_pre core
vramp ramp_src 0 dc 1.6 ac {ramp_ac}
rramp ramp_src ramp 200
vvref vref_src 0 dc 1.0 ac {vref_ac}
rvref vref_src vref 1k
vvtrip vtrip_src 0 1.032
rvtrip vtrip_src vtrip 1k
vaz az_src 0 {vdd}
raz az_src az 500

.csparam vdd_v=vdd
.csparam vddpix_v=vddpix
.csparam az_floor={0.4*vdd}
.csparam ramp_ac_v=ramp_ac
.csparam vref_ac_v=vref_ac

* CONVERSION-PHASE HOLD
* In the conversion phase AZ is held at a DC level where the gate conducts only in subthreshold, which gives
* the ota DC feedback through a resistance of hundreds of megohms. The level is found by bisection on the
* high-pass corner of the ramp-to-AOUT gain, read from the gain at 1 kHz against 100 kHz, so the corner sits
* near 100 Hz, two decades below the band that the noise is integrated over. A level where AOUT leaves VTRIP
* by more than 0.1 V counts as too deep. The search leaves the level in az_value and the corner in
* hold_corner, sets hold_failed when no level gives a corner below 1 kHz with AOUT near VTRIP, and restores
* the auto-zero phase.
.control
set num_threads=1
alter vcol_en dc = 0
alter vramp ac = 1
alter vvref ac = 0
setplot const
let az_shallow = vdd_v
let az_deep = az_floor
let az_good = -1
let corner_good = 1e9
let step = 0
while step < 16
  setplot const
  let az_try = (az_shallow + az_deep) / 2
  alter vaz dc = $&az_try
  op
  let aout_now = v(xcore.aout)
  set aout_text = "$&aout_now"
  destroy all
  setplot const
  let aout_try = $aout_text
  if abs(aout_try - 1.032) > 0.1
    let az_deep = az_try
  else
    ac dec 1 1k 100k
    let response = mag(v(xcore.aout))
    let ratio_now = response[0] / response[2]
    set ratio_text = "$&ratio_now"
    destroy all
    setplot const
    let ratio = $ratio_text
    let corner = 1
    if ratio < 0.999
      let corner = 1k * sqrt(1 / (ratio * ratio) - 1)
    end
    if corner > 100
      let az_shallow = az_try
    else
      let az_deep = az_try
      let az_good = az_try
      let corner_good = corner
    end
  end
  let step = step + 1
end
set az_value = "$&az_good"
set hold_corner = "$&corner_good"
echo "conversion hold: AZ at $az_value V, high-pass corner $hold_corner Hz"
if az_good < 0 | corner_good > 1k
  echo "error: no AZ level holds the high-pass corner below 1 kHz with AOUT near VTRIP"
  set hold_failed
  set az_value = "$&az_floor"
end
alter vaz dc = $az_value
op
let aout = v(xcore.aout)
echo "conversion hold: AOUT $&aout V"
destroy all
alter vaz dc = $&vdd_v
alter vcol_en dc = $&vddpix_v
alter vramp ac = $&ramp_ac_v
alter vvref ac = $&vref_ac_v
.endc
