startup: bias with its real loads, VDDA ramps of 1 us and 1 ms in both power-up orders

.param tramp=1u pix_first=0
.param t_analog={pix_first*(tramp+1u)}
.param t_pixel={(1-pix_first)*(tramp+1u)}

* SUPPLIES
* The dc values serve the operating point and the pwl the ramps.
vvdda vdda_src 0 dc {vdd} pwl(0 0 {t_analog} 0 {t_analog+tramp} {vdd})
rvdda vdda_src vdda 1
vvddpix vddpix_src 0 dc {vddpix} pwl(0 0 {t_pixel} 0 {t_pixel+tramp} {vddpix})
rvddpix vddpix_src vddpix 1

* BIAS AND ITS CONSUMERS
* The zero-volt sources read the bias outputs on their way to the colside and core cells.
xbias vdda 0 ib_ota ib_pre ib_col bias
vota ib_ota ota_in 0
vpre ib_pre pre_in 0
vcol ib_col col_in 0
xcolside vddpix 0 col cin 0 col_in colside
xcore vdda 0 0 cin ramp vref vtrip 0 0 0 dec ota_in pre_in core
ccol col 0 2p
rramp vdda ramp 10k
rvref vref 0 1meg
rvtrip vtrip 0 1meg

.option method=gear

.control
set num_threads=1
let worst = 0
let failures = 0
foreach case 0 1 2 3
  if $case = 0
    alterparam tramp=1u
    alterparam pix_first=0
  end
  if $case = 1
    alterparam tramp=1u
    alterparam pix_first=1
  end
  if $case = 2
    alterparam tramp=1m
    alterparam pix_first=0
  end
  if $case = 3
    alterparam tramp=1m
    alterparam pix_first=1
  end
  reset
  save v(vdda) i(vota) i(vpre) i(vcol)
  save v(xbias.start)
  if $case < 2
    tran 10n 40u 0 20n
  else
    tran 1u 2.1m 0 2u
  end
  let tend = time[length(time) - 1]
  let last = length(time) - 1
  let vfinal = v(vdda)[last]
  let iota = i(vota)
  let ipre = i(vpre)
  let icol = i(vcol)
  let ota_end = iota[last]
  let pre_end = ipre[last]
  let col_end = icol[last]
  let vstart = v(xbias.start)

  * SETTLING FROM VDDA AT 90%
  let t90 = vecmin(time + tend * (v(vdda) lt 0.9 * vfinal))
  let out = (abs(iota / ota_end - 1) gt 0.05) + (abs(ipre / pre_end - 1) gt 0.05) + (abs(icol / col_end - 1) gt 0.05)
  let tlast = vecmax(time * (out gt 0))
  let settle_case = 1e6 * ((tlast - t90) * (tlast gt t90))

  * END VALUES AGAINST DESIGN
  let ota_ua = 1e6 * ota_end
  let pre_ua = 1e6 * pre_end
  let col_ua = 1e6 * col_end
  let start_mv = 1000 * vstart[last]
  let case_failures = 0
  if abs(ota_ua / 2 - 1) > 0.2
    let case_failures = case_failures + 1
  end
  if abs(pre_ua / 2 - 1) > 0.2
    let case_failures = case_failures + 1
  end
  if abs(col_ua / 1 - 1) > 0.2
    let case_failures = case_failures + 1
  end
  * The start-up branch is off once its node is under 0.1 V. The node is read rather than the branch current,
  * because the extracted bias renumbers its devices.
  if start_mv > 100
    let case_failures = case_failures + 1
  end

  * A case that ends away from its design values has not settled within the run, so its settling time is
  * taken as the whole run after VDDA reached 90%.
  if case_failures > 0
    let settle_case = 1e6 * (tend - t90)
    let failures = failures + case_failures
  end
  echo "case $case: ib_ota $&ota_ua uA, ib_pre $&pre_ua uA, ib_col $&col_ua uA, start node $&start_mv mV, settle $&settle_case us"
  if settle_case > worst
    let worst = settle_case
  end
  set worst_value = "$&worst"
  set failure_count = "$&failures"
  destroy all
end

if $failure_count > 0
  echo "note: $failure_count bias checks failed, so settle_us is at least one whole run"
end
echo "settle_us = $worst_value"
.endc
.end
