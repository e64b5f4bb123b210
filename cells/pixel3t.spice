.subckt pixel3t VDDPIX RST SEL PD COL VSS

* RESET
xreset PD RST VDDPIX VDDPIX sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small drain on PD, a hard reset needs no strength

* SOURCE FOLLOWER
xfollow VDDPIX PD source VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA at about 1.35 V gate to source at ss_cold, small gate on PD

* ROW SELECT
xselect source SEL COL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 70 mV at 4 uA with COL at the reset level

.ends pixel3t
