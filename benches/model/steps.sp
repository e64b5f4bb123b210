model steps: large-signal ratio of the ramp's fall to CIN's change, extracted core in a clock-off conversion

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param period=10n
.param t_reset=0.5u t_sample=4.5u t_reset2=4.7u t_reset2_end=5.0u t_hold=5.7u t_restore=5.8u t_ramp=6.2u
.param ramp_top=1.6 ramp_step=0.25 ramp_slope=0.1e6 ramp_length=10.5u
.param cin_top={vddpix-1.3} cin_slope=0

* SUPPLY AND BIAS
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 1
xbias vdda 0 ib_ota ib_pre ib_col bias
vcol_sink ib_col col_in 0
xcol_load col_in col_in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CORE
* The latch is left unclocked, and the trip is read where AOUT reaches the comparator's own trip level.
xcore vdda 0 0 cin ramp vref vtrip az 0 0 dec ib_ota ib_pre core
vvref vref_src 0 1.0
rvref vref_src vref 1k
vvtrip vtrip_src 0 1.032
rvtrip vtrip_src vtrip 1k
vaz az_src 0 pwl(0 {vdd} {t_sample} {vdd} {t_sample+200p} 0)
raz az_src az 500
cdec dec 0 5f

* CIN AS THE COLUMN DRIVES IT
* CIN falls with the integrating pixel until the second reset, returns to the reset level, falls again until
* COL_EN would open the switch, and is then held. The slope carries the ota's tracking error at AZ falling
* into the run, because the summing node follows a moving CIN through the auto-zero gate.
vcin cin_src 0 pwl(0 {cin_top} {t_reset} {cin_top} {t_reset2} {cin_top-cin_slope*(t_reset2-t_reset)}
+ {t_reset2_end} {cin_top} {t_hold} {cin_top-cin_slope*(t_hold-t_reset2_end)})
rcin cin_src cin 5k

* RAMP
vramp ramp_src 0 pwl(0 {ramp_top} {t_reset2} {ramp_top} {t_reset2+50n} {ramp_top-ramp_step} {t_restore} {ramp_top-ramp_step}
+ {t_restore+50n} {ramp_top} {t_ramp} {ramp_top} {t_ramp+ramp_length} {ramp_top-ramp_slope*ramp_length})
rramp ramp_src ramp 200

.csparam t_sample_v=t_sample
.csparam t_hold_v=t_hold
.csparam t_ramp_v=t_ramp
.csparam period_v=period
.csparam ramp_slope_v=ramp_slope
.csparam ramp_stop_v={t_ramp+ramp_length}
.csparam charge_time_v={(t_sample-t_reset)-(t_hold-t_reset2_end)}

* The deck is run with trip_offset_mv, the comparator's trip level above VTRIP from the latch run. Each level
* sets the CIN slope for its difference, and the difference is then read from CIN itself.
.control
set num_threads=1
compose levels values 150 850
echo "cin_mv fall_mv" > steps_values
let index = 0
while index < length(levels)
  setplot const
  let slope = levels[index] * 1e-3 / charge_time_v
  alterparam cin_slope = $&slope
  reset
  save v(cin) v(xcore.aout) v(vtrip)
  let stop = t_ramp_v + (levels[index] + 96) * period_v
  tran 2n $&stop 0 20n
  let above = 1000 * (v(xcore.aout) - v(vtrip)) - $trip_offset_mv
  meas tran crossing when above=0 rise=1 from=$&t_ramp_v
  meas tran cin_sampled find v(cin) at=$&t_sample_v
  meas tran cin_held find v(cin) at=$&crossing
  let cin_mv = 1000 * (cin_held - cin_sampled)
  let fall_mv = 1000 * ramp_slope_v * (crossing - t_ramp_v)
  echo "$&cin_mv $&fall_mv" >> steps_values
  destroy all
  let index = index + 1
end
.endc
.end
