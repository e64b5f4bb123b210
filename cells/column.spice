.subckt column VDDA VDDPIX VSS COL COL_EN RAMP VREF VTRIP AZ LOAD CLK DEC

xcolside VDDPIX VSS COL CIN COL_EN IB_COL colside
xcore VDDA VSS CIN RAMP VREF VTRIP AZ LOAD CLK DEC IB_OTA IB_PRE core
xbias VDDA VSS IB_OTA IB_PRE IB_COL bias

* ESTIMATED WIRE LOADS
* Plain capacitors stand for the wires between the blocks. The MIM bottom plates and the wiring inside the
* core come from its extracted layout.
ccol COL VSS 2p
ccin CIN VSS 10f
cramp RAMP VSS 10f
cdec DEC VSS 5f
cib_ota IB_OTA VSS 10f
cib_pre IB_PRE VSS 10f
cib_col IB_COL VSS 20f

.ends column
