.subckt column VDDA VDDPIX VSS COL COL_EN RAMP VREF VTRIP AZ LOAD CLK DEC

xcolside VDDPIX VSS COL CIN COL_EN IB_COL colside
xcore VDDA VSS CIN RAMP VREF VTRIP AZ LOAD CLK DEC IB_OTA IB_PRE core
xbias VDDA VSS IB_OTA IB_PRE IB_COL bias

* ESTIMATED WIRE LOADS
* Plain capacitors stand for routing and for the MIM bottom plates until the core is extracted.
ccol COL VSS 2p
ccin CIN VSS 40f
cramp RAMP VSS 30f
cdec DEC VSS 5f
cib_ota IB_OTA VSS 10f
cib_pre IB_PRE VSS 10f
cib_col IB_COL VSS 20f

.ends column
