.subckt core VDDA VSS VSS_REF CIN RAMP VREF VTRIP AZ LOAD CLK DEC IB_OTA IB_PRE

* SAMPLING CAPACITORS
* Each capacitor is four 11 x 11 um units (0.995 pF), so C1/Cr and C1/C2 are unit ratios and SUM sits on every top plate.
xc1a SUM CIN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc1b SUM CIN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc1c SUM CIN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc1d SUM CIN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2a SUM AOUT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2b SUM AOUT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2c SUM AOUT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2d SUM AOUT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcra SUM RAMP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcrb SUM RAMP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcrc SUM RAMP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcrd SUM RAMP sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* AUTO-ZERO GATE
* Both devices are lvt. With SUM at 1 V and VDDA at 1.62 V, regular devices at ss_cold see about their own
* threshold of gate drive, and the auto-zero loop had not settled (9 mV) when AZ fell.
xaz_n AOUT AZ SUM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kohm at tt
xaz_p AOUT AZ_B SUM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the switch at ss_cold, gate area near the nfet for injection
xazi_n AZ_B AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two small gates
xazi_p AZ_B AZ VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE DECOUPLING
* One unit array each against the 1 kohm bench sources sets a 1 ns corner below the latch kickback. The
* plates return to VSS_REF, the ground of the sources that drive VREF, VTRIP and RAMP, because on VSS they
* passed the devices' ground bounce into both references.
xdref_a VREF VSS_REF sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xdref_b VREF VSS_REF sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xdref_c VREF VSS_REF sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xdref_d VREF VSS_REF sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xdtrip_a VTRIP VSS_REF sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xdtrip_b VTRIP VSS_REF sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xdtrip_c VTRIP VSS_REF sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xdtrip_d VTRIP VSS_REF sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* AMPLIFIER AND COMPARATOR
xota VDDA VSS VSS_REF VREF SUM AOUT IB_OTA ota
xpre VDDA VSS AOUT VTRIP OUTP OUTN IB_PRE preamp
xlatch VDDA VSS CLK LOAD OUTP OUTN DEC latch

.ends core
