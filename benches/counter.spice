* The co-simulated counter with its bridges: the reset pulse, the preset sources and the analog nodes
* c0 ... c9 and done (0 or 1 V). The including deck gives the parameters vdd and b0 ... b9, the nodes clk,
* load, clear, up and dec, and the d_cosim model `counter`, whose path needs $ROOT. The column benches and
* the test of resets (tests/cases/counter_resets.sp) both take it from here.
* rst_n falls after t = 0 in every run, so every run starts the counter from a known clear state. The
* counter library's mended shim reports every output bit at the first step of a run, so the nodes it drives
* cannot part from it across ngspice's reset (Makefile).
* The reset pulse and preset sources are in counter_inputs.spice, which ngspice finds beside this file.
.include counter_inputs.spice
acounter_in [clk rst_n load clear up dec pre9 pre8 pre7 pre6 pre5 pre4 pre3 pre2 pre1 pre0]
+ [d_clk d_rst_n d_load d_clear d_up d_dec d_pre9 d_pre8 d_pre7 d_pre6 d_pre5 d_pre4 d_pre3 d_pre2 d_pre1 d_pre0] counter_in
.model counter_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acounter [d_clk d_rst_n d_load d_clear d_up d_dec d_pre9 d_pre8 d_pre7 d_pre6 d_pre5 d_pre4 d_pre3 d_pre2 d_pre1 d_pre0]
+ [d_done d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] counter
acounter_out [d_done d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [done c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] counter_out
.model counter_out dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
