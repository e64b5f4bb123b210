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
xswn COL COL_EN CIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 15 pA at 125 C with COL at ground
xswp COL enable_n CIN VDDPIX sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ settles CIN at the reset level, injection within 0.3 mV of the nfet

.ends colside
