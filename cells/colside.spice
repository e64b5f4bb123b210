.subckt colside VDDPIX VSS COL CIN COL_EN IB_COL

* LOAD MIRROR
xdiode IB_COL IB_COL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA reference, gate near 1.07 V at ss_cold
xload1 COL IB_COL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy, four give 4 uA, long L for output resistance
xload2 COL IB_COL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy
xload3 COL IB_COL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy
xload4 COL IB_COL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy

* ENABLE INVERTER
xinvn enable_n COL_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one small gate
xinvp enable_n COL_EN VDDPIX VDDPIX sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one small gate

* COLUMN SWITCH
* The nfet is long because a bright pixel can take COL to ground during the ramp. At L = 0.5
* its leakage at 125 C is then several hundred pA and CIN droops by about 1 mV.
* The photodiode keeps integrating while CIN is sampled, so CIN lags the column by Ron C1. The lag differs
* between the two samples because Ron depends on the level, which bows the transfer, so Ron is kept low.
xswn COL COL_EN CIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ about 30 pA at 125 C with COL at ground
xswp COL enable_n CIN VDDPIX sky130_fd_pr__pfet_g5v0d10v5 w=2.8 l=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ carries the reset level, low resistance so CIN tracks a moving column


* INJECTION DUMMY
* The wide pfet dumps its channel charge onto CIN when it opens (3 mV at ff_hot). A small pfet with its
* drain and source on CIN turns on just after it, from a second inverter, and takes most of it back.
xinv2n enable_d enable_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one small gate
xinv2p enable_d enable_n VDDPIX VDDPIX sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one small gate
xdummy CIN enable_d CIN VDDPIX sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ a quarter of xswp, which leaves under 0.6 mV at tt, ss_cold and ff_hot

.ends colside
