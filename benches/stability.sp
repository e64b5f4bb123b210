stability: ota loop gain in the auto-zero and conversion phases, from the closed-loop response at VREF

.param vref_ac=1 ramp_ac=0
.include benches/small_signal.spice

.control
let worst = 180

* The closed-loop gain from VREF is H = T/(beta (1 + T)), so the loop gain is T = H/(H0 - H), with H0 = 1/beta
* read at 30 kHz, above the hold gate's corner and far below the crossover. Phase 0 is the auto-zero phase
* and phase 1 the conversion phase.
foreach phase 0 1
  if $phase = 1
    alter vcol_en dc = 0
    alter vaz dc = $az_value
  end
  op
  let aout = v(xcore.aout)
  let sum = v(xcore.sum)
  echo "phase $phase operating point: AOUT $&aout V, SUM $&sum V"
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
echo "hold_corner_hz = $hold_corner"
if $?hold_failed
  echo "error: no phase margin is given"
else
  echo "phase_margin_deg = $worst_margin"
end
.endc
.end
