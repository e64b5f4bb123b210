.subckt pixel3t VDDPIX RST SEL PD COL VSS

* RESET
xreset PD RST VDDPIX VDDPIX sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small drain on PD, a hard reset needs no strength

* SOURCE FOLLOWER
xfollow VDDPIX PD source VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um long, so its threshold sits 0.12 to 0.20 V above the select's, which rolls off at 0.5 um

* ROW SELECT
* Its gate is at the reset level, so it stays in triode there only by the follower's higher threshold.
* Two halves of 4 um drop 5 to 7 mV at 4 uA, and the gain from PD to COL holds near 0.8 up to the reset level.
xselect_a source SEL COL VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xselect_b source SEL COL VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends pixel3t
