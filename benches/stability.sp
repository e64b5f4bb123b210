stability: ota loop gain in the auto-zero and conversion phases, from the closed-loop response at VREF

* SUPPLIES AND BIAS
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 1
vvddpix vddpix_src 0 {vddpix}
rvddpix vddpix_src vddpix 1
xbias vdda 0 ib_ota ib_pre ib_col bias

* PIXEL HELD IN RESET ON THE COLUMN
xpix vddpix 0 vddpix pd col 0 pixel3t
ccol col 0 2p
xcolside vddpix 0 col cin col_en ib_col colside
vcol_en col_en_src 0 {vddpix}
rcol_en col_en_src col_en 1k

* CORE
* In the conversion phase AZ is held at the lowest DC level at which the gate's subthreshold conduction
* holds AOUT within 30 mV of SUM against the junction leakage. That gives the ota DC feedback through
* megohms, whose pole lies decades below the crossover.
xcore vdda 0 cin ramp vref vtrip az vdda 0 dec ib_ota ib_pre core
vramp ramp_src 0 1.6
rramp ramp_src ramp 200
vvref vref_src 0 dc 1.0 ac 1
rvref vref_src vref 1k
vvtrip vtrip_src 0 1.032
rvtrip vtrip_src vtrip 1k
vaz az_src 0 {vdd}
raz az_src az 500

.csparam vdd_v=vdd
.csparam az_floor={0.4*vdd}

.control
set num_threads=1
let worst = 180

* The closed-loop gain from VREF is H = T/(beta (1 + T)), so the loop gain is T = H/(H0 - H), with H0 = 1/beta
* read at 30 kHz, above the hold gate's corner and far below the crossover. Phase 0 is the auto-zero phase and phase 1 the conversion phase.
foreach phase 0 1
  if $phase = 1
    alter vcol_en dc = 0
    dc vaz $&vdd_v $&az_floor -5m
    let gap = abs(v(xcore.aout) - v(xcore.sum))
    meas dc az_level when gap=0.03 rise=1
    let az_hold = az_level + 5m
    echo "phase 1: AZ held at $&az_hold V"
    alter vaz dc = $&az_hold
    destroy all
  end
  op
  let aout = v(xcore.aout)
  let sum = v(xcore.sum)
  echo "phase $phase operating point: AOUT $&aout V, SUM $&sum V"
  if abs(aout - 1.032) > 0.1
    echo "error: AOUT is $&aout V in phase $phase, not near VTRIP"
    set worst_value = "none"
  end
  ac dec 20 30k 1g
  let h = v(xcore.aout) / v(vref)
  let h0 = mag(h[0])
  let loop = h / (h0 - h)
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * ph(loop)
  meas ac crossover when loop_mag=1 fall=1
  meas ac phase_at find loop_phase at=crossover
  let margin = 180 + phase_at
  let dc_db = 20 * log10(loop_mag[0])
  let crossover_mhz = crossover / 1e6
  echo "phase $phase: loop gain $&dc_db dB at 30 kHz, crossover $&crossover_mhz MHz, margin $&margin deg"
  if margin < worst
    let worst = margin
  end
  set worst_margin = "$&worst"
end
if $?worst_value
  echo "error: no phase margin is given"
else
  echo "phase_margin_deg = $worst_margin"
end
.endc
.end
