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
xcore vdda 0 cin ramp vref vtrip az vdda 0 dec ib_ota ib_pre core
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

* CONVERSION-PHASE HOLD
* In the conversion phase AZ is held at the lowest DC level at which the gate's subthreshold conduction
* holds AOUT within 30 mV of SUM against the junction leakage. That gives the ota DC feedback through
* megohms, whose pole lies decades below the crossover. The search leaves the level in az_value, sets
* hold_failed when AOUT is not within 0.1 V of VTRIP there, and restores the auto-zero phase.
.control
set num_threads=1
alter vcol_en dc = 0
dc vaz $&vdd_v $&az_floor -5m
let gap = abs(v(xcore.aout) - v(xcore.sum))
meas dc az_level when gap=0.03 rise=1
let az_hold = az_level + 5m
set az_value = "$&az_hold"
destroy all
alter vaz dc = $az_value
op
let aout = v(xcore.aout)
echo "conversion hold: AZ at $az_value V, AOUT $&aout V"
if abs(aout - 1.032) > 0.1
  echo "error: AOUT is $&aout V with AZ held, not near VTRIP"
  set hold_failed
end
destroy all
alter vaz dc = $&vdd_v
alter vcol_en dc = $&vddpix_v
.endc
