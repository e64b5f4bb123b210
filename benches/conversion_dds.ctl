* The deck sets the vectors levels (mV), rows (0 reads pixel A, 1 pixel B) and windows (1 runs the clocked
* windows after the clock-off pass), each ending in one unused entry, and calibrate (0 keeps the first guess
* of the photocurrent, for a bench that reads the column signal it gets).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot const
if dds_v <> 1
  echo "error: the digital control needs the digital interface"
  quit 1
end
let conversions = length(levels) - 1
let index = 0
while index < conversions
  setplot const
  let level = levels[index]
  let current = level * iph_per_mv
  alterparam t_clock = 1
  alterparam clocks = 1
  alterparam t_zero_clock = 1
  alterparam zero_clocks = 1
  alterparam t_load_on = 1
  alterparam t_load_off = 1.1
  alterparam t_clear_on = 1.2
  alterparam t_clear_off = 1.3
  if rows[index] = 0
    alterparam sel_a = 1
    alterparam sel_b = 0
    alterparam iph_b = 0
    alterparam iph_a = $&current
  else
    alterparam sel_a = 0
    alterparam sel_b = 1
    alterparam iph_a = 0
    alterparam iph_b = $&current
  end

  * CALIBRATION, CLOCK OFF
  * The column signal is read between the two falls of COL_EN, and the photocurrent is corrected as in the
  * analog mode.
  if level > 0 & calibrate > 0
    let pass = 0
    let previous_current = 0
    let previous_measured = 0
    while pass < 3
      reset
      save v(col)
      tran 2n $&dds_calibrate_v 0 20n
      meas tran col_sampled find v(col) at=$&t_dds_hold_v
      meas tran col_held find v(col) at=$&t_dds_hold2_v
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

  * FIRST PASS, CLOCK OFF
  * One pass holds both trips and ends 160 codes after the main code that the level asks for, because the
  * dark signal at ff_hot alone is about 60 mV.
  let first_stop = t_dds_ramp_v + (level + pedestal_v + 160) * period_v
  if first_stop > dds_ramp_stop_v
    let first_stop = dds_ramp_stop_v
  end
  reset
  save v(xcol.xcore.outp) v(xcol.xcore.outn) v(xcol.xcore.aout) v(vtrip) v(col) v(col_en) v(az)
  tran 2n $&first_stop 0 $&max_step
  let pre = v(xcol.xcore.outp) - v(xcol.xcore.outn)
  let preamp_in = v(xcol.xcore.aout) - v(vtrip)
  meas tran zero_crossing when pre=0 rise=1 from=$&t_zero_v to=$&zero_stop_v
  meas tran main_crossing when pre=0 rise=1 from=$&t_dds_ramp_v
  let zero_trip = (zero_crossing - t_zero_v) / period_v
  let main_trip = (main_crossing - t_dds_ramp_v) / period_v
  if zero_trip < 0
    echo "error: no preamp crossing on the zero ramp in conversion $&index"
    quit 1
  end
  if main_trip < 0
    echo "error: no preamp crossing on the main ramp in conversion $&index"
    quit 1
  end
  wrdata first_$&index pre preamp_in col col_en az
  set zero_found = "$&zero_trip"
  set main_found = "$&main_trip"
  destroy all

  setplot const
  echo "vdd = $&vdd_v" > values_$&index
  echo "vddpix = $&vddpix_v" >> values_$&index
  echo "zero_start = $&t_zero_v" >> values_$&index
  echo "ramp_start = $&t_dds_ramp_v" >> values_$&index
  echo "period = $&period_v" >> values_$&index
  echo "digital_preset = $&digital_preset" >> values_$&index
  echo "pedestal_mv = $&pedestal_v" >> values_$&index
  echo "first_pass_zero_trip = $zero_found" >> values_$&index
  echo "first_pass_main_trip = $main_found" >> values_$&index
  echo "level_mv = $&level" >> values_$&index
  echo "photocurrent = $&current" >> values_$&index

  * WINDOWS
  * Each window starts 16 codes before its trip, and the preload takes in the edges that both windows miss,
  * so that the counter ends on the preset plus the main count less the zero count.
  if windows[index] > 0
    let zero_start = floor($zero_found) - 16
    if zero_start < 3
      let zero_start = 3
    end
    let main_start = floor($main_found) - 16
    if main_start < 3
      let main_start = 3
    end
    let preload = digital_preset + main_start - zero_start
    let t_zero_clock_new = t_zero_v + (zero_start - 3) * period_v - 50p
    let t_load_on_new = t_zero_clock_new - 5n
    let t_load_off_new = t_zero_v + zero_start * period_v + 7n
    let t_clock_new = t_dds_ramp_v + (main_start - 3) * period_v - 50p
    let t_clear_on_new = t_clock_new - 5n
    let t_clear_off_new = t_dds_ramp_v + main_start * period_v + 7n
    let t_stop = t_dds_ramp_v + (main_start + 35) * period_v
    alterparam t_zero_clock = $&t_zero_clock_new
    alterparam zero_clocks = 36
    alterparam t_load_on = $&t_load_on_new
    alterparam t_load_off = $&t_load_off_new
    alterparam t_clock = $&t_clock_new
    alterparam clocks = 40
    alterparam t_clear_on = $&t_clear_on_new
    alterparam t_clear_off = $&t_clear_off_new
    let rest = preload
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
    echo "zero_window_start = $&zero_start" >> values_$&index
    echo "main_window_start = $&main_start" >> values_$&index
    echo "preload = $&preload" >> values_$&index
    set window_stop = "$&t_stop"

    * SECOND PASS, BOTH WINDOWS CLOCKED
    reset
    save v(clk) v(load) v(clear) v(up) v(latch_load) v(dec) v(col) v(az) v(col_en)
    save v(xcol.xcore.outp) v(xcol.xcore.outn) v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
    tran 1n $window_stop 0 $&max_step
    let pre = v(xcol.xcore.outp) - v(xcol.xcore.outn)
    wrdata wave_$&index clk load clear up latch_load dec col az col_en pre done c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
    destroy all
  end
  setplot const
  let index = index + 1
end
.endc
