source layout/common.tcl
file delete -force build/layout/latch
file mkdir build/layout/latch
cd build/layout/latch
load latch

# Place by the centre of the device and the bottom of its S/D columns.
proc mos {name type x bottom args} {
    global terminals
    set cellname [generate $type {*}$args]
    set low 1e9
    foreach b [lindex $terminals($cellname) 0] {set low [expr {min($low, [lindex $b 1])}]}
    place $name $cellname $x [expr {$bottom - $low}]
}

proc nmos {name x bottom w l args} {mos $name sky130_fd_pr__nfet_01v8 $x $bottom w $w l $l nf 1 guard 0 {*}$args}
proc pmos {name x bottom w l args} {mos $name sky130_fd_pr__pfet_01v8 $x $bottom w $w l $l nf 1 guard 0 {*}$args}

proc cx {b} {expr {([lindex $b 0] + [lindex $b 2]) / 2.0}}
proc bot {b} {lindex $b 1}
proc top {b} {lindex $b 3}
proc colx {name i} {global col; cx [lindex $col($name) $i]}
proc colbot {name i} {global col; bot [lindex $col($name) $i]}
proc coltop {name i} {global col; top [lindex $col($name) $i]}
proc gatebox {name i} {global gate; lindex $gate($name) $i}

# narrow via for closely spaced columns
proc via1n {x y} {
    cut metal1 $x $y 0.26 0.32
    cut metal2 $x $y 0.26 0.32
    cut via1 $x $y 0.26
}

# poly contact with its metal1 and via1 stacked on it
proc polytap {x y} {
    cut poly $x $y 0.33 0.27
    cut locali $x $y 0.17 0.33
    cut polycont $x $y 0.17
    via1 $x $y
    cut mcon $x $y 0.17
}

# gate line from an nfet up to the pfet above it, tapped at a jog
proc gateline {n p tap_x tap_y} {
    set x [expr {([colx $n 0] + [colx $n 1]) / 2.0}]
    rect poly [expr {$x - 0.075}] [coltop $n 0] [expr {$x + 0.075}] [colbot $p 0]
    rect poly [expr {min($x, $tap_x) - 0.075}] [expr {$tap_y - 0.135}] [expr {max($x, $tap_x) + 0.075}] [expr {$tap_y + 0.135}]
    polytap $tap_x $tap_y
}

# column of one device extended to a height, by its index
proc stretch {name i y} {
    global col
    set b [lindex $col($name) $i]
    rect metal1 [lindex $b 0] [expr {min($y, [bot $b])}] [lindex $b 2] [expr {max($y, [top $b])}]
}

# metal1 bridge between two columns at a height
proc bridge {a i b j y} {
    rect metal1 [colx $a $i] [expr {$y - 0.16}] [colx $b $j] [expr {$y + 0.16}]
}

# FLOORPLAN
set width 29.4
set height 22.6
set vdda_y [expr {$height - 2.0}]
set well_y 13.0
set mid 10.0

# StrongARM rows and lanes
set tail_row 2.75
set clk_y 2.45
set vss_y 3.25
set inp_y 4.25
set inn_y 4.8
set row_a 5.5
set tail_y 6.125
set mid1 7.2
set mid2 7.75
set row_b 8.2
set upper_y 10.3
set row_c 10.45
set lat1 12.9
set lat2 13.45
set row_arm 14.4
set pre_y 15.8

# logic rows and lanes
set row2 9.3
set rowp 14.0
set lane1 11.2    ;# dec_b
set lane2 11.7    ;# load_b
set lane3 12.2    ;# set_b
set lane4 12.7    ;# DEC
set join_y 10.7

# RAILS, GUARD RINGS AND WELL
rect metal1 0 0 $width 2.0
rect metal1 0 $vdda_y $width $height
rect nwell 0.1 $well_y [expr {$width - 0.1}] [expr {$height - 0.3}]

proc tapstrip {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
set ptop [expr {$well_y - 1.0}]
tapstrip psubdiff psubdiffcont 0.3 0.8 [expr {$width - 0.3}] 1.21
tapstrip psubdiff psubdiffcont 0.3 0.8 0.71 $ptop
tapstrip psubdiff psubdiffcont [expr {$width - 0.71}] 0.8 [expr {$width - 0.3}] $ptop
set nbot [expr {$well_y + 0.3}]
tapstrip nsubdiff nsubdiffcont 0.3 [expr {$height - 1.21}] [expr {$width - 0.3}] [expr {$height - 0.8}]
tapstrip nsubdiff nsubdiffcont 0.3 $nbot 0.71 [expr {$height - 0.8}]
tapstrip nsubdiff nsubdiffcont [expr {$width - 0.71}] $nbot [expr {$width - 0.3}] [expr {$height - 0.8}]
for {set x 1.2} {$x < $width - 1.0} {set x [expr {$x + 0.6}]} {
    mcon $x 1.005
    mcon $x [expr {$height - 1.005}]
}

# STRONGARM
# The two halves are mirror images about x = mid, INP's side on the left.
# Every net that crosses the axis does so once on metal2 under the clock,
# and the pairs that change sides (inputs, mid and lat) cross right of it.
proc side {s d} {global mid; expr {$mid + $s * $d}}

# Lower-left net p and upper-left net n change lanes between y1 and y2.
# Their paths are mirror images about x = jog, p's on metal2 and n's on
# metal1 under it.
proc twist {y1 y2 p_left p_right n_left n_right jog} {
    set n_up [expr {$jog - 0.5}]
    set n_down [expr {$jog + 0.5}]
    hwire metal2 $y1 $p_left [expr {$jog + 0.16}]
    vwire metal2 $jog [expr {$y1 - 0.16}] [expr {$y2 + 0.16}] 0.32
    hwire metal2 $y2 [expr {$jog - 0.16}] $p_right
    hwire metal2 $y2 $n_left [expr {$n_up + 0.16}]
    via1 $n_up $y2
    hwire metal1 $y2 $n_up $jog 0.3
    vwire metal1 $jog $y1 $y2 0.3
    hwire metal1 $y1 $jog $n_down 0.3
    via1 $n_down $y1
    hwire metal2 $y1 [expr {$n_down - 0.16}] $n_right
}

# Metal1 under a lane of p, joined at x2, to match the metal1 that n takes
# in the crossing.
proc balance {y x1 x2} {
    via1 $x2 $y
    hwire metal1 $y $x1 $x2 0.3
}

set n sky130_fd_pr__nfet_01v8
set p sky130_fd_pr__pfet_01v8

# tail: two halves of one device, gates joined on the axis
mos xtail_a $n [side -1 0.55] $tail_row w 0.5 l 0.15 nf 1 guard 0 topc 0 botc 1
mos xtail_b $n [side 1 0.55] $tail_row w 0.5 l 0.15 nf 1 guard 0 topc 0 botc 1
set left [gatebox xtail_a 0]
set right [gatebox xtail_b 0]
rect metal1 [lindex $left 0] [bot $left] [lindex $right 2] [top $left]
rect metal1 [expr {$mid - 0.13}] [expr {$clk_y - 0.16}] [expr {$mid + 0.13}] [bot $left]
foreach {name i s} {xtail_a 0 -1 xtail_b 1 1} {
    via1n [colx $name $i] $vss_y
    via1 [side $s 1.3] $vss_y
    vwire metal1 [side $s 1.3] 2.0 $vss_y 0.3
}
hwire metal2 $vss_y [side -1 1.46] [side 1 1.46]

# Input pair, common-centroid: INP at lower left and upper right. Each
# unit has its drain in the middle and its sources outside.
set unit 3.0
set dummy 5.58
mos xinp_a $n [side -1 $unit] $row_a w 1.25 l 1 nf 2 guard 0 topc 0 botc 1
mos xinn_a $n [side 1 $unit] $row_a w 1.25 l 1 nf 2 guard 0 topc 0 botc 1
mos xinn_b $n [side -1 $unit] $row_b w 1.25 l 1 nf 2 guard 0 topc 1 botc 0
mos xinp_b $n [side 1 $unit] $row_b w 1.25 l 1 nf 2 guard 0 topc 1 botc 0
foreach {name s} {xda0 -1 xda1 1} {mos $name $n [side $s $dummy] $row_a w 1.25 l 1 nf 1 guard 0 topc 1 botc 0}
foreach {name s} {xdb0 -1 xdb1 1} {mos $name $n [side $s $dummy] $row_b w 1.25 l 1 nf 1 guard 0 topc 1 botc 0}

# dummies: gate, drain and source together, then down to the rail
foreach {a b} {xda0 xdb0 xda1 xdb1} {
    foreach name [list $a $b] {
        set g [gatebox $name 0]
        rect metal1 [expr {[colx $name 0] - 0.115}] [expr {[coltop $name 0] - 0.2}] [expr {[colx $name 1] + 0.115}] [top $g]
    }
    foreach i {0 1} {
        stretch $a $i 2.0
        stretch $b $i [coltop $a $i]
    }
}

# sources: columns run through both rows, the tail lane in the lower one
foreach {a b} {xinp_a xinn_b xinn_a xinp_b} {
    foreach i {0 2} {
        stretch $b $i [coltop $a $i]
        via1n [colx $a $i] $tail_y
    }
}
foreach name {xtail_a xtail_b} i {1 0} {
    stretch $name $i [expr {$tail_y + 0.16}]
    via1n [colx $name $i] $tail_y
}
hwire metal2 $tail_y [expr {[colx xinp_a 0] - 0.13}] [expr {[colx xinn_a 2] + 0.13}]

# drains onto the mid lanes between the rows
foreach name {xinp_a xinn_a} {
    stretch $name 1 [expr {$mid1 + 0.16}]
    via1n [colx $name 1] $mid1
}
foreach name {xinn_b xinp_b} {
    stretch $name 1 [expr {$mid2 - 0.16}]
    via1n [colx $name 1] $mid2
}
set edge [expr {$unit + 0.16}]
twist $mid1 $mid2 [side -1 $edge] [side 1 $edge] [side -1 $edge] [side 1 $edge] $mid
balance $mid1 [side -1 1.3] [side -1 0.8]

# gates: lower row strapped below, upper row above, each to its lane
set tap 3.8
foreach {name s lane} [list xinp_a -1 $inp_y xinn_a 1 $inp_y xinn_b -1 $upper_y xinp_b 1 $upper_y] {
    set left [gatebox $name 0]
    set right [gatebox $name 1]
    rect metal1 [lindex $left 0] [bot $left] [lindex $right 2] [top $left]
    set y [expr {$lane < [bot $left] ? [top $left] : [bot $left]}]
    vwire metal1 [side $s $tap] $lane $y 0.3
    via1 [side $s $tap] $lane
}

# inputs: the lower lanes change sides past the tail, and a riser at each
# outer edge takes the upper lane up to the upper unit
set riser 6.7
twist $inp_y $inn_y 1.0 [expr {[side 1 $riser] + 0.16}] 1.6 [expr {[side 1 $tap] + 0.16}] [side 1 1.7]
foreach s {-1 1} {
    set lane $inn_y
    vwire metal1 [side $s $riser] $lane $upper_y 0.3
    via1 [side $s $riser] $lane
    via1 [side $s $riser] $upper_y
    hwire metal2 $upper_y [side $s $riser] [side $s $tap]
}

# inputs from the left edge, level with the preamp outputs
set inp_pin 11.74
set inn_pin 13.1
foreach {x lane pin} [list 1.0 $inp_y $inp_pin 1.6 $inn_y $inn_pin] {
    vwire metal1 $x $lane $pin 0.3
    via1 $x $lane
    via1 $x $pin
    hwire metal2 $pin 0 $x
}

# cross-coupled pair over precharge, nfet sources on the mid nodes
mos xcross_np $n [side -1 2.5] $row_c w 2 l 0.3 nf 1 guard 0 topc 0 botc 0
mos xcross_nn $n [side 1 2.5] $row_c w 2 l 0.3 nf 1 guard 0 topc 0 botc 0
mos xcross_pp $p [side -1 2.5] $row_arm w 1 l 0.15 nf 1 guard 0 topc 0 botc 0
mos xcross_pn $p [side 1 2.5] $row_arm w 1 l 0.15 nf 1 guard 0 topc 0 botc 0
foreach {name x} [list xpre_mp [side -1 3.5] xpre_lp [side -1 1.5] xpre_ln [side 1 1.5] xpre_mn [side 1 3.5]] {
    mos $name $p $x $row_arm w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
    set g [gatebox $name 0]
    vwire metal1 [cx $g] [bot $g] [expr {$pre_y + 0.16}] 0.29
    via1 [cx $g] $pre_y
}
hwire metal2 $pre_y [cx [gatebox xpre_mp 0]] [cx [gatebox xpre_mn 0]]

# mid nodes up over the upper row on metal3
set via_y [expr {$row_c + 0.5}]
foreach {name i} {xcross_np 0 xcross_nn 1} {
    set x [colx $name $i]
    via2 $x $mid1
    vwire metal3 $x $mid1 $via_y
    via2 $x $via_y
    via1n $x $via_y
}
foreach {name i cross j} {xpre_mp 0 xcross_np 0 xpre_mn 1 xcross_nn 1} {
    stretch $name $i [expr {$via_y + 0.1}]
    set x1 [colx $name $i]
    set x2 [colx $cross $j]
    hwire metal1 [expr {$via_y + 0.25}] [expr {min($x1, $x2) - 0.115}] [expr {max($x1, $x2) + 0.115}] 0.3
}

# latch nodes: nfet drain up to the pfet, onto the lower lat lane
# The nfet is longer than the pfet, so its drain column sits 0.075 um further out: a plate spanning both
# columns joins them without a notch.
foreach {name i pfet} {xcross_np 1 xcross_pp xcross_nn 0 xcross_pn} {
    stretch $name $i [colbot $pfet $i]
    set nb [lindex $col($name) $i]
    set pcol [lindex $col($pfet) $i]
    rect metal1 [expr {min([lindex $nb 0], [lindex $pcol 0])}] [expr {[colbot $pfet $i] - 0.4}] \
        [expr {max([lindex $nb 2], [lindex $pcol 2])}] [expr {[colbot $pfet $i] + 0.2}]
    via1n [colx $name $i] $lat1
}
set pb [expr {$row_arm + 0.21}]
bridge xcross_pp 1 xpre_lp 0 $pb
bridge xpre_ln 1 xcross_pn 0 $pb
bridge xpre_mp 1 xcross_pp 0 $pb
bridge xcross_pn 1 xpre_mn 0 $pb
bridge xpre_lp 1 xpre_ln 0 $pb
stretch xcross_pp 0 $vdda_y
stretch xcross_pn 1 $vdda_y
vwire metal1 $mid [expr {$pb - 0.16}] $vdda_y 0.3

# cross coupling: each gate line tapped on the upper lat lane
set gate_tap 1.7
gateline xcross_np xcross_pp [side -1 $gate_tap] $lat2
gateline xcross_nn xcross_pn [side 1 $gate_tap] $lat2

# Set and spare inverters, one on each side with the source outside. The
# set inverter sits on the right, next to the gate that it drives.
set inverter 7.5
proc column {name x nw pw} {
    global row2 rowp
    nmos ${name}_n $x $row2 $nw 0.15 topc 0 botc 0
    pmos ${name}_p $x $rowp $pw 0.15 topc 0 botc 0
}

proc rails {name i j} {
    global vdda_y
    stretch ${name}_n $i 2.0
    stretch ${name}_p $j $vdda_y
}

foreach {name s outer inner} {xspare -1 0 1 xset 1 1 0} {
    column $name [side $s $inverter] 0.42 0.84
    rails $name $outer $outer
    stretch ${name}_n $inner [colbot ${name}_p $inner]
    via1 [colx ${name}_n $inner] $lane1
    hwire metal2 $lane1 [colx ${name}_n $inner] [side $s [expr {$inverter + 2.5 - ($s < 0 ? 1.25 : 0)}]]
    gateline ${name}_n ${name}_p [side $s [expr {$inverter - 0.7}]] $lat2
}
set edge [expr {2.28 + 0.16}]
twist $lat1 $lat2 [side -1 $edge] [side 1 [expr {$inverter - 0.7}]] [side -1 [expr {$inverter - 0.7}]] [side 1 $edge] $mid
balance $lat1 [side -1 1.3] [side -1 0.8]

# Clock from its bottom pin to the axis, then up on metal4 as two mirrored
# risers that pass either side of the crossings to the precharge lane.
set clk_pin 8.4
set clk_riser 1.0
hwire metal2 0.5 $clk_pin $mid
vwire metal2 $mid 0.5 $clk_y 0.32
via1n $mid $clk_y
via2 $mid $clk_y
rect metal3 [expr {$mid - 0.17}] [expr {$clk_y - 0.36}] [expr {$mid + 0.17}] [expr {$clk_y + 0.36}]
via3 $mid $clk_y
hwire metal4 $clk_y [side -1 $clk_riser] [side 1 $clk_riser] 0.3
foreach s {-1 1} {
    set x [side $s $clk_riser]
    vwire metal4 $x [expr {$clk_y - 0.15}] $pre_y 0.3
    via3 $x $pre_y
    rect metal3 [expr {$x - 0.19}] [expr {$pre_y - 0.36}] [expr {$x + 0.19}] [expr {$pre_y + 0.36}]
    via2 $x $pre_y
}

# LOGIC
# Inverter on LOAD, tapped further out to leave room for the LOAD riser
# beside its nfet. Source on the left, output on the right.
column xload 19.0 0.42 0.84
rails xload 0 0
rect metal1 [expr {[colx xload_n 1] - 0.115}] [coltop xload_n 1] [expr {[colx xload_n 1] + 0.115}] [colbot xload_p 1]
gateline xload_n xload_p 18.25 $join_y

# load pin from the bottom edge
vwire metal1 18.25 2.24 $join_y 0.3
via1 18.25 2.4
vwire metal2 18.25 0 2.4 0.32

# NAND gates: series nfets, output on the left of input a, parallel pfets
proc nand {name xa xb} {
    global join_y rowp vdda_y
    column ${name}_1 $xa 0.84 0.84
    column ${name}_2 $xb 0.84 0.84
    bridge ${name}_1_n 1 ${name}_2_n 0 [expr {[colbot ${name}_1_n 0] + 0.42}]
    bridge ${name}_1_p 1 ${name}_2_p 0 [expr {$rowp + 0.42}]
    stretch ${name}_2_n 1 2.0
    stretch ${name}_1_p 0 $vdda_y
    stretch ${name}_2_p 1 $vdda_y
    stretch ${name}_1_n 0 [expr {$join_y + 0.15}]
    stretch ${name}_1_p 1 [expr {$join_y - 0.15}]
    hwire metal1 $join_y [expr {[colx ${name}_1_n 0] - 0.115}] [expr {[colx ${name}_1_p 1] + 0.115}] 0.3
}

nand xsg 20.6 22.0
nand xdecb 23.5 24.9
nand xdec 26.4 27.8
gateline xsg_1_n xsg_1_p 20.0 $lane1
gateline xsg_2_n xsg_2_p 21.4 $lane2
gateline xdecb_1_n xdecb_1_p 22.9 $lane2
gateline xdecb_2_n xdecb_2_p 24.3 $lane4
gateline xdec_1_n xdec_1_p 25.8 $lane3
gateline xdec_2_n xdec_2_p 27.2 $lane1

# logic lanes
foreach {name i lane x2} [list xload_n 1 $lane2 22.9 \
                              xsg_1_p 1 $lane3 25.8 \
                              xdecb_1_p 1 $lane1 27.2] {
    via1 [colx $name $i] $lane
    hwire metal2 $lane [colx $name $i] $x2
}
via1 [colx xdec_1_p 1] $lane4
hwire metal2 $lane4 24.3 $width

# PINS
pin VSS metal1 0 0 $width 2.0
pin VDDA metal1 0 $vdda_y $width $height
pin INP metal2 0 [expr {$inp_pin - 0.5}] 1.0 [expr {$inp_pin + 0.5}]
pin INN metal2 0 [expr {$inn_pin - 0.5}] 1.0 [expr {$inn_pin + 0.5}]
pin CLK metal2 [expr {$clk_pin - 0.5}] 0 [expr {$clk_pin + 0.5}] 1.0
pin LOAD metal2 17.75 0 18.75 1.0
pin DEC metal2 [expr {$width - 1.0}] [expr {$lane4 - 0.5}] $width [expr {$lane4 + 0.5}]

box 0 0 0 0
select clear
save latch
quit -noprompt
