* bias block testbench, supply ramps of 1 us and 1 ms into fixed loads

.include cells/bias.spice

.param tramp=1u

* SUPPLY
* The dc value serves the operating point and the pwl the ramps.
vsup supply 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup supply VDDA 1

xbias VDDA 0 IB_OTA IB_PRE IB_COL bias

* CONSUMER LOADS
vota IB_OTA ota 0
xlota ota ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpre IB_PRE pre 0
xlpre pre pre 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcol IB_COL col 0
xlcol col col 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Trapezoidal integration leaves a 2% error in the load currents that decays
* over hundreds of microseconds, so gear is used.
.option method=gear

.control
set num_threads=1
option noinit

* ZERO-CURRENT CHECK
* The transient must not end in a state that the DC solver also accepts at
* zero current, so the operating point at full supply is printed beside it.
* Currents are read from the supply and the loads only, because the devices
* of an extracted bias carry other names.
op
let ib_ota_op_ua = i(vota) * 1e6
echo "ib_ota_op_ua = $&ib_ota_op_ua"

* RAMP RUNS
* A run counts only if every output ends within 20% of its design value
* (2.2, 2.2 and 1.1 uA) and the start-up node is back under 0.1 V.
foreach n 0 1
  if $n = 1
    alterparam tramp=1m
    reset
  end
  save v(VDDA) v(xbias.start) i(vsup) i(vota) i(vpre) i(vcol)
  if $n = 0
    tran 10n 30u 0 20n
    set tag = "_1us"
  else
    tran 1u 1.3m 0 2u
    set tag = "_1ms"
  end
  let tend = time[length(time) - 1]
  let last = length(time) - 1
  let vfinal = v(VDDA)[last]
  let iota = i(vota)
  let ipre = i(vpre)
  let icol = i(vcol)
  let ota_end = iota[last]
  let pre_end = ipre[last]
  let col_end = icol[last]

  * settling, last sample outside 5% after VDDA passes 90%
  let t90 = vecmin(time + tend * (v(VDDA) lt 0.9 * vfinal))
  let out = (abs(iota / ota_end - 1) gt 0.05) + (abs(ipre / pre_end - 1) gt 0.05) + (abs(icol / col_end - 1) gt 0.05)
  let tlast = vecmax(time * (out gt 0))
  let settle = (tlast - t90) * (tlast gt t90) + 0

  let ib_ota_ua = ota_end * 1e6
  let ib_pre_ua = pre_end * 1e6
  let ib_col_ua = col_end * 1e6
  let ivdda_ua = -i(vsup)[last] * 1e6
  let icore_ua = (ivdda_ua - ib_ota_ua - ib_pre_ua - ib_col_ua) / 2
  let vstart_mv = v(xbias.start)[last] * 1e3
  let settle_us = settle * 1e6
  echo "ib_ota{$tag}_ua = $&ib_ota_ua"
  echo "ib_pre{$tag}_ua = $&ib_pre_ua"
  echo "ib_col{$tag}_ua = $&ib_col_ua"
  echo "icore{$tag}_ua = $&icore_ua"
  echo "ivdda{$tag}_ua = $&ivdda_ua"
  echo "vstart{$tag}_mv = $&vstart_mv"
  echo "settle{$tag}_us = $&settle_us"

  let off = (abs(ib_ota_ua / 2.2 - 1) gt 0.2) + (abs(ib_pre_ua / 2.2 - 1) gt 0.2) + (abs(ib_col_ua / 1.1 - 1) gt 0.2) + (vstart_mv gt 100)
  let off = off gt 0
  set settle$n = $&settle_us
  set off$n = $&off
end

* ROW FIGURE
let failures = $off0 + $off1
let worst = $settle0 + ($settle1 - $settle0) * ($settle1 gt $settle0)
if failures = 0
  echo "settle_us = $&worst"
else
  echo "error: a bias output or the start-up node ended out of range"
end
.endc
