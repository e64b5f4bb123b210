.subckt photodiode PD VSS iph=0

* JUNCTION
xjunction VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=13 perim=14.4 $ about 11 fF on PD at tt with the pixel's own devices

* PHOTOCURRENT
* The current fades out below 0.1 V on PD. A forced current drives a saturated photodiode negative and stops the transient.
bphoto PD VSS i={iph}/(1 + exp((0.1 - v(PD, VSS))/0.02))

.ends photodiode
