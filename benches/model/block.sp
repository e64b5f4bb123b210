model block: conversion-phase gains from CIN and RAMP to AOUT, and VDDA to the comparator input at 100 MHz

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vref_ac=0 ramp_ac=1
.include benches/small_signal.spice

* SIGNAL INJECTION
* CIN floats in the conversion phase, so the column signal enters through a capacitor six decades above C1.
* It carries no DC, so the operating point is that of the conversion phase.
vinject inject 0 dc 0 ac 0
cinject inject cin 1u

.control
set num_threads=1

* AUTO-ZERO PHASE
op
let offset_ota = v(xcore.aout) - v(vref)
set offset_ota_text = "$&offset_ota"
destroy all

* CONVERSION PHASE
alter vcol_en dc = 0
alter vaz dc = $az_value
op
let pedestal = v(vtrip) - v(vref)
let aout = v(xcore.aout)
set pedestal_text = "$&pedestal"
set aout_text = "$&aout"
destroy all

* RAMP TO AOUT
* 10 kHz lies two decades above the hold's high-pass corner.
alter vramp ac = 1
alter vinject ac = 0
ac lin 1 10k 10k
let gain = -real(v(xcore.aout))
set gain_ramp = "$&gain"
destroy all

* CIN TO AOUT
alter vramp ac = 0
alter vinject ac = 1
ac lin 1 10k 10k
let gain = -real(v(xcore.aout))
set gain_signal = "$&gain"
destroy all

* VDDA TO THE COMPARATOR INPUT
alter vinject ac = 0
alter vvdda ac = 1
ac lin 1 100meg 100meg
let supply = v(xcore.aout) - v(vtrip)
let supply_mag = mag(supply)
let supply_phase = 180 / pi * ph(supply)
set supply_text = "$&supply_mag"
set supply_phase_text = "$&supply_phase"
destroy all

setplot const
if $?hold_failed
  echo "error: the conversion-phase hold failed, so no gain is given"
else
  echo "gain_signal = $gain_signal" > block_values
  echo "gain_ramp = $gain_ramp" >> block_values
  echo "supply_to_comparator = $supply_text" >> block_values
  echo "supply_phase_deg = $supply_phase_text" >> block_values
  echo "pedestal_v = $pedestal_text" >> block_values
  echo "ota_offset_v = $offset_ota_text" >> block_values
  echo "aout_conversion_v = $aout_text" >> block_values
  echo "hold_corner_hz = $hold_corner" >> block_values
end
.endc
.end
