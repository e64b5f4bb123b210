counter_resets: the co-simulated counter across 300 ngspice resets, each with a new preset
* Each run loads a preset on three clock edges and counts two, so the counter must end on preset + 2. The
* presets step by 337 modulo 1024, which sets and clears every bit many times over, and the maximum step
* takes seven values, so the runs do not share one time grid. The test reads every run's last code.
.param vdd=1.8
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0 b8=0 b9=0
.model counter d_cosim simulation="$ROOT/build/rtl/counter_cosim.so" delay=50p
vclk clk_src 0 pulse(0 {vdd} 100n 100p 100p 4.9n 10n 5)
rclk clk_src clk 50
cclk clk 0 10f
vload load_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 95n 0 95.2n {vdd} 127n {vdd} 127.2n 0)
rload load_src load 500
cload load 0 10f
vdec dec 0 0
vclear clear 0 0
vup up 0 {vdd}
.include $ROOT/benches/counter.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let k = 0
while k < 300
  let preset = k * 337 - 1024 * floor(k * 337 / 1024)
  let rest = preset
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
  let rest = floor(rest / 2)
  let max_step = 1n + (k - 7 * floor(k / 7)) * 0.7n
  reset
  save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
  tran 1n 160n 0 $&max_step
  wrdata run_$&k c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
  set preset_text = "$&preset"
  destroy all
  setplot const
  echo "run $&k preset $preset_text" >> presets.txt
  let k = k + 1
end
quit
.endc
.end
