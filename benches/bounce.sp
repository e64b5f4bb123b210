bounce: whole column at 500 mV with the routed counter at transistor level on the core's rails

* The runner (measure/bounce.py) sets the photocurrent, the window and the preset from a d_cosim conversion
* of the same level on quiet rails, then runs this deck once converting and, at tt, once with the core's clock
* held.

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
* the core's clock can be held while the counter counts. LOAD is the core's own LOAD node, and the reset
* and preset sources are those of the d_cosim counter's hookup.
.param counter_clock=1 counter_clocks=1
vclk_counter clk_counter_src 0 pulse(0 {vdd} {counter_clock} 100p 100p 4.9n {period} {counter_clocks})
rclk_counter clk_counter_src clk_counter 50

* COUNTER
.include benches/counter_inputs.spice
vclear clear 0 0
vup up 0 {vdd}
xcounter vdda vss_core clk_counter rst_n load clear up dec pre9 pre8 pre7 pre6 pre5 pre4 pre3 pre2 pre1 pre0
+ code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 done_tr counter_tr

* SOLVER
* KLU takes the converting pass at tt in 472 s against 1270 s with the sparse solver, on the 1599 transistors of
* the up/down counter beside the column, and samples a column signal 0.07 mV from it.
.options klu

* RUN
* The transient is the deck's own .tran, started by `run`, because only then does an option set while it is
* paused hold when it resumes. The runner gives the sign-off's tolerances and the tighter ones.
.param bounce_stop=1 bounce_step=20n
.csparam sampling_start={t_reset - 50n}
.csparam counting_start={t_load_on - 5n}
.tran 1n {bounce_stop} 0 {bounce_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
reset
save v(clk) v(clk_counter) v(load) v(dec) v(col) v(az) v(col_en) v(xcol.xcore.outp) v(xcol.xcore.outn)
save v(xcol.xcore.aout) v(vtrip) v(vdda) v(vss_core) v(done_tr)
save v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7) v(code_8) v(code_9)

* START-UP
option reltol=$signoff_reltol chgtol=$signoff_chgtol
stop when time > $&sampling_start
run

* SAMPLING, TIGHTER TOLERANCES
* The column is sampled on the 11 fF photodiode node after each reset. With chgtol 1e-14 and reltol 1e-4 the
* column signal moved by up to 5 mV with the time steps that the rails and the counter force.
option reltol=$sampling_reltol chgtol=$sampling_chgtol
delete all
stop when time > $&counting_start
resume

* COUNTING, SIGN-OFF TOLERANCES
option reltol=$signoff_reltol chgtol=$signoff_chgtol
delete all
resume

let pre = v(xcol.xcore.outp) - v(xcol.xcore.outn)
let preamp_in = v(xcol.xcore.aout) - v(vtrip)
let t0 = v(code_0) / vdd_v
let t1 = v(code_1) / vdd_v
let t2 = v(code_2) / vdd_v
let t3 = v(code_3) / vdd_v
let t4 = v(code_4) / vdd_v
let t5 = v(code_5) / vdd_v
let t6 = v(code_6) / vdd_v
let t7 = v(code_7) / vdd_v
let t8 = v(code_8) / vdd_v
let t9 = v(code_9) / vdd_v
let tdone = v(done_tr) / vdd_v
wrdata wave_0 clk clk_counter load dec col az col_en pre preamp_in vdda vss_core tdone t0 t1 t2 t3 t4 t5 t6 t7 t8 t9
rusage time
.endc
.end
