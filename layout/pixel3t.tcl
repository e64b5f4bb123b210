source layout/common.tcl
file delete -force build/layout/pixel3t
file mkdir build/layout/pixel3t
cd build/layout/pixel3t
load pixel3t

proc cx {b} {expr {([lindex $b 0] + [lindex $b 2]) / 2.0}}
proc colx {name i} {global col; cx [lindex $col($name) $i]}
proc colbot {name i} {global col; lindex [lindex $col($name) $i] 1}
proc gatebox {name i} {global gate; lindex $gate($name) $i}

proc device {name type x y w l} {
    place $name [generate sky130_fd_pr__$type w $w l $l nf 1 guard 0 topc 1 botc 0] $x $y
}

proc tapstrip {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect locali $x1 [expr {$y1 + 0.04}] $x2 [expr {$y2 - 0.04}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

# FLOORPLAN
# The tile repeats at its own size in both directions. The rails, the well and the row lines run
# across it edge to edge and COL runs up it, so that neighbours join them by abutment.
set pitch 10.0
set vss_y 0.5
set vddpix_y 9.3
set col_x 8.8
set supply_x 1.0

# RAILS, TAPS AND WELL
hwire metal1 $vss_y 0 $pitch 0.6
hwire metal1 $vddpix_y 0 $pitch 0.6

# The substrate tap stops exactly 0.185 um short of the edges, the thick-oxide marker that grows
# around it. The marker then ends on the edge, so the tile keeps its pitch and the markers of two
# tiles meet without a notch (hvi.2a). The well tap keeps the 0.33 um of well that an MV tap needs
# (diff/tap.19).
tapstrip mvpsubdiff mvpsubdiffcont 0.185 0.295 [expr {$pitch - 0.185}] 0.705
tapstrip mvnsubdiff mvnsubdiffcont 0.4 9.095 [expr {$pitch - 0.4}] 9.505
rect nwell 0 6.6 $pitch 9.85
for {set x 0.6} {$x < $pitch - 0.4} {set x [expr {$x + 0.6}]} {
    mcon $x $vss_y
    mcon $x $vddpix_y
}

# DEVICES
# The reset drain sits straight above the follower's gate pad, so PD is one short vertical wire. The two
# select halves face each other with their COL sides, so COL joins them without crossing the follower's
# source.
device xreset pfet_g5v0d10v5 2.205 8.0 0.5 0.5
device xfollow nfet_g5v0d10v5 2.6 3.0 2 1
device xselect_a nfet_g5v0d10v5 4.5 3.35 4 0.5
device xselect_b nfet_g5v0d10v5 6.2 3.35 4 0.5

# PD
set pd_x [colx xreset 1]
set pad [gatebox xfollow 0]
vwire metal1 $pd_x [lindex $pad 1] [expr {[colbot xreset 1] + 0.2}]

# VDDPIX to the reset source and the follower drain
vwire metal1 $supply_x 2.7 $vddpix_y
hwire metal1 2.85 [expr {$supply_x - 0.15}] [colx xfollow 0] 0.3
hwire metal1 7.8 [expr {$supply_x - 0.15}] [colx xreset 0] 0.3

# follower source to the select drains
hwire metal1 2.6 [colx xfollow 1] [colx xselect_a 0] 0.3
set source_y 1.7
via1 [colx xselect_a 0] $source_y
via1 [colx xselect_b 1] $source_y
hwire metal2 $source_y [colx xselect_a 0] [colx xselect_b 1] 0.32

# RST and SEL
lassign [gatebox xreset 0] - pad_bottom - pad_top
set rst_y [expr {($pad_bottom + $pad_top) / 2.0}]
via1 [cx [gatebox xreset 0]] $rst_y
hwire metal2 $rst_y 0 $pitch 0.4
lassign [gatebox xselect_a 0] - pad_bottom - pad_top
set sel_y [expr {($pad_bottom + $pad_top) / 2.0}]
via1 [cx [gatebox xselect_a 0]] $sel_y
via1 [cx [gatebox xselect_b 0]] $sel_y
hwire metal2 $sel_y 0 $pitch 0.4

# COL
set col_y 3.0
set join_x [expr {([colx xselect_a 1] + [colx xselect_b 0]) / 2.0}]
hwire metal1 $col_y [colx xselect_a 1] [colx xselect_b 0] 0.3
via1 $join_x $col_y
hwire metal2 $col_y $join_x [expr {$col_x + 0.185}] 0.32
via2 $col_x $col_y
vwire metal3 $col_x 0 $pitch 0.4

# PINS
pin VSS metal1 0 [expr {$vss_y - 0.3}] $pitch [expr {$vss_y + 0.3}]
pin VDDPIX metal1 0 [expr {$vddpix_y - 0.3}] $pitch [expr {$vddpix_y + 0.3}]
pin RST metal2 0 [expr {$rst_y - 0.2}] 1.0 [expr {$rst_y + 0.2}]
pin SEL metal2 0 [expr {$sel_y - 0.2}] 1.0 [expr {$sel_y + 0.2}]
pin COL metal3 [expr {$col_x - 0.2}] [expr {$pitch - 1.0}] [expr {$col_x + 0.2}] $pitch
pin PD metal1 [expr {$pd_x - 0.15}] 5.0 [expr {$pd_x + 0.15}] 6.0

box 0 0 0 0
select clear
save pixel3t

# ARRAY
# Two rows of two tiles. Each row keeps its own rails, which the array's edge joins.
load pixel_array
foreach {name x y} [list x00 0 0 x01 $pitch 0 x10 0 $pitch x11 $pitch $pitch] {
    box 0 0 0 0
    getcell pixel3t child 0 0 parent [at $x] [at $y]
    identify $name
}
set top [expr {2 * $pitch}]
foreach row {0 1} {
    set base [expr {$row * $pitch}]
    pin VSS metal1 0 [expr {$base + $vss_y - 0.3}] $top [expr {$base + $vss_y + 0.3}]
    pin VDDPIX metal1 0 [expr {$base + $vddpix_y - 0.3}] $top [expr {$base + $vddpix_y + 0.3}]
    pin RST$row metal2 0 [expr {$base + $rst_y - 0.2}] 1.0 [expr {$base + $rst_y + 0.2}]
    pin SEL$row metal2 0 [expr {$base + $sel_y - 0.2}] 1.0 [expr {$base + $sel_y + 0.2}]
}
foreach column {0 1} {
    set x [expr {$column * $pitch + $col_x}]
    pin COL$column metal3 [expr {$x - 0.2}] [expr {$top - 1.0}] [expr {$x + 0.2}] $top
}

box 0 0 0 0
select clear
save pixel_array
gds write pixel_array.gds
quit -noprompt
