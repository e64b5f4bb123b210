.subckt pixel_array VDDPIX VSS RST0 SEL0 RST1 SEL1 COL0 COL1

* ROW 0
x00 VDDPIX RST0 SEL0 pd00 COL0 VSS pixel3t
x01 VDDPIX RST0 SEL0 pd01 COL1 VSS pixel3t

* ROW 1
x10 VDDPIX RST1 SEL1 pd10 COL0 VSS pixel3t
x11 VDDPIX RST1 SEL1 pd11 COL1 VSS pixel3t

.ends pixel_array
