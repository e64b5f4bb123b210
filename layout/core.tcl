cd build/layout
file delete -force core.mag
foreach block {caps ota preamp latch} {
    addpath $block
}
drc off
load core

# HELPERS
proc at {v} {return [format %.3fum $v]}

proc rect {layer x1 y1 x2 y2} {
    box [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] \
        [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
    paint $layer
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [at $x] [at $y]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Wires are 0.6 um wide and centred on the given line.
proc hwire {layer y x1 x2} {rect $layer $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]}
proc vwire {layer x y1 y2} {rect $layer [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2}

# A net that jogs: met2 from (x1, y1) to the track, met3 along the track, met2 on to (x2, y2).
proc jog {x1 y1 track y2 x2} {
    hwire metal2 $y1 $x1 [expr {$track + 0.3}]
    via2 $track $y1
    vwire metal3 $track $y1 $y2
    via2 $track $y2
    hwire metal2 $y2 [expr {$track - 0.3}] $x2
}

# Port numbers follow the pin order of the core subcircuit.
proc pin {name layer x1 y1 x2 y2} {
    set order {VDDA VSS VSS_REF CIN RAMP VREF VTRIP AZ LOAD CLK DEC IB_OTA IB_PRE}
    rect $layer $x1 $y1 $x2 $y2
    box [at $x1] [at $y1] [at $x2] [at $y2]
    label $name center $layer
    port make [expr {[lsearch $order $name] + 1}]
}

# FLOORPLAN
# One row on a common VSS rail: capacitor array, ota, preamp and latch. The gaps carry the jogs between
# the blocks' pins, on met2 across and met3 along.
set caps_x 3.0
set caps_w 94.56
set caps_h 74.1
set ota_x 109.56
set ota_w 54.87
set ota_h 49.66
set preamp_x 174.43
set preamp_w 52.8
set latch_x [expr {$preamp_x + $preamp_w}]
set latch_w 29.4
set block_h 22.6
set width [expr {$latch_x + $latch_w}]
set height $caps_h

place core_caps $caps_x 0
place ota $ota_x 0
place preamp $preamp_x 0
place latch $latch_x 0

# SUPPLIES
rect metal1 0 0 $width 2.0
rect metal1 0 [expr {$caps_h - 2.0}] [expr {$caps_x + $caps_w}] $caps_h

# VDDA steps down from the array to the ota and from the ota to the preamp and latch.
set step1 107.5
rect metal1 [expr {$caps_x + $caps_w}] [expr {$caps_h - 2.0}] [expr {$step1 + 1.0}] $caps_h
rect metal1 [expr {$step1 - 1.0}] [expr {$ota_h - 2.0}] [expr {$step1 + 1.0}] $caps_h
rect metal1 [expr {$step1 - 1.0}] [expr {$ota_h - 2.0}] $ota_x $ota_h
set step2 166.5
rect metal1 [expr {$ota_x + $ota_w}] [expr {$ota_h - 2.0}] [expr {$step2 + 1.0}] $ota_h
rect metal1 [expr {$step2 - 1.0}] [expr {$block_h - 2.0}] [expr {$step2 + 1.0}] $ota_h
rect metal1 [expr {$step2 - 1.0}] [expr {$block_h - 2.0}] $preamp_x $block_h

# ARRAY TO OTA
# Pin lines of the array's right edge and of the ota's left edge, in core coordinates.
set caps_right [expr {$caps_x + $caps_w}]
set sum_y 37.05
set aout_y 24.6
set vtrip_y 27.0
set vref_y 48.05
set ota_inn_y 17.38
set ota_out_y 13.53
set ota_inp_y 23.75
set ota_ib_y 7.94

set track_sum 99.0
set track_vref 100.5
set track_vtrip 102.0
set track_aout 103.5
set track_ib_ota 105.0

jog [expr {$caps_right - 1.0}] $sum_y $track_sum $ota_inn_y [expr {$ota_x + 0.5}]
jog [expr {$caps_right - 1.0}] $aout_y $track_aout $ota_out_y [expr {$ota_x + 0.5}]
jog [expr {$caps_right - 1.0}] $vref_y $track_vref $ota_inp_y [expr {$ota_x + 0.5}]

# OVER THE OTA
# AOUT and VTRIP cross the ota on met3 in the middle of the band that the ota keeps free of met3, so they
# keep the 1.34 um that its MIMs ask of other met3.
set aout_cross_y 25.5
set vtrip_cross_y 28.5
set track_aout_pre 170.0
set track_vtrip_pre 171.5
set pre_inp_y 14.5
set pre_inn_y 15.7
set pre_ib_y 6.91
set track_ib_pre 168.5

vwire metal3 $track_aout $aout_y $aout_cross_y
hwire metal3 $aout_cross_y $track_aout $track_aout_pre
vwire metal3 $track_aout_pre $pre_inp_y $aout_cross_y
via2 $track_aout_pre $pre_inp_y
hwire metal2 $pre_inp_y [expr {$track_aout_pre - 0.3}] [expr {$preamp_x + 0.5}]

hwire metal2 $vtrip_y [expr {$caps_right - 1.0}] [expr {$track_vtrip + 0.3}]
via2 $track_vtrip $vtrip_y
hwire metal3 $vtrip_cross_y $track_vtrip $track_vtrip_pre
vwire metal3 $track_vtrip_pre $pre_inn_y $vtrip_cross_y
via2 $track_vtrip_pre $pre_inn_y
hwire metal2 $pre_inn_y [expr {$track_vtrip_pre - 0.3}] [expr {$preamp_x + 0.5}]

# VTRIP is shared by every column, so a VSS track runs between it and AOUT along the crossing and down
# between their drops to the preamp, to a via stack on the rail.
set shield_y [expr {($aout_cross_y + $vtrip_cross_y) / 2.0}]
set shield_x [expr {($track_aout_pre + $track_vtrip_pre) / 2.0}]
rect metal3 [expr {$track_vtrip + 0.8}] [expr {$shield_y - 0.15}] [expr {$shield_x + 0.15}] [expr {$shield_y + 0.15}]
rect metal3 [expr {$shield_x - 0.15}] 0.7 [expr {$shield_x + 0.15}] [expr {$shield_y + 0.15}]
via2 $shield_x 1.0
rect via1 [expr {$shield_x - 0.13}] 0.87 [expr {$shield_x + 0.13}] 1.13

# REFERENCE GROUND TO THE OTA
# The ota's output load returns to the decoupling column's VSS_REF plate on met2 under the bottom edge.
set ref_x [expr {$caps_x + 93.16}]
via2 $ref_x 0.49
rect metal2 $ref_x 0.24 [expr {$ota_x + 0.5}] 0.74

# PORTS
# VREF and VTRIP leave at the top edge and the bias inputs at the bottom edge, on their met3 tracks.
vwire metal3 $track_vref $ota_inp_y $height
vwire metal3 $track_vtrip $vtrip_y $height
pin VREF metal3 [expr {$track_vref - 0.3}] [expr {$height - 1.0}] [expr {$track_vref + 0.3}] $height
pin VTRIP metal3 [expr {$track_vtrip - 0.3}] [expr {$height - 1.0}] [expr {$track_vtrip + 0.3}] $height

hwire metal2 $ota_ib_y [expr {$track_ib_ota - 0.3}] [expr {$ota_x + 0.5}]
via2 $track_ib_ota $ota_ib_y
vwire metal3 $track_ib_ota 0 $ota_ib_y
pin IB_OTA metal3 [expr {$track_ib_ota - 0.3}] 0 [expr {$track_ib_ota + 0.3}] 1.0

hwire metal2 $pre_ib_y [expr {$track_ib_pre - 0.3}] [expr {$preamp_x + 0.5}]
via2 $track_ib_pre $pre_ib_y
vwire metal3 $track_ib_pre 0 $pre_ib_y
pin IB_PRE metal3 [expr {$track_ib_pre - 0.3}] 0 [expr {$track_ib_pre + 0.3}] 1.0

pin AZ metal2 0 11.47 [expr {$caps_x + 1.0}] 12.47
pin CIN metal2 0 24.01 [expr {$caps_x + 1.0}] 25.01
pin RAMP metal2 0 36.55 [expr {$caps_x + 1.0}] 37.55
pin CLK metal2 [expr {$latch_x + 7.9}] 0 [expr {$latch_x + 8.9}] 1.0
pin LOAD metal2 [expr {$latch_x + 17.75}] 0 [expr {$latch_x + 18.75}] 1.0
pin DEC metal2 [expr {$width - 1.0}] 12.2 $width 13.2
pin VSS metal1 0 0 $width 2.0
pin VSS_REF metal3 [expr {$caps_x + 30.0}] 0 [expr {$caps_x + 32.0}] 1.0
pin VDDA metal1 0 [expr {$caps_h - 2.0}] $caps_right $caps_h

select top cell
save core
gds write core.gds
quit -noprompt
