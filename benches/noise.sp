noise: readout noise at the column line, an estimate from .noise plus the sampling capacitors' kT/C

.param vref_ac=0 ramp_ac=1
.include benches/small_signal.spice

btemp temperature 0 v=temper

* FROZEN CHARGE PROBE
* When AZ opens, SUM keeps the charge (C1 + C2 + Cr + Cpar) v(SUM) - C2 v(AOUT), which the conversion phase
* turns into (C1 + C2 + Cr + Cpar)/C2 v(SUM) - v(AOUT) at AOUT. The weight 3.1 takes Cpar (the ota's input
* gate and the gate's junctions, about 0.1 pF) as 0.1 C2.
efrozen_sum frozen_sum 0 xcore.sum 0 3.1
efrozen frozen frozen_sum xcore.aout 0 -1

.control

* Noise below 10 kHz is taken out by the double sampling, whose two samples lie about 10 us apart.

* SAMPLING PHASE, COLUMN AND OTA AT THE SAMPLED NODES
* An extracted cell numbers its devices, so the follower, the select and the column switches are found in
* the netlist by their terminals, and their small-signal values are read from this table (measure.noise).
op
show m : gm gmbs gds > devices_op
let temp_c = v(temperature)
let aout = v(xcore.aout)
echo "temperature_c = $&temp_c" > noise_values
echo "aout_sampling_v = $&aout" >> noise_values
noise v(cin) vramp dec 20 10k 1g 1
setplot noise2
print all > noise_column
destroy all
noise v(frozen) vramp dec 20 10k 1g 1
setplot noise2
print all > noise_autozero
destroy all

* CONVERSION PHASE, AZ HELD IN DEEP SUBTHRESHOLD
alter vcol_en dc = 0
alter vaz dc = $az_value
op
let aout = v(xcore.aout)
echo "aout_conversion_v = $&aout" >> noise_values
echo "az_hold_v = $az_value" >> noise_values
echo "hold_corner_hz = $hold_corner" >> noise_values
ac lin 1 10k 10k
let gain = mag(v(xcore.outp) - v(xcore.outn))
echo "gain_ramp_to_preamp = $&gain" >> noise_values
destroy all
noise v(xcore.outp, xcore.outn) vramp dec 20 10k 1g 1
setplot noise2
if $?hold_failed
  echo "error: the conversion-phase hold failed, so no conversion noise is written"
else
  print all > noise_conversion
end
.endc
.end
