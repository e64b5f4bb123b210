source layout/common.tcl
file delete -force build/layout/preamp
file mkdir build/layout/preamp
cd build/layout/preamp
load preamp

proc device {name type x y args} {
    set cellname [generate $type {*}$args]
    place $name $cellname $x $y
    return $cellname
}

# Place by the centre of the device and the bottom of its S/D columns.
proc nfet {name x bottom w l nf} {
    global terminals
    set cellname [generate sky130_fd_pr__nfet_01v8 w $w l $l nf $nf guard 0 topc 1 botc 0]
    set low 1e9
    foreach b [lindex $terminals($cellname) 0] {set low [expr {min($low, [lindex $b 1])}]}
    place $name $cellname $x [expr {$bottom - $low}]
}

proc cx {b} {expr {([lindex $b 0] + [lindex $b 2]) / 2.0}}
proc bot {b} {lindex $b 1}
proc top {b} {lindex $b 3}
proc colx {name i} {global col; cx [lindex $col($name) $i]}
proc colbot {name i} {global col; bot [lindex $col($name) $i]}
proc coltop {name i} {global col; top [lindex $col($name) $i]}
proc gatex {name i} {global gate; cx [lindex $gate($name) $i]}
proc gatebox {name i} {global gate; lindex $gate($name) $i}

# FLOORPLAN
set width 52.8
set height 22.6
set vdda_y [expr {$height - 2.0}]

# RAILS AND GUARD RING
# The ring's top side stops short of the load resistors, which take the
# full height under the VDDA rail.
rect metal1 0 0 $width 2.0
rect metal1 0 $vdda_y $width $height
foreach {x1 y1 x2 y2} [list 0.3 0.8 [expr {$width - 0.3}] 1.21 \
                           0.3 [expr {$height - 1.21}] 17.4 [expr {$height - 0.8}] \
                           50.44 [expr {$height - 1.21}] [expr {$width - 0.3}] [expr {$height - 0.8}] \
                           0.3 0.8 0.71 [expr {$height - 0.8}] \
                           [expr {$width - 0.71}] 0.8 [expr {$width - 0.3}] [expr {$height - 0.8}]] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect psubdiffcont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
for {set x 1.2} {$x < $width - 1.0} {set x [expr {$x + 0.6}]} {mcon $x 1.005}

# TAIL AND BIAS DIODE
set row_y 2.6
nfet xbias 2.6 $row_y 2 2 1
nfet xtail 9.1 $row_y 4 2 4

# sources down to the rail
foreach {name i} {xbias 0 xtail 0 xtail 2 xtail 4} {
    vwire metal1 [colx $name $i] 2.0 [colbot $name $i] 0.23
}

# diode: drain joined to its gate, gate up to the tail gates
set g [gatebox xbias 0]
rect metal1 [cx $g] [expr {[coltop xbias 1] - 0.2}] [expr {[colx xbias 1] + 0.115}] [top $g]
set ib_y 6.91
vwire metal1 [cx $g] [bot $g] [expr {$ib_y + 0.15}] 0.8
hwire metal1 $ib_y 0.9 [lindex [gatebox xtail 3] 2] 0.3
via1 1.1 $ib_y
hwire metal2 $ib_y 0 1.26 0.32

# tail drains to the pair sources, up the right side
set tail_y 4.8
set riser_x 14.7
foreach i {1 3} {via1 [colx xtail $i] $tail_y}
hwire metal2 $tail_y [colx xtail 1] [expr {$riser_x + 0.16}]
via1 $riser_x $tail_y

# INPUT PAIR
# Dummy, A, B, B, A, dummy with every finger the same way round: left
# column on the tail, right column on the drain.
set pair_y 8.6
set pitch 2.1
set i 0
foreach name {xd0 xinp_a xinn_a xinn_b xinp_b xd1} {
    nfet $name [expr {2.2 + $i * $pitch}] $pair_y 5 1 1
    incr i
}

set src_y 9.3
set outp_y 12.1
set outn_y 12.9
set inp_y 14.5
set inn_y 15.5
foreach name {xinp_a xinn_a xinn_b xinp_b} {via1 [colx $name 0] $src_y}
foreach name {xinp_a xinp_b} {via1 [colx $name 1] $outn_y}
foreach name {xinn_a xinn_b} {via1 [colx $name 1] $outp_y}
hwire metal2 $src_y [colx xinp_a 0] [expr {$riser_x + 0.16}]
vwire metal1 $riser_x [expr {$tail_y - 0.16}] [expr {$src_y + 0.16}]
via1 $riser_x $src_y

# gates up to their lanes
foreach {name lane} [list xinp_a $inp_y xinp_b $inp_y xinn_a $inn_y xinn_b $inn_y] {
    set g [gatebox $name 0]
    vwire metal1 [cx $g] [bot $g] [expr {$lane + 0.16}] 0.32
    via1 [cx $g] $lane
}
hwire metal2 $inp_y 0 [gatex xinp_b 0]
hwire metal2 $inn_y 0 [gatex xinn_b 0]

# dummies: gate, drain and source together, then to VSS
foreach name {xd0 xd1} {
    set g [gatebox $name 0]
    rect metal1 [expr {[colx $name 0] - 0.115}] [expr {[coltop $name 0] - 0.2}] [expr {[colx $name 1] + 0.115}] [top $g]
}
hwire metal1 10.65 0.35 [colx xd0 0] 0.3
mcon 0.505 10.65
set vss_x 15.3
rect metal1 [colx xd1 1] [expr {[coltop xd1 1] - 0.2}] [expr {$vss_x + 0.15}] [top [gatebox xd1 0]]
vwire metal1 $vss_x 2.0 [top [gatebox xd1 0]]

# LOADS
# Each load is two snakes of five segments in series, placed A B B A on
# one segment pitch so that the two loads share a centroid, with a
# shorted straight dummy at each end. Every snake has its OUT or joint
# head at the lower left and its joint or VDDA head at the upper right;
# the joints run on metal2 under the snakes. The segment length is
# trimmed so that Magic extracts l = 70 um for each snake.
set res_y 11.6
set res_l 14.18
set pitch 1.48
set centre 33.92
proc slot {k} {global centre pitch; expr {$centre + ($k - 10.5) * $pitch}}

foreach {name k} {xloadn_a 3 xloadp_a 8 xloadp_b 13 xloadn_b 18} {
    device $name sky130_fd_pr__res_high_po_0p69 [slot $k] $res_y w 1 wmax 1 l $res_l nx 5 snake 1 guard 0
}
set heads [lsort -real -index 0 [shapes [instance list celldef xloadn_a] xpolycontact]]
foreach {name k} {xdummy0 0 xdummy1 21} {
    device $name sky130_fd_pr__res_high_po_0p69 [slot $k] $res_y w 1 wmax 1 l $res_l nx 1 guard 0
}
set dummy_heads [lsort -real -index 1 [shapes [instance list celldef xdummy0] xpolycontact]]

# heads: li over each contact, then an mcon at the given height
proc head {x head y} {
    global res_y
    lassign [shift $head $x $res_y] x1 y1 x2 y2
    rect locali $x1 $y1 $x2 $y2
    set hx [expr {($x1 + $x2) / 2.0}]
    mcon $hx $y
    return $hx
}

# OUT heads sit under the VDDA rail, so their mcon is dropped below it
set out_mcon [expr {$vdda_y - 0.3}]
foreach {k lane} [list 3 $outn_y 8 $outp_y] {
    set hx [head [slot $k] [lindex $heads 1] $out_mcon]
    rect locali [expr {$hx - 0.5}] [expr {$out_mcon - 0.2}] [expr {$hx + 0.5}] [expr {$res_y + [bot [lindex $heads 1]]}]
    vwire metal1 $hx [expr {$lane - 0.16}] [expr {$out_mcon + 0.15}] 0.32
    via1 $hx $lane
}

# VDDA heads straight onto the rail
foreach k {13 18} {
    set hx [head [slot $k] [lindex $heads 1] [expr {$vdda_y + 0.3}]]
    vwire metal1 $hx $vdda_y [expr {$vdda_y + 0.45}] 0.32
}

# joints at the lower heads, each on its own metal2 lane
set joint_n 3.0
set joint_p 3.5
foreach {a b lane} [list 3 18 $joint_n 8 13 $joint_p] {
    foreach k [list $a $b] {
        set hx [head [slot $k] [lindex $heads 0] $lane]
        via1 $hx $lane
    }
    hwire metal2 $lane [expr {[slot $a] + [cx [lindex $heads 0]]}] [expr {[slot $b] + [cx [lindex $heads 0]]}]
}

# dummies: shorted by li along the body, upper head under the VDDA rail
foreach k {0 21} {
    lassign $dummy_heads low high
    vwire locali [slot $k] [expr {$res_y + [bot $low]}] [expr {$res_y + [top $high]}] 0.5
}

# OUTPUT LANES TO THE RIGHT EDGE
hwire metal2 $outn_y [colx xinp_a 1] $width
hwire metal2 $outp_y [colx xinn_a 1] $width

# FILTER CAPACITORS
# Bottom plates (VSS) drop onto the rail; top plates leave upwards on
# metal4 to a via stack on their output lane.
set cap_y 5.4
foreach {name x lane} [list xfiltn 27.4 $outn_y xfiltp 40.4 $outp_y] {
    device $name sky130_fd_pr__cap_mim_m3_1 $x $cap_y w 10 l 10
    foreach y {0.45 1.6} {
        via2 [expr {$x + 4.59}] $y
        via1 [expr {$x + 4.08}] $y
        rect metal2 [expr {$x + 3.92}] [expr {$y - 0.185}] [expr {$x + 4.775}] [expr {$y + 0.185}]
    }
    set tx [expr {$x - 1.0}]
    rect metal4 $tx [expr {$cap_y + 4.0}] [expr {$tx + 0.5}] [expr {$lane + 0.3}]
    rect metal3 $tx [expr {$lane - 0.3}] [expr {$tx + 1.25}] [expr {$lane + 0.3}]
    via3 [expr {$tx + 0.26}] $lane
    via2 [expr {$tx + 0.99}] $lane
}

# PINS
pin VSS metal1 0 0 $width 2.0
pin VDDA metal1 0 $vdda_y $width $height
pin IB metal2 0 [expr {$ib_y - 0.5}] 1.0 [expr {$ib_y + 0.5}]
pin INP metal2 0 [expr {$inp_y - 0.5}] 1.0 [expr {$inp_y + 0.5}]
pin INN metal2 0 [expr {$inn_y - 0.3}] 1.0 [expr {$inn_y + 0.7}]
pin OUTP metal2 [expr {$width - 1.0}] [expr {$outp_y - 0.86}] $width [expr {$outp_y + 0.14}]
pin OUTN metal2 [expr {$width - 1.0}] [expr {$outn_y - 0.3}] $width [expr {$outn_y + 0.7}]

box 0 0 0 0
select clear
save preamp
quit -noprompt
