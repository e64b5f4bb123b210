* SUPPLIES
* The ripple phase is set by the sine's delay, so VDDA starts every run at its DC value. With the phase in
* the sine itself, a run at 270 deg started 15 mV low, took its operating point by source stepping and moved
* the trip by 1.2 LSB at ss_cold.
.param ripple_delay={(360 - ripple_phase - 360 * floor((360 - ripple_phase) / 360)) / 360 * period}
vvdda vdda_src 0 dc {vdd} sin({vdd} {(1 - ripple_on_ground) * ripple_pp / 2} 100meg {ripple_delay} 0 0)
rvdda vdda_src vdda 1
vvddpix vddpix_src 0 dc {vddpix}
rvddpix vddpix_src vddpix 1

* CORE GROUND
* Only the core's devices return to vss_core. The column side, the bias, the wire loads and every source
* of the bench sit on the bench ground, and so does the reference ground VSS_REF.
vvss_core vss_core_src 0 dc 0 sin(0 {ripple_on_ground * ripple_pp / 2} 100meg {ripple_delay} 0 0)
rvss_core vss_core_src vss_core 1
