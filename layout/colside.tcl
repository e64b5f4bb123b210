source layout/common.tcl
file delete -force build/layout/colside
file mkdir build/layout/colside
cd build/layout/colside
load colside

# Place by the centre of the device and the bottom of its S/D columns; pad is top or bottom.
proc mos {name type x bottom w l pad} {
    global terminals
    set contacts [expr {$pad eq "top" ? "topc 1 botc 0" : "topc 0 botc 1"}]
    set cellname [generate sky130_fd_pr__$type w $w l $l nf 1 guard 0 {*}$contacts]
    set low 1e9
    foreach b [lindex $terminals($cellname) 0] {set low [expr {min($low, [lindex $b 1])}]}
    place $name $cellname $x [expr {$bottom - $low}]
}

proc device {name type x y args} {
    place $name [generate $type {*}$args] $x $y
}

proc cx {b} {expr {([lindex $b 0] + [lindex $b 2]) / 2.0}}
proc cy {b} {expr {([lindex $b 1] + [lindex $b 3]) / 2.0}}
proc bot {b} {lindex $b 1}
proc top {b} {lindex $b 3}
proc colx {name i} {global col; cx [lindex $col($name) $i]}
proc coly {name i} {global col; cy [lindex $col($name) $i]}
proc colbot {name i} {global col; bot [lindex $col($name) $i]}
proc coltop {name i} {global col; top [lindex $col($name) $i]}
proc padx {name} {global gate; cx [lindex $gate($name) 0]}
proc pady {name} {global gate; cy [lindex $gate($name) 0]}
proc padbox {name} {global gate; lindex $gate($name) 0}

proc tapstrip {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

# metal1 from a column sideways to x at the column's middle, then along x to y
proc hook {name i x y} {
    set yc [coly $name $i]
    hwire metal1 $yc [colx $name $i] [expr {$x + 0.15}] 0.3
    vwire metal1 $x [expr {min($yc, $y) - 0.15}] [expr {max($yc, $y) + 0.15}] 0.3
}

# FLOORPLAN
# The VSS rail runs across the middle. The load mirror hangs below it with its lanes at the bottom
# edge; the filter, the inverters and the column switch stand above it, the pfets in one well under
# the VDDPIX rail. The filter MIM covers the left three quarters on metal3 and metal4.
set width 40.0
set height 30.4
set vss_y 6.2
set vddpix_y 29.55
set load_gate_y 0.5
set ib_y 1.1
set col_y 4.1
set cin_y 8.6
set col_lane_y 9.6
set enable_d_y 11.92
set enable_n_y 15.92
set well_x 22.9
set well_y 11.4
set switch_well_x 30.9
set switch_well_y 7.0

# RAILS, TAPS AND WELL
# The substrate tap keeps 0.185 um from the cell's edges, so that the thick-oxide marker grown around
# it stays inside them. The well runs out to the right edge because Magic widens a narrower sliver of
# marker between well and edge to 0.84 um, past the edge.
hwire metal1 $vss_y 0 $width 1.2
hwire metal1 $vddpix_y 0 $width 1.1
tapstrip mvpsubdiff mvpsubdiffcont 0.185 [expr {$vss_y - 0.205}] [expr {$width - 0.185}] [expr {$vss_y + 0.205}]
rect nwell $well_x $well_y $width [expr {$height - 0.15}]
rect nwell $switch_well_x $switch_well_y $width $well_y
tapstrip mvnsubdiff mvnsubdiffcont [expr {$well_x + 0.4}] [expr {$vddpix_y - 0.205}] [expr {$width - 0.6}] [expr {$vddpix_y + 0.205}]
tapstrip mvnsubdiff mvnsubdiffcont [expr {$width - 1.0}] [expr {$switch_well_y + 0.4}] [expr {$width - 0.6}] [expr {$vddpix_y + 0.205}]
rect metal1 [expr {$width - 1.0}] [expr {$switch_well_y + 0.4}] [expr {$width - 0.6}] $vddpix_y
for {set x 0.6} {$x < $width - 0.5} {set x [expr {$x + 0.6}]} {mcon $x $vss_y}
for {set x [expr {$well_x + 0.8}]} {$x < $width - 0.8} {set x [expr {$x + 0.6}]} {mcon $x $vddpix_y}
for {set y [expr {$switch_well_y + 0.8}]} {$y < $vddpix_y - 0.5} {set y [expr {$y + 0.6}]} {
    cut locali [expr {$width - 0.8}] $y 0.17
    cut mcon [expr {$width - 0.8}] $y 0.17
}

# LOAD MIRROR
# Dummy, two units, the diode, two units, dummy: the four units share the diode's centre. Every
# device has its source on the left and its gate pad at the bottom.
set load_bottom 3.1
set pitch 5.2
set i 0
foreach name {xdummy_l xload1 xload2 xdiode xload3 xload4 xdummy_r} {
    mos $name nfet_g5v0d10v5 [expr {3.35 + $i * $pitch}] $load_bottom 2 4 bottom
    incr i
}
set vss_bottom [expr {$vss_y - 0.6}]
set vss_top [expr {$vss_y + 0.6}]
foreach name {xdummy_l xload1 xload2 xdiode xload3 xload4 xdummy_r} {
    vwire metal1 [colx $name 0] [expr {[coltop $name 0] - 0.2}] $vss_bottom 0.23
}

# dummies: gate, drain and source on VSS
foreach name {xdummy_l xdummy_r} {
    vwire metal1 [colx $name 1] [expr {[coltop $name 1] - 0.2}] $vss_bottom 0.23
    set pad [padbox $name]
    rect metal1 [expr {[colx $name 0] - 0.115}] [bot $pad] [expr {[colx $name 1] + 0.115}] [expr {$load_bottom + 0.2}]
}

# diode: drain on its own gate, both down to IB_COL
set pad [padbox xdiode]
rect metal1 [padx xdiode] [bot $pad] [expr {[colx xdiode 1] + 0.115}] [expr {$load_bottom + 0.2}]
vwire metal1 [padx xdiode] $ib_y [top $pad] 0.3
via1 [padx xdiode] $ib_y

# units: drains onto the COL lane, gates down to the load gate lane
foreach name {xload1 xload2 xload3 xload4} {
    via1 [colx $name 1] $col_y
    vwire metal1 [padx $name] [expr {$load_gate_y - 0.16}] [top [padbox $name]] 0.3
    via1 [padx $name] $load_gate_y
}
hwire metal2 $col_y [colx xload1 1] [colx xload4 1]
hwire metal2 $ib_y 1.2 $width
hwire metal2 $load_gate_y 0.44 [padx xload4]

# LOAD GATE FILTER
# Two long devices in series, IB_COL on the lower one's left column, load_gate on the upper one's,
# filter_mid joining their right columns.
set filter_x 11.5
mos xfilter_a nfet_g5v0d10v5 $filter_x 7.635 0.42 20 top
mos xfilter_b nfet_g5v0d10v5 $filter_x 9.135 0.42 20 top

via1 [colx xfilter_a 0] [coly xfilter_a 0]
vwire metal2 [colx xfilter_a 0] [expr {$ib_y - 0.16}] [coly xfilter_a 0] 0.32
via1 [colx xfilter_b 0] [coly xfilter_b 0]
hwire metal2 [coly xfilter_b 0] 0.44 [colx xfilter_b 0]
vwire metal2 0.6 [expr {$load_gate_y - 0.16}] [expr {[coly xfilter_b 0] + 0.16}] 0.32
foreach name {xfilter_a xfilter_b} {via1 [colx $name 1] [coly $name 1]}
vwire metal2 [colx xfilter_a 1] [coly xfilter_a 1] [coly xfilter_b 1] 0.32

# gates on VDDPIX
set riser_x 2.0
vwire metal1 $riser_x [bot [padbox xfilter_a]] $vddpix_y 0.3

# INVERTERS
# Each nfet has its pad on top and its pfet the pad below, so one short metal1 line joins the gates.
# The outputs leave the right-hand columns on metal1 hooks, under the metal2 lanes.
set nfet_bottom 7.6
set pfet_bottom 12.2
foreach {n p x} {xinvn xinvp 24.0 xinv2n xinv2p 26.6} {
    mos $n nfet_g5v0d10v5 $x $nfet_bottom 0.5 0.5 top
    mos $p pfet_g5v0d10v5 $x $pfet_bottom 1 0.5 bottom
    vwire metal1 $x [bot [padbox $n]] [top [padbox $p]] 0.3
    vwire metal1 [colx $n 0] $vss_top [colbot $n 0] 0.23
    vwire metal1 [colx $p 0] [expr {[coltop $p 0] - 0.2}] $vddpix_y 0.23
}
# The well tap under the VDDPIX rail is too far from these pfets (LU.3), so a second one lies
# above them, reached by their source columns.
tapstrip mvnsubdiff mvnsubdiffcont [expr {$well_x + 0.4}] 13.9 28.5 14.31
foreach p {xinvp xinv2p} {mcon [colx $p 0] 14.105}

hook xinvn 1 25.0 [coly xinvp 1]
hook xinvp 1 25.0 $enable_n_y
hwire metal1 10.0 25.0 26.6 0.3
hook xinv2n 1 27.6 [coly xinv2p 1]
hook xinv2p 1 27.6 $enable_d_y

# COLUMN SWITCH AND INJECTION DUMMY
# The nfet, the dummy and the pfet stand side by side on one bottom line, the dummy between the
# two CIN columns of the switch.
mos xswn nfet_g5v0d10v5 29.5 $nfet_bottom 2.5 1 top
mos xdummy pfet_g5v0d10v5 32.0 $nfet_bottom 4 0.5 top
mos xswp pfet_g5v0d10v5 33.9 $nfet_bottom 8 0.5 top
set col_en_y [pady xswn]

foreach {name i} {xswn 1 xdummy 0 xdummy 1 xswp 0} {via1 [colx $name $i] $cin_y}
foreach {name i} {xswn 0 xswp 1} {via1 [colx $name $i] $col_lane_y}
hwire metal2 $cin_y [colx xswn 1] $width
set col_x 35.5
hwire metal2 $col_lane_y 27.84 [expr {$col_x + 0.16}]
vwire metal2 28.0 $col_y $col_lane_y 0.32
vwire metal2 $col_x $col_lane_y $height 0.32

via1 24.0 $col_en_y
via1 [padx xswn] $col_en_y
hwire metal2 $col_en_y 0 [padx xswn]

via1 27.6 $enable_d_y
via1 [padx xdummy] [pady xdummy]
hwire metal2 $enable_d_y 27.6 [padx xdummy]
via1 25.0 $enable_n_y
via1 [padx xswp] [pady xswp]
hwire metal2 $enable_n_y 25.0 [padx xswp]

# FILTER CAPACITOR
# Bottom plate (VSS) down to the rail beside its own contact strip, top plate out under the cell's
# lower edge to a via stack on the load gate lane. The plate sits high enough that the stack's metal3
# keeps 1.2 um from it (capm.2b) and 1.34 um from the MIM (capm.11).
set cap_x 15.03
set cap_y 16.15
device xfilter_c sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w 28 l 28
foreach y [list [expr {$vss_y - 0.25}] [expr {$vss_y + 0.25}]] {
    via2 [expr {$cap_x + 13.9}] $y
    via1 [expr {$cap_x + 13.9}] $y
}
rect metal2 [expr {$cap_x + 13.715}] [expr {$vss_y - 0.435}] [expr {$cap_x + 14.085}] [expr {$vss_y + 0.435}]
rect metal4 4.75 0.31 5.25 [expr {$cap_y - 13.6}]
rect metal3 4.81 0.31 5.99 0.69
via3 5.0 0.5
via2 5.8 0.5

# PINS
pin VSS metal1 0 [expr {$vss_y - 0.6}] $width [expr {$vss_y + 0.6}]
pin VDDPIX metal1 0 [expr {$vddpix_y - 0.55}] $width [expr {$vddpix_y + 0.55}]
pin IB_COL metal2 [expr {$width - 1.0}] [expr {$ib_y - 0.16}] $width [expr {$ib_y + 0.16}]
pin CIN metal2 [expr {$width - 1.0}] [expr {$cin_y - 0.16}] $width [expr {$cin_y + 0.16}]
pin COL_EN metal2 0 [expr {$col_en_y - 0.16}] 1.0 [expr {$col_en_y + 0.16}]
pin COL metal2 [expr {$col_x - 0.16}] [expr {$height - 1.0}] [expr {$col_x + 0.16}] $height

box 0 0 0 0
select clear
save colside
gds write colside.gds
quit -noprompt
