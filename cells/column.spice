.subckt column VDDA VDDPIX VSS VSS_CORE VSS_REF COL COL_EN RAMP VREF VTRIP AZ LOAD CLK DEC

* GROUNDS
* The core's devices return to VSS_CORE, which the counter beside it shares. The column side, the bias and
* the wires stay on VSS with the pixels, because a column load on the counter's ground moves the sampled
* column. VSS_REF carries no current and takes only the reference decoupling, the ota's output load and the
* dummy capacitors.
xcolside VDDPIX VSS COL CIN COL_EN IB_COL colside
xcore VDDA VSS_CORE VSS_REF CIN RAMP VREF VTRIP AZ LOAD CLK DEC IB_OTA IB_PRE core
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
