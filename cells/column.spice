.subckt column VDDA VDDPIX VSS VSS_CORE VSS_REF COL COL_EN RAMP VREF VTRIP AZ LOAD CLK DEC

* GROUNDS
* The core's devices return to VSS_CORE, which the counter beside it shares. The column side, the bias and
* the wires stay on VSS with the pixels, because a column load on the counter's ground moves the sampled
* column. VSS_REF carries no current and takes only the reference decoupling, the ota's output load and the
* dummy capacitors.
xcolside VDDPIX VSS COL CIN COL_EN IB_COL colside
xcore VDDA VSS_CORE VSS_REF CIN RAMP VREF VTRIP AZ LOAD CLK DEC IB_OTA IB_PRE core
xbias VDDA VSS IB_OTA IB_PRE IB_COL bias

* COLUMN LINE
* The 2 pF stands for the pixel array's own column wire, which no block here draws. Each block's wiring comes
* from its extracted layout, and the short wires between the blocks of the strip are not drawn yet.
ccol COL VSS 2p

.ends column
