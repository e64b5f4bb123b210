* The deck sets the vectors levels (mV), rows (0 reads pixel A, 1 pixel B), ripples (V peak-to-peak) and
* phases (deg). Each ends in one unused entry, because ngspice cannot index a vector of length one.
* A runner that splits the deck sets first_conversion and last_conversion, and each process runs that span.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot const
let conversions = length(levels) - 1
let index = 0
if $?first_conversion
  let index = $first_conversion
  let conversions = $last_conversion + 1
end
let last_level = -1
let last_current = 0
while index < conversions
  setplot const
  let level = levels[index]
  let current = level * iph_per_mv
  if level = last_level
    let current = last_current
  end
  let ripple = ripples[index]
  let phase = phases[index]
  alterparam ripple_pp = 0
  alterparam t_clock = 1
  alterparam clocks = 1
  alterparam t_load_on = 1
  alterparam t_load_off = 1.1
  if rows[index] = 0
    alterparam sel_a = 1
    alterparam sel_b = 0
    alterparam iph_b = 0
  else
    alterparam sel_a = 0
    alterparam sel_b = 1
    alterparam iph_a = 0
  end

  * CALIBRATION, CLOCK OFF
  * The photodiode capacitance moves with the corner, so the photocurrent of a new level is scaled from
  * the column signal that a short run gives, then corrected twice by secant steps, because the follower is
  * not quite linear near the top of the range. A level repeated from the conversion before keeps its
  * photocurrent, so runs that differ only in ripple see the same signal.
  if rows[index] = 0
    alterparam iph_a = $&current
  else
    alterparam iph_b = $&current
  end
  if level > 0 & level <> last_level
    let pass = 0
    let previous_current = 0
    let previous_measured = 0
    while pass < 3
      reset
      save v(col)
      tran 2n $&t_calibrate_v 0 20n
      meas tran col_sampled find v(col) at=$&t_sample_v
      meas tran col_held find v(col) at=$&t_hold_v
      let measured = 1000 * (col_held - col_sampled)
      set measured_value = "$&measured"
      destroy all
      setplot const
      let measured_now = $measured_value
      let next = current * level / measured_now
      if pass > 0 & abs(measured_now - previous_measured) > 0.01
        let next = current + (level - measured_now) * (current - previous_current) / (measured_now - previous_measured)
      end
      let previous_current = current
      let previous_measured = measured_now
      let current = next
      if rows[index] = 0
        alterparam iph_a = $&current
      else
        alterparam iph_b = $&current
      end
      let pass = pass + 1
    end
  end

  * The calibration runs on a quiet rail, so every conversion of a level sees one photocurrent, whether the
  * deck runs in one process or split.
  alterparam ripple_pp = $&ripple
  alterparam ripple_phase = $&phase

  * FIRST PASS, CLOCK OFF
  * The pass ends 64 codes (first_pass_codes, where a deck sets it) after the code that the level asks for,
  * or at the end of the ramp.
  let past = 64
  if $?first_pass_codes
    let past = $first_pass_codes
  end
  let first_stop = t_ramp_v + (level + pedestal_v + past) * period_v
  if first_stop > ramp_stop_v
    let first_stop = ramp_stop_v
  end
  reset
  save v(xcol.xcore.outp) v(xcol.xcore.outn)
  tran 2n $&first_stop 0 $&max_step
  let pre = v(xcol.xcore.outp) - v(xcol.xcore.outn)
  meas tran crossing when pre=0 rise=1 from=$&t_ramp_v
  let trip = (crossing - t_ramp_v) / period_v
  if trip < 0
    echo "error: no preamp crossing in conversion $&index"
    quit 1
  end
  set trip_found = "$&trip"
  destroy all

  * WINDOW
  * A runner may preload fewer codes before the trip (window_margin, 16 by default) and clock fewer edges
  * with LOAD high (window_lead + 1, 4 by default).
  setplot const
  let margin = 16
  if $?window_margin
    let margin = $window_margin
  end
  let lead = 3
  if $?window_lead
    let lead = $window_lead
  end
  let start = floor($trip_found) - margin
  if start < lead
    let start = lead
  end
  let t_clock_new = t_ramp_v + (start - lead) * period_v - 50p
  let t_load_on_new = t_clock_new - 5n
  * LOAD falls while CLK is low. Falling while CLK is high would pass the StrongARM's held decision into DEC.
  let t_load_off_new = t_ramp_v + start * period_v + 7n
  let t_stop = t_ramp_v + (start + 35) * period_v
  alterparam t_clock = $&t_clock_new
  alterparam clocks = 40
  alterparam t_load_on = $&t_load_on_new
  alterparam t_load_off = $&t_load_off_new
  let rest = start
  let value = rest - 2 * floor(rest / 2)
  alterparam b0 = $&value
  let rest = floor(rest / 2)
  let value = rest - 2 * floor(rest / 2)
  alterparam b1 = $&value
  let rest = floor(rest / 2)
  let value = rest - 2 * floor(rest / 2)
  alterparam b2 = $&value
  let rest = floor(rest / 2)
  let value = rest - 2 * floor(rest / 2)
  alterparam b3 = $&value
  let rest = floor(rest / 2)
  let value = rest - 2 * floor(rest / 2)
  alterparam b4 = $&value
  let rest = floor(rest / 2)
  let value = rest - 2 * floor(rest / 2)
  alterparam b5 = $&value
  let rest = floor(rest / 2)
  let value = rest - 2 * floor(rest / 2)
  alterparam b6 = $&value
  let rest = floor(rest / 2)
  let value = rest - 2 * floor(rest / 2)
  alterparam b7 = $&value
  let rest = floor(rest / 2)
  let value = rest - 2 * floor(rest / 2)
  alterparam b8 = $&value
  let rest = floor(rest / 2)
  let value = rest - 2 * floor(rest / 2)
  alterparam b9 = $&value
  set window_start = "$&start"
  set window_clock = "$&t_clock_new"
  set window_stop = "$&t_stop"

  * SECOND PASS, WINDOW CLOCKED
  reset
  save v(clk) v(load) v(dec) v(col) v(az) v(col_en) v(xcol.xcore.outp) v(xcol.xcore.outn)
  save v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) i(vvdda) i(vvddpix)
  save v(xcol.xcore.aout) v(vtrip)
  tran 1n $window_stop 0 $&max_step
  let pre = v(xcol.xcore.outp) - v(xcol.xcore.outn)
  let preamp_in = v(xcol.xcore.aout) - v(vtrip)
  let ianalog = -i(vvdda)
  let ipixel = -i(vvddpix)
  meas tran ianalog_avg avg ianalog from=$window_clock to=$window_stop
  meas tran ipixel_avg avg ipixel from=$window_clock to=$window_stop
  let power = 1e6 * (ianalog_avg * vdd_v + ipixel_avg * vddpix_v)
  wrdata wave_$&index clk load dec col az col_en pre preamp_in done c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
  echo "vdd = $&vdd_v" > values_$&index
  echo "vddpix = $&vddpix_v" >> values_$&index
  echo "ramp_start = $&t_ramp_v" >> values_$&index
  echo "period = $&period_v" >> values_$&index
  echo "preset = $window_start" >> values_$&index
  echo "pedestal_mv = $&pedestal_v" >> values_$&index
  echo "first_pass_trip = $trip_found" >> values_$&index
  echo "power_uw = $&power" >> values_$&index
  echo "level_mv = $&level" >> values_$&index
  echo "photocurrent = $&current" >> values_$&index
  destroy all
  setplot const
  let last_level = level
  let last_current = current
  let index = index + 1
end
.endc
