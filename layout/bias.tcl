source layout/common.tcl
file delete -force build/layout/bias
file mkdir build/layout/bias
cd build/layout/bias
load bias
cellname delete (UNNAMED)

# DEVICES
# A kit device is drawn by its generator and placed with its own origin at x y.
proc kit {name type x y args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box [at $x] [at $y] [at $x] [at $y]
    select cell [getcell $def child 0 0 parent [at $x] [at $y]]
    identify $name
}

# A MOS is placed by the centre of its diffusion. Both gate contacts are drawn, because the generator
# shifts a device off its origin when one is missing; each is an li bar across the gate.
proc mos {name type w l cx cy} {
    global dev
    kit $name $type $cx $cy w $w l $l nf 1 guard 0 viagate 0 topc 1 botc 1
    set contact [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    set dev($name) [list $cx $cy $w $l $contact]
}

proc sdx {name side} {
    lassign [set ::dev($name)] cx cy w l
    expr {$cx + ($side eq "left" ? -1 : 1) * ($l + 0.29) / 2.0}
}
proc gatey {name side} {
    lassign [set ::dev($name)] cx cy w l contact
    expr {$cy + ($side eq "top" ? 1 : -1) * ($w / 2.0 + $contact)}
}
proc difftop {name} {lassign [set ::dev($name)] cx cy w; expr {$cy + $w / 2.0}}
proc diffbot {name} {lassign [set ::dev($name)] cx cy w; expr {$cy - $w / 2.0}}

# met1 strap from a source or drain column to y, with a via to met2 there unless it ends on a rail
proc sd {name side y {via 1}} {
    set x [sdx $name $side]
    rect metal1 [expr {$x - 0.13}] [expr {min([diffbot $name], $y - 0.16)}] \
        [expr {$x + 0.13}] [expr {max([difftop $name], $y + 0.16)}]
    if {$via} {via1 $x $y}
}

# gate contact at x up to a met2 lane
proc gatetap {name side x y} {
    set yg [gatey $name $side]
    mcon $x $yg
    rect metal1 [expr {$x - 0.145}] [expr {min($yg, $y) - 0.145}] [expr {$x + 0.145}] [expr {max($yg, $y) + 0.145}]
    via1 $x $y
}

# li bar joining the gate contacts of a run of devices on one side
proc gatebar {first last side} {
    lassign [set ::dev($first)] cx1 cy1 w1 l1
    lassign [set ::dev($last)] cx2 cy2 w2 l2
    set y [gatey $first $side]
    rect locali [expr {$cx1 - $l1 / 2.0}] [expr {$y - 0.085}] [expr {$cx2 + $l2 / 2.0}] [expr {$y + 0.085}]
}

# dummy: both columns and one gate contact joined on li
proc tie {name side} {
    set y1 [expr {$side eq "top" ? [difftop $name] - 0.05 : [gatey $name bot]}]
    set y2 [expr {$side eq "top" ? [gatey $name top] : [diffbot $name] + 0.05}]
    rect locali [expr {[sdx $name left] - 0.085}] $y1 [expr {[sdx $name right] + 0.085}] $y2
}

# tap bar with li over its contacts and, optionally, met1 with mcons. A side bar leaves out its mcons
# near the bars that cross it (crossing_bars), whose own mcons would sit too close.
proc tap {kind x1 y1 x2 y2 {metal 1}} {
    if {$kind eq "p"} {set diff psubdiff; set cont psubdiffcont} else {set diff nsubdiff; set cont nsubdiffcont}
    rect $diff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    if {!$metal} return
    rect metal1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.6}]} {cut mcon $x $y 0.17}
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        for {set y [expr {$y1 + 0.4}]} {$y < $y2 - 0.3} {set y [expr {$y + 0.6}]} {
            set clear 1
            foreach bar $::crossing_bars {if {abs($y - $bar) < 0.6} {set clear 0}}
            if {$clear} {cut mcon $x $y 0.17}
        }
    }
}

# FLOORPLAN
# From the bottom: the VSS rail, the nfet row, the resistor, then in one n-well the start-up pfets and the
# two mirror rows under the VDDA rail. Nets rise on met3 risers at the right.
set width 33.7
set x0 1.7            ;# left edge of every device row
set lane_pitch 0.55
set slot 5.18         ;# pitch of the l = 4 devices
set riser(start) 31.8
set riser(pbias) 32.5
set riser(nbias) 33.2

# NFET ROW
# Dummy, xmn1a, xmn2, xmn1b, dummy: the lvt device sits between the two halves of the diode, whose drains
# face it. The start-up nfets follow.
set row_n 2.6
set cy [expr {$row_n + 5.0}]
set i 0
foreach {name type} {dn0 nfet_01v8 xmn1a nfet_01v8 xmn2 nfet_01v8_lvt xmn1b nfet_01v8 dn1 nfet_01v8} {
    mos $name sky130_fd_pr__$type 10 4 [expr {$x0 + 2.29 + $i * $slot}] $cy
    incr i
}
set x [expr {$x0 + 5 * $slot + 0.79}]
mos xms2 sky130_fd_pr__nfet_01v8 10 1 $x $cy
mos xms1 sky130_fd_pr__nfet_01v8 1 1 [expr {$x + 2.18}] [expr {$row_n + 0.5}]

set lane(n,nbias) [expr {[gatey xmn2 top] + 0.7}]
set lane(n,pbias) [expr {$lane(n,nbias) + $lane_pitch}]
set lane(n,source) [expr {$lane(n,pbias) + $lane_pitch}]
set lane(n,start) [expr {$lane(n,source) + $lane_pitch}]

# sources and dummies to the VSS rail
foreach {name side} {xmn1a left xmn1b right xms2 right dn0 left dn1 right} {sd $name $side 2.0 0}
tie dn0 top
tie dn1 top

# diode halves and xmn2 share one gate bar, tapped under the diode drains
gatebar xmn1a xmn1b top
foreach {name side} {xmn1a right xmn1b left} {
    sd $name $side $lane(n,nbias)
    cut mcon [sdx $name $side] [gatey $name top] 0.17
}
sd xmn2 left $lane(n,pbias)
sd xmn2 right $lane(n,source)
sd xms2 left $lane(n,start)
gatetap xms2 top [lindex $dev(xms2) 0] $lane(n,nbias)
sd xms1 left $lane(n,pbias)
sd xms1 right $lane(n,nbias)
gatetap xms1 top [lindex $dev(xms1) 0] $lane(n,start)

# RESISTOR
# Sixteen straight segments in series with a shorted dummy at each end, all on one pitch. The chain starts at
# VSS beside the left dummy and ends at the source lane, both at the lower heads.
set segments 16
set res_l 11.155
set res_pitch 1.48
set res_x0 2.3
set res_bottom [expr {$lane(n,start) + 1.2}]
set res_cy [expr {$res_bottom + $res_l / 2.0 + 2.08}]
proc resx {k} {global res_x0 res_pitch; expr {$res_x0 + $k * $res_pitch}}
for {set k 0} {$k <= $segments + 1} {incr k} {
    set name [expr {$k == 0 || $k == $segments + 1 ? "xrd$k" : "xr1_$k"}]
    kit $name sky130_fd_pr__res_high_po_0p69 [resx $k] $res_cy w 1 wmax 1 l $res_l nx 1 guard 0
}
set head_low [expr {$res_cy - $res_l / 2.0 - 2.05}]
set head_high [expr {$res_cy - $res_l / 2.0 + 0.055}]
set top_low [expr {$res_cy + $res_l / 2.0 - 0.055}]
set top_high [expr {$res_cy + $res_l / 2.0 + 2.05}]

# joints, alternately at the upper and lower heads
for {set k 1} {$k < $segments} {incr k} {
    if {$k % 2} {lassign [list $top_low $top_high] y1 y2} else {lassign [list $head_low $head_high] y1 y2}
    rect metal1 [expr {[resx $k] - 0.45}] $y1 [expr {[resx [expr {$k + 1}]] + 0.45}] $y2
}

# dummies: heads joined over the body, then to the ring on VSS
foreach k [list 0 [expr {$segments + 1}]] {
    rect metal1 [expr {[resx $k] - 0.45}] $head_low [expr {[resx $k] + 0.45}] $top_high
}
rect metal1 0.3 $head_low [expr {[resx 1] + 0.45}] $head_high
rect metal1 [resx [expr {$segments + 1}]] $top_low [expr {$width - 0.3}] $top_high

# end of the chain down to the source lane
set x [resx $segments]
rect metal1 [expr {$x - 0.15}] [expr {$lane(n,source) - 0.16}] [expr {$x + 0.15}] $head_high
via1 $x $lane(n,source)
hwire metal2 $lane(n,source) [sdx xmn2 right] $x

# SUBSTRATE RING
set ring_top [expr {$top_high + 0.6}]
rect metal1 0 0 $width 2.0
tap p 0.3 0.8 [expr {$width - 0.3}] 1.21 0
for {set x 0.7} {$x < $width - 0.5} {set x [expr {$x + 0.6}]} {cut mcon $x 1.005 0.17}
set crossing_bars [list 1.005 [expr {$ring_top + 0.205}]]
tap p 0.3 0.8 0.71 [expr {$ring_top + 0.41}]
tap p [expr {$width - 0.71}] 0.8 [expr {$width - 0.3}] [expr {$ring_top + 0.41}]
tap p 0.3 $ring_top [expr {$width - 0.3}] [expr {$ring_top + 0.41}] 0

# N-WELL
set well_bottom [expr {$ring_top + 0.41 + 0.5}]
set ntap0 [expr {$well_bottom + 0.18}]

# START-UP PFETS
# xms3b sits over xms3a. Their gates meet on li in the middle and rise to the nbias lane.
set cx [expr {$x0 + 10.29}]
set cy_a [expr {$ntap0 + 0.41 + 1.1}]
set cy_b [expr {$cy_a + 1.8}]
mos xms3a sky130_fd_pr__pfet_01v8 0.55 20 $cx $cy_a
mos xms3b sky130_fd_pr__pfet_01v8 0.55 20 $cx $cy_b
rect locali [expr {$cx - 0.5}] [gatey xms3a top] [expr {$cx + 0.5}] [gatey xms3b bot]
set lane(s,nbias) [expr {[gatey xms3b top] + 0.5}]
set lane(s,start) [expr {$lane(s,nbias) + $lane_pitch}]
sd xms3a left $ntap0 0
rect metal1 [expr {[sdx xms3a right] - 0.13}] [diffbot xms3a] [expr {[sdx xms3a right] + 0.13}] [difftop xms3b]
sd xms3b left $lane(s,start)
gatetap xms3b top $cx $lane(s,nbias)

# MIRROR ROWS
# Two rows of six with a dummy at each end. Each output pair and the core pair has one unit in each row
# about the centre of the array, and the upper row's devices are turned through 180 degrees.
#   upper: dummy  ota1  mp2  col   pre1  dummy
#   lower: dummy  pre2  --   mp1   ota2  dummy
set strip [expr {$lane(s,start) + 0.55}]
set row_a [expr {$strip + 0.41 + 0.75}]
set cy_a [expr {$row_a + 2.0}]
proc slotx {s} {global x0 slot; expr {$x0 + 2.29 + $s * $slot}}
foreach {s name} {0 da0 1 xmpre2 2 da2 3 xmp1 4 xmota2 5 da5} {
    mos $name sky130_fd_pr__pfet_01v8 4 4 [slotx $s] $cy_a
}
set y [expr {[gatey xmp1 top] + 0.5}]
foreach net {IB_PRE nbias pbias IB_OTA IB_COL} {
    set lane(m,$net) $y
    set y [expr {$y + $lane_pitch}]
}
set cy_b [expr {$y + 0.8 + 2.0}]
foreach {s name} {0 db0 1 xmota1 2 xmp2 3 xmcol 4 xmpre1 5 db5} {
    mos $name sky130_fd_pr__pfet_01v8 4 4 [slotx $s] $cy_b
}
set rail [expr {[difftop xmp2] + 0.3}]
set ntap1 [expr {$rail + 0.8}]
set height [expr {$rail + 2.0}]

# lower row: sources down to the strip, drains up to the lanes
foreach name {da0 da2 da5} {tie $name top; sd $name left $strip 0}
foreach {name net} {xmpre2 IB_PRE xmp1 nbias xmota2 IB_OTA} {
    sd $name left $strip 0
    sd $name right $lane(m,$net)
    gatetap $name top [lindex $dev($name) 0] $lane(m,pbias)
}
gatebar xmpre2 xmpre2 top
gatebar xmp1 xmota2 top

# upper row: sources up to the rail, drains down to the lanes
foreach name {db0 db5} {tie $name bot; sd $name right $rail 0}
foreach {name net} {xmota1 IB_OTA xmp2 pbias xmcol IB_COL xmpre1 IB_PRE} {
    sd $name right $rail 0
    sd $name left $lane(m,$net)
    gatetap $name bot [lindex $dev($name) 0] $lane(m,pbias)
}
gatebar xmota1 xmpre1 bot

# well, its taps and the strip between the start-up pfets and the mirror
set well_top [expr {$ntap1 + 0.41 + 0.18}]
rect nwell 0.3 $well_bottom [expr {$width - 0.3}] $well_top
tap n 0.48 $ntap0 [expr {$width - 0.48}] [expr {$ntap0 + 0.41}]
tap n 0.48 $strip [expr {$width - 0.48}] [expr {$strip + 0.41}]
tap n 0.48 $ntap1 [expr {$width - 0.48}] [expr {$ntap1 + 0.41}]
set crossing_bars [list [expr {$ntap0 + 0.205}] [expr {$strip + 0.205}] [expr {$ntap1 + 0.205}]]
tap n 0.48 $ntap0 0.89 [expr {$ntap1 + 0.41}]
tap n [expr {$width - 0.89}] $ntap0 [expr {$width - 0.48}] [expr {$ntap1 + 0.41}]
rect metal1 0 $rail $width $height

# LANES AND RISERS
hwire metal2 $lane(n,nbias) [expr {[sdx xmn1a right] - 0.16}] [expr {$riser(nbias) + 0.2}]
hwire metal2 $lane(n,pbias) [expr {[sdx xmn2 left] - 0.16}] [expr {$riser(pbias) + 0.2}]
hwire metal2 $lane(n,start) [expr {[sdx xms2 left] - 0.16}] [expr {$riser(start) + 0.2}]
hwire metal2 $lane(s,nbias) [expr {[lindex $dev(xms3b) 0] - 0.16}] [expr {$riser(nbias) + 0.2}]
hwire metal2 $lane(s,start) [expr {[sdx xms3b left] - 0.16}] [expr {$riser(start) + 0.2}]
set left_end [expr {[sdx xmota1 left] - 0.16}]
foreach net {nbias pbias} {hwire metal2 $lane(m,$net) $left_end [expr {$riser($net) + 0.2}]}
foreach net {IB_PRE IB_OTA IB_COL} {hwire metal2 $lane(m,$net) $left_end $width}
foreach {net y1 y2} [list start $lane(n,start) $lane(s,start) \
                         nbias $lane(n,nbias) $lane(m,nbias) \
                         pbias $lane(n,pbias) $lane(m,pbias)] {
    set x $riser($net)
    vwire metal3 $x [expr {$y1 - 0.17}] [expr {$y2 + 0.17}] 0.34
    via2 $x $y1
    via2 $x $y2
}
via2 $riser(nbias) $lane(s,nbias)

# PBIAS CAPACITOR
# Over the left of the mirror, bottom plate on the pbias lane and top plate up to the VDDA rail on met4.
set cap_x [expr {1.0 + 5.93}]
set cap_y [expr {$rail - 1.4 - 5.2}]
kit xc1 sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w 10 l 10
if {$lane(m,pbias) < $cap_y - 4.9} {error "pbias lane below the capacitor"}
via2 [expr {$cap_x + 5.1}] $lane(m,pbias)
set y [expr {$rail + 1.0}]
rect metal4 [expr {$cap_x - 0.5}] $cap_y [expr {$cap_x + 0.5}] [expr {$y + 0.25}]
via3 $cap_x $y
via2 $cap_x $y
cut metal3 $cap_x $y 0.5
via1 $cap_x $y

# PINS
pin VDDA metal1 0 $rail $width $height
pin VSS metal1 0 0 $width 2.0
foreach net {IB_OTA IB_PRE IB_COL} {
    pin $net metal2 [expr {$width - 1.0}] [expr {$lane(m,$net) - 0.16}] $width [expr {$lane(m,$net) + 0.16}]
}

puts "bias size [format %.3f $width] x [format %.3f $height]"
box 0 0 0 0
select clear
writeall force
gds write bias.gds
quit -noprompt
