.subckt colside VDDPIX VSS COL CIN COL_EN IB_COL

* LOAD MIRROR
xdiode IB_COL IB_COL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA reference, gate near 1.07 V at ss_cold
xload1 COL load_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy, four give 4 uA, long L for output resistance
xload2 COL load_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy
xload3 COL load_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy
xload4 COL load_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy

* LOAD GATE FILTER
* The bias core's noise reached the column through the 4x mirror and was half of the column's noise. Two
* long devices in triode and a MIM filter the load gate near 100 kHz, well below the column's 2 MHz.
xfilter_a IB_COL VDDPIX filter_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two in series, about 1 Mohm in triode
xfilter_b filter_mid VDDPIX load_gate VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two in series
xfilter_c load_gate VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF, corner near 100 kHz

* ENABLE INVERTER
xinvn enable_n COL_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one small gate
xinvp enable_n COL_EN VDDPIX VDDPIX sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one small gate

* COLUMN SWITCH
* The photodiode keeps integrating while CIN is sampled, so CIN lags the column by Ron C1. The lag differs
* between the two samples because Ron depends on the level, which bows the transfer, so Ron is kept low.
* At ss_cold the pfet fades below about 1.45 V, where its well sits 1.5 V above its source, and the nfet
* alone carries CIN from there down. A bright pixel can take COL to ground during the ramp, so the nfet is
* 1 um long rather than 0.5 um, where it leaks several hundred pA at 125 C.
xswn COL COL_EN CIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ under 10 kohm from 1.3 to 1.5 V at ss_cold, about 100 pA at 125 C with COL at ground
xswp COL enable_n CIN VDDPIX sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the reset level. At w=2.8 CIN lagged a 950 mV column by 10 mV at ss_cold


* INJECTION DUMMY
* The wide pfet dumps its channel charge onto CIN when it opens. A pfet of half its width with its
* drain and source on CIN turns on just after it, from a second inverter, and takes most of it back.
xinv2n enable_d enable_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one small gate
xinv2p enable_d enable_n VDDPIX VDDPIX sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one small gate
xdummy CIN enable_d CIN VDDPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of xswp, for the half of its channel that lands on CIN

.ends colside
