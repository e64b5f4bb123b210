.subckt preamp VDDA VSS INP INN OUTP OUTN IB

* BIAS
xbias IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA reference diode
xtail tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8x the diode, 18 uA with its higher drain voltage

* INPUT PAIR
xinp OUTN INP tail VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ WL = 10 um2 for 1.5 mV offset sigma
xinn OUTP INN tail VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xinp

* LOADS
* Each load is drawn as two halves placed A B B A, so each half is a device of its own.
xloadn_a loadn_mid OUTN VSS sky130_fd_pr__res_high_po w=1 l=70 $ with xloadn_b about 46 kohm, gain above 5 at ff_hot
xloadn_b VDDA loadn_mid VSS sky130_fd_pr__res_high_po w=1 l=70
xloadp_a loadp_mid OUTP VSS sky130_fd_pr__res_high_po w=1 l=70 $ matched to xloadn
xloadp_b VDDA loadp_mid VSS sky130_fd_pr__res_high_po w=1 l=70

* KICKBACK FILTER
* The latch pulls its inputs down by several hundred mV when it fires. These caps cut that kick and set the
* bandwidth near 15 MHz, which also halves the noise bandwidth that the decision sees.
xfiltn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF
xfiltp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to xfiltn
.ends preamp
