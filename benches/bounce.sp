bounce: whole column at 500 mV with the routed counter at transistor level on the core's rails

* The runner (measure/bounce.py) sets the photocurrent, the window and the preset from a d_cosim conversion
* of the same level on quiet rails, then runs this deck once converting and once with the core's clock held.

.include benches/drive.spice
.include build/counter/counter.spice

* RAIL MODEL
* VDDA and VSS_CORE reach the bench supply through 0.5 ohm and 1.5 nH each, a bond wire and package lead. No
* decoupling capacitor is added: the rails hold only the capacitance of the netlists themselves, which is
* the extracted counter (its wires, junctions and gates), the extracted core and the bias. The counter
* returns to VSS_CORE with the core's devices. VDDPIX and every source stay as in the other benches.
vvdda vdda_src 0 dc {vdd}
rvdda vdda_src vdda_package 0.5
lvdda vdda_package vdda 1.5n
vvss_core vss_core_src 0 dc 0
rvss_core vss_core_src vss_core_package 0.5
lvss_core vss_core_package vss_core 1.5n
vvddpix vddpix_src 0 dc {vddpix}
rvddpix vddpix_src vddpix 1

* COUNTER INPUTS
* Bench sources on the bench ground. The counter's clock is its own source with the core's timing, so that
* the core's clock can be held while the counter counts. LOAD is the core's own LOAD node.
.param counter_clock=1 counter_clocks=1
vclk_counter clk_counter_src 0 pulse(0 {vdd} {counter_clock} 100p 100p 4.9n {period} {counter_clocks})
rclk_counter clk_counter_src clk_counter 50
vrst_n rst_n_src 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 5n 0 5.2n {vdd})
rrst_n rst_n_src rst_n 500
vpre9 pre9 0 {b9*vdd}
vpre8 pre8 0 {b8*vdd}
vpre7 pre7 0 {b7*vdd}
vpre6 pre6 0 {b6*vdd}
vpre5 pre5 0 {b5*vdd}
vpre4 pre4 0 {b4*vdd}
vpre3 pre3 0 {b3*vdd}
vpre2 pre2 0 {b2*vdd}
vpre1 pre1 0 {b1*vdd}
vpre0 pre0 0 {b0*vdd}

* COUNTER
xcounter vdda vss_core clk_counter rst_n load dec pre9 pre8 pre7 pre6 pre5 pre4 pre3 pre2 pre1 pre0
+ code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 done counter_tr

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
reset
save v(clk) v(clk_counter) v(load) v(dec) v(col) v(az) v(col_en) v(xcol.xcore.outp) v(xcol.xcore.outn)
save v(xcol.xcore.aout) v(vtrip) v(vdda) v(vss_core) v(done)
save v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7) v(code_8) v(code_9)
tran 1n $bounce_stop 0 $bounce_step
let pre = v(xcol.xcore.outp) - v(xcol.xcore.outn)
let preamp_in = v(xcol.xcore.aout) - v(vtrip)
let c0 = v(code_0) / vdd_v
let c1 = v(code_1) / vdd_v
let c2 = v(code_2) / vdd_v
let c3 = v(code_3) / vdd_v
let c4 = v(code_4) / vdd_v
let c5 = v(code_5) / vdd_v
let c6 = v(code_6) / vdd_v
let c7 = v(code_7) / vdd_v
let c8 = v(code_8) / vdd_v
let c9 = v(code_9) / vdd_v
wrdata wave_0 clk clk_counter load dec col az col_en pre preamp_in vdda vss_core done c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
rusage time
.endc
.end
