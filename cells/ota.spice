.subckt ota VDDA VSS VSS_REF INP INN OUT IB

* REFERENCE AND TAIL
xbias IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA diode, unit is w=1 at 0.5 uA
xtail tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA tail

* INPUT PAIR
xinp fold_p INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ WL = 12 um2 for 1.4 mV offset sigma
xinn fold_n INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xinp

* PMOS SOURCES AND CASCODES
xsrc_p fold_p vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 7 uA, long and wide for offset and noise
xsrc_n fold_n vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matched to xsrc_p
xcas_p mirror vcp fold_p VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.5 uA near weak inversion, small vdsat
xcas_n OUT vcp fold_n VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xcas_p

* NMOS CASCODE MIRROR
xncas_p mirror vcn bottom_p VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 uA cascode
xncas_n OUT vcn bottom_n VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xncas_p
* The mirror's gate capacitance sets the ota's second pole. At l=4 the auto-zero phase had 62 deg of phase
* margin at ss_cold, and 67 deg at l=2. In weak inversion its gm, and so its noise, does not depend on its size.
xmir_p bottom_p mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 1.5 uA
xmir_n bottom_n mirror VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmir_p

* PMOS SOURCE BIAS
xvbp_n vbp IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA
xvbp_p vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4/15 of xsrc_p
xvbp_c vbp VDDA sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF to VDDA, keeps the sources quiet under ripple

* PMOS CASCODE BIAS
xvcp_n vcp IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA
xvcp_p vcp vcp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow, drops a cascode vgs plus 0.35 V
xvcp_c vcp VDDA sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF to VDDA

* NMOS CASCODE BIAS
xvcn_p vcn vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA from the source bias
xvcn_n vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow, drops a cascode vgs plus 0.2 V
xvcn_c vcn VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF to VSS

* OUTPUT LOAD
* The extra load narrows the noise bandwidth. A 0.9 V step still settles to 1 mV in under 0.7 us.
xload OUT VSS_REF sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.82 pF on the reference ground, so the core's ground bounce stays off AOUT
.ends ota
