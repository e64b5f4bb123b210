model latch: core in auto-zero, comparator trip offset and clock-to-DEC delay at 0.5 mV

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param vtrip_level=1.032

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
* Two clocks with LOAD high clear the set-reset stage. LOAD falls while CLK is low, so the first decision
* that reaches DEC is the one at 30 ns.
vclk clk_src 0 pulse(0 {vdd} 9.95n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vload load_src 0 pwl(0 {vdd} 27n {vdd} 27.2n 0)
rload load_src load 500

.control
set num_threads=1
op
let aout = v(xcore.aout)
set aout_op = "$&aout"

* TRIP POINT
* Bisection on VTRIP over one decision, within 5 mV of AOUT. AOUT is read just before the decision in each
* run, because the kickback moves it from its operating point.
setplot const
let trip_low = $aout_op - 5m
let trip_high = $aout_op + 5m
let step = 0
while step < 10
  setplot const
  let level = (trip_low + trip_high) / 2
  alterparam vtrip_level = $&level
  reset
  save v(dec) v(xcore.aout)
  tran 20p 40n
  meas tran dec_max max v(dec) from=29n to=40n
  meas tran aout_decision find v(xcore.aout) at=29.9n
  set dec_text = "$&dec_max"
  set aout_text = "$&aout_decision"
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
let offset_mv = 1000 * (trip - $aout_text)
set trip_value = "$&trip"

* DELAY, AOUT 0.5 MV ABOVE THE TRIP POINT
setplot const
let level = $trip_value - 0.5m
alterparam vtrip_level = $&level
reset
save v(clk) v(dec)
tran 20p 40n
meas tran edge when v(clk)=0.9 rise=3
meas tran decided when v(dec)=0.9 rise=1 from=$&edge
let delay = (decided - edge) * 1e9
set delay_value = "$&delay"
destroy all

setplot const
if abs(offset_mv) > 4.9
  echo "error: the trip point lies outside the 5 mV search range"
else
  echo "comparator_offset_mv = $&offset_mv" > latch_values
  echo "delay_ns = $delay_value" >> latch_values
end
.endc
.end
