latch: core in auto-zero, VTRIP 0.5 mV either side of AOUT, clock to decision

.param vtrip_level=1.032

* The bias cell is listed in the column's configuration and drawn in no layout, so the core's own
* configuration takes its schematic from here.
.include cells/bias.spice

* SUPPLY AND BIAS
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 1
xbias vdda 0 ib_ota ib_pre ib_col bias
vcol_sink ib_col col_in 0
xcol_load col_in col_in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CORE IN AUTO-ZERO
xcore vdda 0 0 cin ramp vref vtrip az load clk dec ib_ota ib_pre core
vcin cin_src 0 1.5
rcin cin_src cin 1k
vramp ramp_src 0 1.6
rramp ramp_src ramp 200
vvref vref_src 0 1.0
rvref vref_src vref 1k
vvtrip vtrip_src 0 {vtrip_level}
rvtrip vtrip_src vtrip 1k
vaz az_src 0 {vdd}
raz az_src az 500
cdec dec 0 5f

* CLOCK AND LOAD
* Three clocks with LOAD high clear the set-reset stage. LOAD falls while CLK is low, so the first decision it lets through is the one at 40 ns.
vclk clk_src 0 pulse(0 {vdd} 9.95n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vload load_src 0 pwl(0 {vdd} 37n {vdd} 37.2n 0)
rload load_src load 500

.control
set num_threads=1
op
let aout = v(xcore.aout)
alterparam vtrip_level = $&aout
reset

* AOUT UNDER CLOCKING
* The kickback moves AOUT by some 100 uV from its operating point, so VTRIP is set from a clocked run.
save v(xcore.aout)
tran 10p 40n
meas tran aout_clocked find v(xcore.aout) at=39n
set aout_value = "$&aout_clocked"
echo "aout_v = $aout_value"
destroy all

* TRIP POINT
* The drawn core's wiring leaves the comparator a small systematic offset, so the trip point is found by
* bisection on VTRIP over one decision, and the two test levels are taken 0.5 mV either side of it.
setplot const
let trip_low = $aout_value - 5m
let trip_high = $aout_value + 5m
let step = 0
while step < 12
  setplot const
  let level = (trip_low + trip_high) / 2
  alterparam vtrip_level = $&level
  reset
  save v(dec)
  tran 10p 60n
  meas tran dec_max max v(dec) from=39n to=60n
  set dec_text = "$&dec_max"
  destroy all
  setplot const
  if $dec_text > 0.9
    let trip_low = level
  else
    let trip_high = level
  end
  let step = step + 1
end
let trip = (trip_low + trip_high) / 2
let offset_mv = 1000 * (trip - $aout_value)
echo "offset_mv = $&offset_mv"
set trip_value = "$&trip"
if abs(offset_mv) > 4.9
  echo "error: the trip point lies outside the 5 mV search range"
  set search_failed
end

* AOUT ABOVE THE TRIP POINT BY 0.5 MV
setplot const
let level = $trip_value - 0.5m
alterparam vtrip_level = $&level
reset
save v(clk) v(dec) v(xcore.aout) v(vtrip)
tran 10p 60n
let input = v(xcore.aout) - v(vtrip)
meas tran input_mv find input at=39n
meas tran edge when v(clk)=0.9 rise=4
meas tran decided when v(dec)=0.9 rise=1 from=$&edge
let resolve = (decided - edge) * 1e9
let input_uv = 1e6 * input_mv
echo "input_above_uv = $&input_uv"
set resolve_value = "$&resolve"
destroy all

* AOUT BELOW THE TRIP POINT BY 0.5 MV
setplot const
let level = $trip_value + 0.5m
alterparam vtrip_level = $&level
reset
save v(clk) v(dec) v(xcore.aout) v(vtrip)
tran 10p 60n
let input = v(xcore.aout) - v(vtrip)
meas tran input_mv find input at=39n
meas tran dec_high max v(dec) from=39n to=60n
let input_uv = 1e6 * input_mv
echo "input_below_uv = $&input_uv"
if dec_high > 0.9
  echo "error: DEC rose with AOUT below the trip point, so resolve_ns is not given"
  set search_failed
end
if $?search_failed
  echo "error: no valid trip point, so resolve_ns is not given"
else
  echo "resolve_ns = $resolve_value"
end
.endc
.end
