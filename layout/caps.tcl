file delete -force build/layout/caps
file mkdir build/layout/caps
cd build/layout/caps
drc off
load core_caps

# HELPERS

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Port numbers follow the pin order of the core_caps subcircuit.
proc pin {name layer x1 y1 x2 y2} {
    set order {VDDA VSS SUM CIN AOUT RAMP AZ VREF VTRIP VSS_REF}
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $order $name] + 1}]
}

proc unit {name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 11 l 11
}

# The generator puts the lower-left corner of a device's fixed box at the
# cursor. Transistor boxes are centred on the device, so it is moved by half.
proc mos {name device x y args} {
    box 0 0 0 0
    eval magic::gencell sky130::$device $name $args
    set abut [instance list abutment $name]
    set half_width [expr {([lindex $abut 2] - [lindex $abut 0]) * 0.0025}]
    set half_height [expr {([lindex $abut 3] - [lindex $abut 1]) * 0.0025}]
    select cell $name
    move e [um [expr {$x - $half_width}]]
    move n [um [expr {$y - $half_height}]]
    select clear
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# GRID
# A unit is 12.86 x 11.4 um of metal 3 with its bottom-plate contact on the
# right. Its MIM edge keeps the 1.34 um that Magic asks from any other plate.

set pitch_x 14.0
set pitch_y 12.54
set decap_x {68.85 81.70}    ;# plates overlap the ring's metal 3, top plates 0.4 um clear
set width 94.56
set height 74.1

proc origin_x {column} {
    global pitch_x
    return [expr {$column * $pitch_x}]
}

proc origin_y {row} {
    global pitch_y
    return [expr {$row * $pitch_y}]
}

# SAMPLING ARRAY
# Rows from the bottom, columns from the left, inside the dummy ring.

set array {
    {c1a c2a cra}
    {c2b crb c1b}
    {c1c crc c2c}
    {crd c2d c1d}
}
set net_of {c1 CIN c2 AOUT cr RAMP}

for {set row 1} {$row <= 4} {incr row} {
    for {set column 1} {$column <= 3} {incr column} {
        set name [lindex $array [expr {$row - 1}] [expr {$column - 1}]]
        unit $name [origin_x $column] [origin_y $row]
    }
}

# dummy ring
set dummies {}
for {set column 0} {$column <= 4} {incr column} {
    lappend dummies [list $column 0] [list $column 5]
}
for {set row 1} {$row <= 4} {incr row} {
    lappend dummies [list 0 $row] [list 4 $row]
}
foreach place $dummies {
    lassign $place column row
    unit dummy_${column}_${row} [origin_x $column] [origin_y $row]
}

# reference decoupling
set decaps {
    dtrip_a 0 0 dtrip_b 1 0 dtrip_c 0 1 dtrip_d 1 1
    dref_a 0 4 dref_b 1 4 dref_c 0 5 dref_d 1 5
}
foreach {name column row} $decaps {
    unit $name [lindex $decap_x $column] [origin_y $row]
}

# SUPPLY RAILS

pin VSS metal1 0 0 $width 2.0
pin VDDA metal1 0 [expr {$height - 2.0}] $width $height

# DUMMY RING
# Each dummy shorts its top plate to its own bottom-plate contact, and the
# bottom plates are bridged in metal 3 into one ring. The right column stays
# open between rows 2 and 3, where the SUM spine leaves the array, and the
# left column leaves the edge clear in the three gaps that hold the left ports.

foreach place $dummies {
    lassign $place column row
    set x [origin_x $column]
    set y [origin_y $row]
    rect metal4 [expr {$x + 10.9}] [expr {$y + 3.0}] [expr {$x + 12.5}] [expr {$y + 8.4}]
}
for {set column 0} {$column < 4} {incr column} {
    set x [origin_x $column]
    foreach row {0 5} {
        set y [origin_y $row]
        rect metal3 [expr {$x + 12.86}] $y [expr {$x + $pitch_x}] [expr {$y + 11.4}]
    }
}
foreach column {0 4} {
    set x [origin_x $column]
    foreach row {0 1 2 3 4} {
        if {$column == 4 && $row == 2} continue
        set y [origin_y $row]
        set left [expr {$column == 0 && $row <= 2 ? 1.6 : $x}]
        rect metal3 $left [expr {$y + 11.4}] [expr {$x + 12.86}] [expr {$y + $pitch_y}]
    }
}

# reference ground
# The ring and the decoupling plates form VSS_REF, which leaves on the ring's metal 3 at the bottom edge. It
# must reach no tap, because extraction would merge it with VSS through the substrate.
pin VSS_REF metal3 [expr {[origin_x 2] + 2.0}] 0 [expr {[origin_x 2] + 4.0}] 1.0

# SUM TOP PLATES
# Each active column is tied plate to plate, and the spine in the middle row
# gap joins the columns and carries SUM out past the right dummy column.

for {set column 1} {$column <= 3} {incr column} {
    set x [origin_x $column]
    for {set row 1} {$row <= 3} {incr row} {
        rect metal4 [expr {$x + 4.7}] [expr {[origin_y $row] + 10.9}] \
            [expr {$x + 6.7}] [expr {[origin_y [expr {$row + 1}]] + 0.5}]
    }
}
set spine_y [expr {([origin_y 2] + 11.4 + [origin_y 3]) / 2.0}]
rect metal4 [expr {[origin_x 1] + 4.7}] [expr {$spine_y - 0.3}] 70.0 [expr {$spine_y + 0.3}]
rect metal3 69.4 [expr {$spine_y - 0.45}] 70.95 [expr {$spine_y + 0.45}]
via3 69.71 $spine_y
via2 70.64 $spine_y

# BOTTOM PLATES
# Each of two gaps collects its two rows on three met1 lines, AOUT between CIN
# and RAMP. The lines stay under the plates, where metal 3 shields them from
# the SUM plates above. Units below a gap reach their line on the left stub
# track, units above it on the right one.

set gap_low [expr {[origin_y 1] + 11.4 + ($pitch_y - 11.4) / 2.0}]
set gap_high [expr {[origin_y 3] + 11.4 + ($pitch_y - 11.4) / 2.0}]
set line_y [dict create \
    CIN,low [expr {$gap_low - 4.5}] AOUT,low [expr {$gap_low - 2.0}] RAMP,low [expr {$gap_low + 2.0}] \
    RAMP,high [expr {$gap_high - 2.0}] AOUT,high [expr {$gap_high + 2.0}] CIN,high [expr {$gap_high + 4.5}]]
set line_x [dict create \
    CIN,low {3.0 3.0} CIN,high {3.0 3.0} RAMP,low {1.5 1.5} RAMP,high {1.5 1.5} \
    AOUT,low {63.8 63.8} AOUT,high {63.8 63.8}]

for {set row 1} {$row <= 4} {incr row} {
    set gap [expr {$row <= 2 ? "low" : "high"}]
    set stub [expr {$row % 2 == 1 ? 11.28 : 11.86}]
    set y0 [origin_y $row]
    for {set column 1} {$column <= 3} {incr column} {
        set name [lindex $array [expr {$row - 1}] [expr {$column - 1}]]
        set net [dict get $net_of [string range $name 0 1]]
        set y [dict get $line_y $net,$gap]
        set x [expr {[origin_x $column] + $stub}]
        if {$y < $y0 + 5.7} {
            set via_y [expr {$y + 0.55}]
        } else {
            set via_y [expr {$y - 0.55}]
        }
        set via_y [expr {max($y0 + 0.45, min($y0 + 10.95, $via_y))}]
        via2 [expr {$x + 0.16}] $via_y
        via1 [expr {$x + 0.16}] $y
        rect metal2 $x [expr {min($via_y, $y) - 0.2}] [expr {$x + 0.32}] [expr {max($via_y, $y) + 0.2}]
        lassign [dict get $line_x $net,$gap] left right
        dict set line_x $net,$gap [list [expr {min($left, $x)}] [expr {max($right, $x + 0.32)}]]
    }
}
dict for {key span} $line_x {
    set y [dict get $line_y $key]
    rect metal1 [lindex $span 0] [expr {$y - 0.25}] [expr {[lindex $span 1] + 0.3}] [expr {$y + 0.25}]
}

# line ends
foreach {net x} {CIN 3.25 RAMP 1.75 AOUT 63.55} {
    set low [dict get $line_y $net,low]
    set high [dict get $line_y $net,high]
    via1 $x $low
    via1 $x $high
    rect metal2 [expr {$x - 0.25}] [expr {min($low, $high) - 0.3}] [expr {$x + 0.25}] [expr {max($low, $high) + 0.3}]
}
rect metal2 0 [expr {$gap_low - 0.2}] 3.5 [expr {$gap_low + 0.2}]
pin CIN metal2 0 [expr {$gap_low - 0.5}] 1.2 [expr {$gap_low + 0.5}]
rect metal2 0 [expr {$spine_y - 0.2}] 2.0 [expr {$spine_y + 0.2}]
pin RAMP metal2 0 [expr {$spine_y - 0.5}] 1.2 [expr {$spine_y + 0.5}]

# AUTO-ZERO GATE
# Everything but VDDA stays below the SUM line, so no clock crosses it. The
# pfet switch is drawn with its drain on the left to share the AOUT bar.

mos xaz_n sky130_fd_pr__nfet_01v8_lvt 74.8 31.5 w 2 l 0.15 nf 1
mos xaz_p sky130_fd_pr__pfet_01v8_lvt 79.0 31.5 w 2 l 0.35 nf 1
mos xazi_n sky130_fd_pr__nfet_01v8 84.0 26.0 w 0.5 l 0.15 nf 1
mos xazi_p sky130_fd_pr__pfet_01v8 84.0 30.8 w 1 l 0.15 nf 1

# The unused gate pads are below the met1 minimum area on their own.
rect metal1 74.655 32.66 74.945 33.0
rect metal1 78.845 32.705 79.155 33.05
rect metal1 83.855 31.505 84.145 31.85
rect metal1 83.855 25.25 84.145 25.59

# SUM to the switch sources and out
rect metal2 70.45 [expr {$spine_y - 0.2}] $width [expr {$spine_y + 0.2}]
pin SUM metal2 [expr {$width - 1.0}] [expr {$spine_y - 0.5}] $width [expr {$spine_y + 0.5}]
rect metal1 74.1 31.0 74.695 32.0
via1 74.43 31.5
rect metal2 74.23 31.3 74.63 $spine_y
rect metal1 79.205 31.0 79.8 32.0
via1 79.47 31.5
rect metal2 79.27 31.3 79.67 $spine_y

# AOUT from the array to the drains and out
rect metal1 74.905 31.3 78.795 31.7
via1 76.9 31.5
rect metal2 76.7 24.31 77.1 31.7
rect metal2 63.3 24.31 $width 24.71
pin AOUT metal2 [expr {$width - 1.0}] 24.01 $width 25.01

# AZ from the left edge, under the bottom dummy row
set gap_bottom [expr {11.4 + ($pitch_y - 11.4) / 2.0}]
pin AZ metal2 0 [expr {$gap_bottom - 0.5}] 1.2 [expr {$gap_bottom + 0.5}]
rect metal2 0.2 5.8 0.6 $gap_bottom
rect metal2 0.2 5.8 87.7 6.2
via1 74.8 6.0
rect metal1 74.64 5.8 74.96 30.34
via1 87.5 6.0
rect metal1 87.34 5.8 87.66 28.65
rect metal1 83.855 28.35 87.66 28.65
rect metal1 83.855 26.41 84.145 30.095

# AZ_B from the inverter to the pfet switch gate
rect metal1 82.3 25.8 83.895 26.2
rect metal1 82.3 30.6 83.895 31.0
rect metal1 82.3 25.8 82.7 31.0
rect metal1 78.845 27.8 82.7 28.2
rect metal1 78.845 27.8 79.155 30.295

# VSS to the nfets and their rings
mcon 74.01 29.715
rect metal1 73.865 1.0 74.155 29.86
rect metal1 84.105 25.8 86.2 26.2
mcon 84.79 26.0
rect metal1 85.8 1.0 86.2 26.2

# VDDA to the pfets and their rings
mcon 79.89 33.33
rect metal1 79.745 33.185 80.035 34.7
rect metal1 79.745 34.3 86.2 34.7
rect metal1 84.105 30.6 86.2 31.0
mcon 84.79 30.8
rect metal1 85.8 30.6 86.2 [expr {$height - 1.0}]

# REFERENCE PLATES
# Top plates join across the row gap between the bottom-plate contacts.

foreach {low high} {0 1 4 5} {
    foreach x $decap_x {
        rect metal4 [expr {$x + 4.7}] [expr {[origin_y $low] + 10.9}] \
            [expr {$x + 6.7}] [expr {[origin_y $high] + 0.5}]
    }
    set neck [expr {[origin_y $low] + 11.4 + ($pitch_y - 11.4) / 2.0}]
    rect metal4 [expr {[lindex $decap_x 0] + 5.7}] [expr {$neck - 0.3}] \
        [expr {[lindex $decap_x 1] + 5.7}] [expr {$neck + 0.3}]
}

rect metal4 91.95 [expr {[origin_y 4] + 0.5}] 92.57 47.82
rect metal3 91.0 47.6 92.65 48.5
via3 92.31 48.05
via2 91.29 48.05
pin VREF metal2 91.1 47.55 $width 48.55

rect metal4 91.95 27.28 92.57 [expr {[origin_y 1] + 10.9}]
rect metal3 91.0 26.55 92.65 27.45
via3 92.31 27.0
via2 91.29 27.0
pin VTRIP metal2 91.1 26.5 $width 27.5

# SAVE

cellname delete (UNNAMED)
writeall force
quit -noprompt
