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
set well_y 12.0
set mid 8.4
set clk_x [expr {$mid + 6.55}]

set row1 5.6
set row2 9.3
set rowp 14.0

set clk_y 2.7
set inp_y 3.9
set inn_y 5.1
set tail_y 6.6
set vss_y 7.1
set jog_y 8.6
set lane1 11.2    ;# lat_p, set, dec_b
set lane2 11.7    ;# lat_n, load_b
set lane3 12.2    ;# set_b
set lane4 12.7    ;# DEC
set pre_y 15.4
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
# Left half is the INP side, right half its mirror image. The pair and
# the tail share one row with a dummy at each end.
set n sky130_fd_pr__nfet_01v8
mos xd0 $n [expr {$mid - 5.3}] $row1 w 2.5 l 1 nf 1 guard 0 topc 1 botc 0
mos xinp $n [expr {$mid - 2.72}] $row1 w 2.5 l 1 nf 2 guard 0 topc 0 botc 1
mos xtail_a $n [expr {$mid - 0.55}] [expr {$row1 + 0.75}] w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
mos xtail_b $n [expr {$mid + 0.55}] [expr {$row1 + 0.75}] w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
mos xinn $n [expr {$mid + 2.72}] $row1 w 2.5 l 1 nf 2 guard 0 topc 0 botc 1
mos xd1 $n [expr {$mid + 5.3}] $row1 w 2.5 l 1 nf 1 guard 0 topc 1 botc 0

# dummies: gate, drain and source together, then down to the rail
foreach name {xd0 xd1} {
    set g [gatebox $name 0]
    rect metal1 [expr {[colx $name 0] - 0.115}] [expr {[coltop $name 0] - 0.2}] [expr {[colx $name 1] + 0.115}] [top $g]
    stretch $name 0 2.0
    stretch $name 1 2.0
}
via1 [colx xd0 1] $vss_y
via1 [colx xd1 0] $vss_y
hwire metal2 $vss_y [colx xd0 1] [colx xd1 0]
via1n [colx xtail_a 0] $vss_y
via1n [colx xtail_b 1] $vss_y

# tail node
foreach {name i} {xinp 0 xinp 2 xinn 0 xinn 2} {via1 [colx $name $i] $tail_y}
via1n [colx xtail_a 1] $tail_y
via1n [colx xtail_b 0] $tail_y
hwire metal2 $tail_y [colx xinp 0] [colx xinn 2]

# input gates and clock: pads joined, then down to their lanes
foreach {left right lane x} [list [gatebox xinp 0] [gatebox xinp 1] $inp_y [expr {$mid - 2.72}] \
                                 [gatebox xinn 0] [gatebox xinn 1] $inn_y [expr {$mid + 2.72}] \
                                 [gatebox xtail_a 0] [gatebox xtail_b 0] $clk_y $mid] {
    rect metal1 [lindex $left 0] [bot $left] [lindex $right 2] [top $left]
    vwire metal1 $x $lane [top $left] 0.3
    via1 $x $lane
}

# cross-coupled inverters, the nfet source on the pair drain
mos xcross_np $n [expr {$mid - 2.5}] $row2 w 1 l 0.15 nf 1 guard 0 topc 0 botc 0
mos xcross_nn $n [expr {$mid + 2.5}] $row2 w 1 l 0.15 nf 1 guard 0 topc 0 botc 0
set p sky130_fd_pr__pfet_01v8
mos xcross_pp $p [expr {$mid - 2.5}] $rowp w 1 l 0.15 nf 1 guard 0 topc 0 botc 0
mos xcross_pn $p [expr {$mid + 2.5}] $rowp w 1 l 0.15 nf 1 guard 0 topc 0 botc 0

# precharge, gates on top to the clock lane
foreach {name x} [list xpre_mp [expr {$mid - 3.5}] xpre_lp [expr {$mid - 1.5}] xpre_ln [expr {$mid + 1.5}] xpre_mn [expr {$mid + 3.5}]] {
    mos $name $p $x $rowp w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
    set g [gatebox $name 0]
    vwire metal1 [cx $g] [bot $g] [expr {$pre_y + 0.16}] 0.29
    via1 [cx $g] $pre_y
}
hwire metal2 $pre_y [colx xpre_mp 0] $clk_x

# pair drains up through the cross nfets
stretch xinp 1 [colbot xcross_np 0]
stretch xinn 1 [colbot xcross_nn 1]
stretch xcross_np 1 [colbot xcross_pp 1]
stretch xcross_nn 0 [colbot xcross_pn 0]

# precharge drains: latch nodes bridged, middle nodes down to the pair drains
set pb [expr {$rowp + 0.21}]
bridge xcross_pp 1 xpre_lp 0 $pb
bridge xpre_ln 1 xcross_pn 0 $pb
bridge xpre_mp 1 xcross_pp 0 $pb
bridge xcross_pn 1 xpre_mn 0 $pb
bridge xpre_lp 1 xpre_ln 0 $pb
stretch xpre_mp 0 [expr {$jog_y - 0.15}]
stretch xpre_mn 1 [expr {$jog_y - 0.15}]
hwire metal1 $jog_y [expr {[colx xpre_mp 0] - 0.115}] [expr {[colx xinp 1] + 0.115}] 0.3
hwire metal1 $jog_y [expr {[colx xinn 1] - 0.115}] [expr {[colx xpre_mn 1] + 0.115}] 0.3

# supply to VDDA
stretch xcross_pp 0 $vdda_y
stretch xcross_pn 1 $vdda_y
vwire metal1 $mid [expr {$pb - 0.16}] $vdda_y 0.3

# cross coupling: each gate line tapped towards the middle
gateline xcross_np xcross_pp [expr {$mid - 1.7}] $lane2
gateline xcross_nn xcross_pn [expr {$mid + 1.7}] $lane1
via1 [colx xcross_np 1] $lane1
via1 [colx xcross_nn 0] $lane2

# clock from its bottom pin up the right side to the precharge lane
hwire metal2 $clk_y $mid $clk_x
vwire metal2 $mid 0 $clk_y 0.32
vwire metal1 $clk_x [expr {$clk_y - 0.16}] [expr {$pre_y + 0.16}] 0.3
via1 $clk_x $clk_y
via1 $clk_x $pre_y

# inputs from the left edge, level with the preamp outputs
set inp_pin 11.74
set inn_pin 13.1
vwire metal1 1.3 [expr {$inp_y - 0.16}] [expr {$inp_pin + 0.16}] 0.3
vwire metal1 1.9 [expr {$inn_y - 0.16}] [expr {$inn_pin + 0.16}] 0.3
foreach {x y} [list 1.3 $inp_y 1.3 $inp_pin 1.9 $inn_y 1.9 $inn_pin] {via1 $x $y}
hwire metal2 $inp_y 1.3 [expr {$mid - 2.72}]
hwire metal2 $inn_y 1.9 [expr {$mid + 2.72}]
hwire metal2 $inp_pin 0 1.3
hwire metal2 $inn_pin 0 1.9

# LOGIC
# One nfet under one pfet per input, joined by a poly gate line that is
# tapped on a lane between the rows.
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

# Inverters: source on the left, output on the right. The load inverter
# is tapped further out to leave room for the LOAD riser beside its nfet.
foreach {name x in_y} [list xset 16.0 $lane1 xspare 17.4 $lane2 xload 19.0 $join_y] {
    column $name $x 0.42 0.84
    rails $name 0 0
    rect metal1 [expr {[colx ${name}_n 1] - 0.115}] [coltop ${name}_n 1] [expr {[colx ${name}_n 1] + 0.115}] [colbot ${name}_p 1]
    set tap [expr {$name eq "xload" ? $x - 0.75 : $x - 0.6}]
    gateline ${name}_n ${name}_p $tap $in_y
}
hwire metal2 $lane1 [colx xcross_np 1] 15.4
hwire metal2 $lane2 [expr {$mid - 1.7}] 16.8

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
foreach {name i lane x2} [list xset_n 1 $lane1 20.0 \
                              xload_n 1 $lane2 22.9 \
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
pin CLK metal2 [expr {$mid - 0.5}] 0 [expr {$mid + 0.5}] 1.0
pin LOAD metal2 17.75 0 18.75 1.0
pin DEC metal2 [expr {$width - 1.0}] [expr {$lane4 - 0.5}] $width [expr {$lane4 + 0.5}]

box 0 0 0 0
select clear
save latch
quit -noprompt
