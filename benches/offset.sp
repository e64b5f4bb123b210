offset: a dark pixel on the whole column, clock off, trip against the column signal plus the pedestal

.include benches/interface.spice
.model counter d_cosim simulation="$ROOT/build/rtl/counter_cosim.so" delay=50p

* The runner puts the header and a netlist in which only the block under study draws its mismatch ahead of
* this deck. The pass ends dark_pass_codes into the ramp.
.control
set num_threads=1
let stop = t_ramp_v + dark_pass_codes * period_v
alterparam iph_a = 0
reset
save v(col) v(az) v(col_en) v(xcol.xcore.outp) v(xcol.xcore.outn)
tran 2n $&stop 0 20n
let pre = v(xcol.xcore.outp) - v(xcol.xcore.outn)
meas tran crossing when pre=0 rise=1 from=$&t_ramp_v
meas tran az_fall when v(az)=$&vdd_v/2 fall=1
meas tran col_en_fall when v(col_en)=$&vddpix_v/2 fall=1
meas tran col_sampled find v(col) at=$&az_fall
meas tran col_held find v(col) at=$&col_en_fall
let trip = (crossing - t_ramp_v) / period_v
let signal = 1000 * (col_held - col_sampled)
echo "trip_lsb = $&trip" > offset_values
echo "signal_mv = $&signal" >> offset_values
echo "pedestal_mv = $&pedestal_v" >> offset_values
.endc
.end
