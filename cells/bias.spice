.subckt bias VDDA VSS IB_OTA IB_PRE IB_COL

* CORE
* xmn2 is lvt, so the threshold difference between it and xmn1 appears across xr1
* and cancels most of the PTAT drift. A plain beta multiplier here would move
* from -28% at ss_cold to +43% at ff_hot.
xmn1a nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode in two halves, long for matching
xmn1b nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode in two halves, long for matching
xmn2 pbias nbias source VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half the width of xmn1
* xr1 is sixteen straight segments in series. Each adds a contact head, so the segments are 11.155 um
* rather than 12.25 um, and together they give the 64 kohm of one l = 196 resistor within 0.4% from
* -40 to 125 C.
xr1_1 source r1 VSS sky130_fd_pr__res_high_po w=1 l=11.155 $ 64 kohm in all, 1.1 uA at tt
xr1_2 r1 r2 VSS sky130_fd_pr__res_high_po w=1 l=11.155 $ series segment
xr1_3 r2 r3 VSS sky130_fd_pr__res_high_po w=1 l=11.155 $ series segment
xr1_4 r3 r4 VSS sky130_fd_pr__res_high_po w=1 l=11.155 $ series segment
xr1_5 r4 r5 VSS sky130_fd_pr__res_high_po w=1 l=11.155 $ series segment
xr1_6 r5 r6 VSS sky130_fd_pr__res_high_po w=1 l=11.155 $ series segment
xr1_7 r6 r7 VSS sky130_fd_pr__res_high_po w=1 l=11.155 $ series segment
xr1_8 r7 r8 VSS sky130_fd_pr__res_high_po w=1 l=11.155 $ series segment
xr1_9 r8 r9 VSS sky130_fd_pr__res_high_po w=1 l=11.155 $ series segment
xr1_10 r9 r10 VSS sky130_fd_pr__res_high_po w=1 l=11.155 $ series segment
xr1_11 r10 r11 VSS sky130_fd_pr__res_high_po w=1 l=11.155 $ series segment
xr1_12 r11 r12 VSS sky130_fd_pr__res_high_po w=1 l=11.155 $ series segment
xr1_13 r12 r13 VSS sky130_fd_pr__res_high_po w=1 l=11.155 $ series segment
xr1_14 r13 r14 VSS sky130_fd_pr__res_high_po w=1 l=11.155 $ series segment
xr1_15 r14 r15 VSS sky130_fd_pr__res_high_po w=1 l=11.155 $ series segment
xr1_16 r15 VSS VSS sky130_fd_pr__res_high_po w=1 l=11.155 $ series segment
xmp1 nbias pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.1 uA, same unit as the outputs
xmp2 pbias pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.1 uA diode

* pbias hold
xc1 VDDA pbias sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, pbias follows VDDA on supply steps

* START-UP
* The pull-up is gated from nbias, so its static current falls to 0.2 uA or less
* once the core runs. xms2 then holds start near VSS and nbias turns xms1 off.
xms3a pull nbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ two in series, 0.05 to 0.2 uA running
xms3b start nbias pull VDDA sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ two in series, 0.05 to 0.2 uA running
xms2 start nbias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sinks 2 uA, ten times the pull-up
xms1 pbias start nbias VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pbias down and nbias up while start is high

* OUTPUTS
xmota1 IB_OTA pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.1 uA unit at tt
xmota2 IB_OTA pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.1 uA unit at tt
xmpre1 IB_PRE pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.1 uA unit at tt
xmpre2 IB_PRE pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.1 uA unit at tt
xmcol IB_COL pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.1 uA unit, holds to 1.3 V at VDDA 1.62 V

.ends bias
