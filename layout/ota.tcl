# SIZES
# Matched pairs: nf is the number of fingers of each device, each finger w/nf wide.
set bias_w 4;    set bias_l 4;    set bias_nf 1
set tail_w 20;   set tail_l 4;    set tail_nf 4
set in_w 8;      set in_l 1.5;    set in_nf 2
set src_w 30;    set src_l 4;     set src_nf 4
set cas_w 4;     set cas_l 0.5;   set cas_nf 2
set ncas_w 2;    set ncas_l 1;    set ncas_nf 2
set mir_w 4;     set mir_l 2;     set mir_nf 2
set vbpn_w 4;    set vbpn_l 4;    set vbpn_nf 1
set vbpp_w 8;    set vbpp_l 4;    set vbpp_nf 2
set vcpn_w 1;    set vcpn_l 4;    set vcpn_nf 1
set vcpp_w 0.42; set vcpp_l 8;    set vcpp_nf 1
set vcnp_w 2;    set vcnp_l 4;    set vcnp_nf 1
set vcnn_w 0.42; set vcnn_l 8;    set vcnn_nf 1

# MIM capacitors, w by l in um
set vbpc_w 15;   set vbpc_l 15
set vcpc_w 15;   set vcpc_l 15
set vcnc_w 10;   set vcnc_l 10
set load_w 20;   set load_l 20

file delete -force build/layout/ota
file mkdir build/layout/ota
cd build/layout/ota
load ota
cellname delete (UNNAMED)

# DRAWING HELPERS
proc um {v} {return [format %.3fum $v]}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {square via1 $x $y 0.26}
proc mcon {x y} {square mcon $x $y 0.17}

# horizontal met2 lane, 0.32 high
proc lane {y x1 x2} {rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]}

# vertical met1 line, 0.3 wide
proc vline {x y1 y2} {rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2}

# DEVICES
# Every MOS is placed by its centre; the finger pitch and contact offsets
# below are those of the kit generator. Both poly contacts are always drawn
# because the generator shifts a device off its origin when one is missing.
proc mos {name kind w l nf cx cy} {
    global dev
    if {$kind eq "n"} {
        set type sky130_fd_pr__nfet_01v8
        set dev($name,gpc) 0.275
    } else {
        set type sky130_fd_pr__pfet_01v8
        set dev($name,gpc) 0.32
    }
    box 0 0 0 0
    magic::gencell sky130::$type $name w $w l $l nf $nf guard 0 viagate 0 topc 1 botc 1
    set def [instance list celldef $name]
    select cell $name
    delete
    box [um $cx] [um $cy] [um $cx] [um $cy]
    select cell [getcell $def child 0 0 parent [um $cx] [um $cy]]
    identify $name
    foreach key {w l nf cx cy} {set dev($name,$key) [set $key]}
    set dev($name,p) [expr {$l + 0.29}]
}

# x of diffusion region k (0 .. nf, drain first) and of finger j (0 .. nf-1)
proc rx {name k} {
    global dev
    expr {$dev($name,cx) + ($k - $dev($name,nf) / 2.0) * $dev($name,p)}
}
proc fx {name j} {
    global dev
    expr {$dev($name,cx) + ($j + 0.5 - $dev($name,nf) / 2.0) * $dev($name,p)}
}
proc left {name} {expr {[rx $name 0] - 0.145}}
proc right {name} {global dev; expr {[rx $name $dev($name,nf)] + 0.145}}
proc width {w l nf} {expr {$nf * ($l + 0.29) + 0.29}}

# finger width on the 10 nm grid
proc finger {w nf} {expr {round(100.0 * $w / $nf) / 100.0}}

# y of the top or bottom poly contact
proc gy {name side} {
    global dev
    set d [expr {$dev($name,w) / 2.0 + $dev($name,gpc)}]
    if {$side eq "top"} {return [expr {$dev($name,cy) + $d}]}
    return [expr {$dev($name,cy) - $d}]
}

# met1 strap from region k to a met2 lane at y
proc sd {name k y {via 1}} {
    global dev
    set x [rx $name $k]
    set y1 [expr {$dev($name,cy) - $dev($name,w) / 2.0}]
    set y2 [expr {$dev($name,cy) + $dev($name,w) / 2.0}]
    rect metal1 [expr {$x - 0.13}] [expr {min($y1, $y - 0.16)}] \
        [expr {$x + 0.13}] [expr {max($y2, $y + 0.16)}]
    if {$via} {via1 $x $y}
}

# li bar over the chosen fingers' poly contacts, tapped by a met1 strap left
# of the cell. An offset bar clears the contacts of the other device.
proc gate {name side fingers y {offset 0}} {
    global dev
    set l $dev($name,l)
    set yc [gy $name $side]
    set s [expr {$side eq "top" ? 1 : -1}]
    set yb [expr {$yc + $s * ($offset ? 0.34 : 0)}]
    set xs [expr {[left $name] - 0.255}]
    set xe [expr {[fx $name [lindex $fingers end]] + $l / 2.0}]
    rect locali [expr {$xs - 0.085}] [expr {$yb - 0.085}] $xe [expr {$yb + 0.085}]
    if {$offset} {
        foreach j $fingers {
            set x [fx $name $j]
            rect locali [expr {$x - $l / 2.0}] [expr {min($yc, $yb)}] \
                [expr {$x + $l / 2.0}] [expr {max($yc, $yb)}]
        }
    }
    mcon $xs $yb
    rect metal1 [expr {$xs - 0.13}] [expr {min($yb - 0.145, $y - 0.16)}] \
        [expr {$xs + 0.13}] [expr {max($yb + 0.145, $y + 0.16)}]
    via1 $xs $y
}

# single-finger dummy: gate, drain and source tied on li
proc tie {name side} {
    global dev
    set h [expr {$dev($name,w) / 2.0}]
    set yc [gy $name $side]
    if {$side eq "top"} {
        set y1 [expr {$dev($name,cy) + $h - 0.05}]
        set y2 $yc
    } else {
        set y1 $yc
        set y2 [expr {$dev($name,cy) - $h + 0.05}]
    }
    rect locali [expr {[rx $name 0] - 0.085}] $y1 [expr {[rx $name 1] + 0.085}] $y2
}

proc allf {nf} {
    set out {}
    for {set j 0} {$j < $nf} {incr j} {lappend out $j}
    return $out
}

# one device alone: drains, sources and gates each to a lane; sources go
# straight into a rail instead when its y is given
proc single {name dy sy gyl {rail {}}} {
    global dev
    for {set k 0} {$k <= $dev($name,nf)} {incr k} {
        if {$k % 2 == 0} {
            sd $name $k $dy
        } elseif {$rail ne ""} {
            sd $name $k $rail 0
        } else {
            sd $name $k $sy
        }
    }
    gate $name top [allf $dev($name,nf)] $gyl
}

# device of finger j in an interdigitated pair: 0 for A, 1 for B (A BB AA .. )
proc pairdev {j} {expr {(($j + 1) / 2) % 2}}

# net of region k of a shared-diffusion pair cell
proc pairnet {k nf a b s} {
    if {$k % 2} {return $s}
    set j [expr {$k < $nf ? $k : $k - 1}]
    return [expr {[pairdev $j] ? $b : $a}]
}

proc fingers {nf which} {
    set out {}
    for {set j 0} {$j < $nf} {incr j} {
        if {[pairdev $j] == $which} {lappend out $j}
    }
    return $out
}

# p or n tap bar with its contact strip, li and optionally met1
proc tap {kind x1 y1 x2 y2 {metal 1}} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        set c [list [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]]
        set m [list [expr {$x1 + 0.09}] [expr {$ym - 0.145}] [expr {$x2 - 0.09}] [expr {$ym + 0.145}]]
        set li [list [expr {$x1 + 0.04}] [expr {$ym - 0.085}] [expr {$x2 - 0.04}] [expr {$ym + 0.085}]]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        set c [list [expr {$xm - 0.085}] [expr {$y1 + 0.12}] [expr {$xm + 0.085}] [expr {$y2 - 0.12}]]
        set m [list [expr {$xm - 0.145}] [expr {$y1 + 0.09}] [expr {$xm + 0.145}] [expr {$y2 - 0.09}]]
        set li [list [expr {$xm - 0.085}] [expr {$y1 + 0.04}] [expr {$xm + 0.085}] [expr {$y2 - 0.04}]]
    }
    rect locali {*}$li
    rect $cont {*}$c
    if {$metal} {
        rect metal1 {*}$m
        rect mcon {*}$c
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# FLOORPLAN
# Lanes are met2 tracks between the rows; a lower row's lanes sit under the
# upper row's, so straps coming from the two sides never overlap.
set pitch 0.55
set rail 2.0
set channel0 1.75 ;# first vertical line of the channel
set lines {tail fold_p fold_n vbp vcp mirror OUT vcn}
set i 0
foreach net $lines {
    set line($net) [expr {$channel0 + $i * 0.6}]
    incr i
}
set xdev [expr {$channel0 + ($i - 1) * 0.6 + 0.65}]
set xcell [expr {$xdev + 1.1}]
set gap 0.6

proc lanes {y0 nets tag} {
    global lane pitch
    set y $y0
    foreach net $nets {
        set lane($tag,$net) $y
        set y [expr {$y + $pitch}]
    }
    return $y
}

# top of the highest poly contact in a row
proc rowtop {names} {
    global dev
    set top -1e9
    foreach n $names {set top [expr {max($top, [gy $n top] + 0.165)}]}
    return $top
}

# N1: TAIL AND IB MIRROR
set y1 [expr {$rail + 0.2}]
set x $xcell
foreach {name w l nf} [list \
        tail $tail_w $tail_l $tail_nf \
        bias $bias_w $bias_l $bias_nf \
        vbpn $vbpn_w $vbpn_l $vbpn_nf \
        vcpn $vcpn_w $vcpn_l $vcpn_nf] {
    set fw [finger $w $nf]
    set cx [expr {$x + [width $fw $l $nf] / 2.0}]
    mos $name n $fw $l $nf $cx [expr {$y1 + $fw / 2.0}]
    set x [expr {[right $name] + $gap}]
}
set n1right [expr {$x - $gap}]
set y [expr {[rowtop {tail bias vbpn vcpn}] + 0.3}]
set y [lanes $y {IB tail vbp vcp} n1]
set y [lanes $y {VSS} n2]

# N2: CASCODE MIRROR
set y2 [expr {$y + 0.1}]
set fw [finger $mir_w $mir_nf]
set x $xcell
set nfm [expr {2 * $mir_nf}]
set cx [expr {$x + [width $fw $mir_l 1] / 2.0}]
mos mir_d1 n $fw $mir_l 1 $cx [expr {$y2 + $fw / 2.0}]
set x [expr {[right mir_d1] + $gap}]
set cx [expr {$x + [width $fw $mir_l $nfm] / 2.0}]
mos mir n $fw $mir_l $nfm $cx [expr {$y2 + $fw / 2.0}]
set x [expr {[right mir] + $gap}]
set cx [expr {$x + [width $fw $mir_l 1] / 2.0}]
mos mir_d2 n $fw $mir_l 1 $cx [expr {$y2 + $fw / 2.0}]
set x [expr {[right mir_d2] + $gap}]

set fw [finger $ncas_w $ncas_nf]
set ncas_units {ncas_d1}
for {set j 0} {$j < 2 * $ncas_nf} {incr j} {lappend ncas_units ncas$j}
lappend ncas_units ncas_d2
foreach name $ncas_units {
    set cx [expr {$x + [width $fw $ncas_l 1] / 2.0}]
    mos $name n $fw $ncas_l 1 $cx [expr {$y2 + $fw / 2.0}]
    set x [expr {[right $name] + $gap}]
}
set n2right [expr {$x - $gap}]
set y [expr {[rowtop [concat mir_d1 mir mir_d2 $ncas_units]] + 0.3}]
set y [lanes $y {OUT mirror vcn bottom_p bottom_n} n2]
set y [lanes $y {VSS tail INN} n3]

# N3: INPUT PAIR
set nfi [expr {2 * $in_nf}]
set fw [finger $in_w $in_nf]
set y3 [expr {$y + 0.1 + 0.78}]
set x $xcell
set cx [expr {$x + [width $fw $in_l 1] / 2.0}]
mos in_d1 n $fw $in_l 1 $cx [expr {$y3 + $fw / 2.0}]
set x [expr {[right in_d1] + $gap}]
set cx [expr {$x + [width $fw $in_l $nfi] / 2.0}]
mos in n $fw $in_l $nfi $cx [expr {$y3 + $fw / 2.0}]
set x [expr {[right in] + $gap}]
set cx [expr {$x + [width $fw $in_l 1] / 2.0}]
mos in_d2 n $fw $in_l 1 $cx [expr {$y3 + $fw / 2.0}]
set x [expr {[right in_d2] + $gap}]
set fw [finger $vcnn_w $vcnn_nf]
set cx [expr {$x + [width $fw $vcnn_l $vcnn_nf] / 2.0}]
mos vcnn n $fw $vcnn_l $vcnn_nf $cx [expr {$y3 + $fw / 2.0}]
set n3right [right vcnn]
set y [expr {max([rowtop {in_d1 in_d2 vcnn}], [gy in top] + 0.34 + 0.165) + 0.3}]
set y [lanes $y {INP fold_p fold_n vcn} n3]

# p tap row, then the n-well with its ring
set ystripe [expr {$y + 0.1}]
set ywell [expr {$ystripe + 0.41 + 0.5}]
set ynring [expr {$ywell + 0.18}]
set y [expr {$ynring + 0.41 + 0.4}]
set y [lanes $y {mirror OUT} p1]

# P1: PMOS CASCODES AND BIAS
set yp1 [expr {$y + 0.1}]
set fw [finger $cas_w $cas_nf]
set x [expr {$xdev + 1.1}]
set cas_units {cas_d1}
for {set j 0} {$j < 2 * $cas_nf} {incr j} {lappend cas_units cas$j}
lappend cas_units cas_d2
foreach name $cas_units {
    set cx [expr {$x + [width $fw $cas_l 1] / 2.0}]
    mos $name p $fw $cas_l 1 $cx [expr {$yp1 + $fw / 2.0}]
    set x [expr {[right $name] + $gap}]
}
foreach {name w l nf} [list \
        vbpp $vbpp_w $vbpp_l $vbpp_nf \
        vcnp $vcnp_w $vcnp_l $vcnp_nf \
        vcpp $vcpp_w $vcpp_l $vcpp_nf] {
    set fw [finger $w $nf]
    set cx [expr {$x + [width $fw $l $nf] / 2.0}]
    mos $name p $fw $l $nf $cx [expr {$yp1 + $fw / 2.0}]
    set x [expr {[right $name] + $gap}]
}
set p1right [expr {$x - $gap}]
set y [expr {[rowtop [concat $cas_units vbpp vcnp vcpp]] + 0.3}]
set y [lanes $y {VDDA vcn vcp vbp fold_p fold_n} p1]
set y [lanes $y {vbp fold_p fold_n} p2]

# P2: PMOS SOURCES
set nfs [expr {2 * $src_nf}]
set fw [finger $src_w $src_nf]
set yp2 [expr {$y + 0.1 + 0.32 + 0.085 + 0.08}]
set x [expr {$xdev + 1.1}]
set cx [expr {$x + [width $fw $src_l 1] / 2.0}]
mos src_d1 p $fw $src_l 1 $cx [expr {$yp2 + $fw / 2.0}]
set x [expr {[right src_d1] + $gap}]
set cx [expr {$x + [width $fw $src_l $nfs] / 2.0}]
mos src p $fw $src_l $nfs $cx [expr {$yp2 + $fw / 2.0}]
set x [expr {[right src] + $gap}]
set cx [expr {$x + [width $fw $src_l 1] / 2.0}]
mos src_d2 p $fw $src_l 1 $cx [expr {$yp2 + $fw / 2.0}]
set p2right [right src_d2]

# OUTLINE
# The block grows to hold the capacitors when they outgrow the devices.
set capgap 4.1
set capheight [expr {1.3 + max($load_l, $vcnc_l) + 1.54 + max($vbpc_l, $vcpc_l) + 1.3}]
set capwidth [expr {max($line(OUT) + 1.89 + $load_w + $capgap + $vcnc_w, \
    $line(vbp) + 1.89 + $vbpc_w + $capgap + $vcpc_w) + 1.66}]
set ptop [expr {max($yp2 + $fw + 0.75, $capheight - 1.8)}] ;# n tap of the ring top
set H [expr {$ptop + 0.41 + 0.18 + 0.5 + 0.41 + 0.3}]
set xwell2 [expr {max($p1right, $p2right) + 0.4 + 0.41 + 0.18}]
set xpring [expr {max($xwell2, $n1right, $n2right, $n3right) + 0.5}]
set W [expr {max($xpring + 0.71, $capwidth + 0.3)}]

# RAILS AND RINGS
rect metal1 0 0 $W $rail
rect metal1 0 [expr {$H - $rail}] $W $H
tap p 0.3 0.3 [expr {$W - 0.3}] 0.71
tap p 0.3 [expr {$H - 0.71}] [expr {$W - 0.3}] [expr {$H - 0.3}] 0
tap p 0.3 0.3 0.71 [expr {$H - $rail - 0.3}]
tap p [expr {$W - 0.71}] 0.3 [expr {$W - 0.3}] [expr {$H - $rail - 0.3}]
rect locali 0.42 [expr {$H - $rail - 0.4}] 0.59 [expr {$H - 0.42}]
rect locali [expr {$W - 0.59}] [expr {$H - $rail - 0.4}] [expr {$W - 0.42}] [expr {$H - 0.42}]
tap p 0.3 $ystripe [expr {$W - 0.3}] [expr {$ystripe + 0.41}] 0

set ywtop [expr {$ptop + 0.41 + 0.18}]
rect nwell $xdev $ywell $xwell2 $ywtop
set xn1 [expr {$xdev + 0.18}]
set xn2 [expr {$xwell2 - 0.18}]
tap n $xn1 $ptop $xn2 [expr {$ptop + 0.41}]
tap n $xn1 $ynring $xn2 [expr {$ynring + 0.41}] 0
tap n $xn1 $ynring [expr {$xn1 + 0.41}] [expr {$ptop + 0.41}]
tap n [expr {$xn2 - 0.41}] $ynring $xn2 [expr {$ptop + 0.41}]

# N1 WIRING
foreach {name net} {tail tail bias IB vbpn vbp vcpn vcp} {
    single $name $lane(n1,$net) {} $lane(n1,IB) 1.0
}

# N2 WIRING
foreach name {mir_d1 mir_d2 ncas_d1 ncas_d2} {
    tie $name top
    sd $name 0 $lane(n2,VSS)
}
for {set k 0} {$k <= $nfm} {incr k} {
    set net [pairnet $k $nfm bottom_p bottom_n VSS]
    sd mir $k $lane(n2,$net)
}
gate mir top [allf $nfm] $lane(n2,mirror)
for {set j 0} {$j < 2 * $ncas_nf} {incr j} {
    if {[pairdev $j]} {
        sd ncas$j 0 $lane(n2,OUT); sd ncas$j 1 $lane(n2,bottom_n)
    } else {
        sd ncas$j 0 $lane(n2,mirror); sd ncas$j 1 $lane(n2,bottom_p)
    }
}
# one li bar across the cascode units
set last ncas[expr {2 * $ncas_nf - 1}]
rect locali [expr {[left ncas0] - 0.34}] [expr {[gy ncas0 top] - 0.085}] \
    [expr {[fx $last 0] + $ncas_l / 2.0}] [expr {[gy ncas0 top] + 0.085}]
gate ncas0 top {0} $lane(n2,vcn)

# N3 WIRING
foreach name {in_d1 in_d2} {
    tie $name top
    sd $name 0 $lane(n3,VSS)
}
for {set k 0} {$k <= $nfi} {incr k} {
    set net [pairnet $k $nfi fold_p fold_n tail]
    sd in $k $lane(n3,$net)
}
gate in top [fingers $nfi 0] $lane(n3,INP) 1
gate in bot [fingers $nfi 1] $lane(n3,INN) 1
single vcnn $lane(n3,vcn) $lane(n3,VSS) $lane(n3,vcn)

# P1 WIRING
foreach name {cas_d1 cas_d2} {
    tie $name top
    sd $name 1 $lane(p1,VDDA)
}
for {set j 0} {$j < 2 * $cas_nf} {incr j} {
    if {[pairdev $j]} {
        sd cas$j 0 $lane(p1,OUT); sd cas$j 1 $lane(p1,fold_n)
    } else {
        sd cas$j 0 $lane(p1,mirror); sd cas$j 1 $lane(p1,fold_p)
    }
}
set last cas[expr {2 * $cas_nf - 1}]
rect locali [expr {[left cas0] - 0.34}] [expr {[gy cas0 top] - 0.085}] \
    [expr {[fx $last 0] + $cas_l / 2.0}] [expr {[gy cas0 top] + 0.085}]
gate cas0 top {0} $lane(p1,vcp)
single vbpp $lane(p1,vbp) $lane(p1,VDDA) $lane(p1,vbp)
single vcnp $lane(p1,vcn) $lane(p1,VDDA) $lane(p1,vbp)
single vcpp $lane(p1,vcp) $lane(p1,VDDA) $lane(p1,vcp)

# P2 WIRING
set yrail [expr {$H - 1.0}]
foreach name {src_d1 src_d2} {
    tie $name bot
    sd $name 0 $yrail 0
    sd $name 1 $yrail 0
}
for {set k 0} {$k <= $nfs} {incr k} {
    set net [pairnet $k $nfs fold_p fold_n VDDA]
    if {$net eq "VDDA"} {sd src $k $yrail 0} else {sd src $k $lane(p2,$net)}
}
gate src bot [allf $nfs] $lane(p2,vbp)

# CAPACITORS
# Bottom caps sit on the VSS rail and top caps hang from the VDDA rail, so
# the band between them stays free of met3. A top plate leaves on a met4 strap
# to a via stack over a lane of its own net, at least 1.34 from every capm.
proc mim {name w l x1 y1} {
    global cap
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    set def [instance list celldef $name]
    select cell $name
    delete
    set ox [expr {$x1 + $w / 2.0 + 0.73}]
    set oy [expr {$y1 + $l / 2.0}]
    select cell [getcell $def child 0 0 parent [um $ox] [um $oy]]
    identify $name
    set cap($name) [list $x1 $y1 [expr {$x1 + $w}] [expr {$y1 + $l}]]
}

# the lane of a net nearest to the middle of a capacitor
proc nearest {name candidates} {
    global cap lane
    lassign $cap($name) x1 y1 x2 y2
    set mid [expr {($y1 + $y2) / 2.0}]
    set best [lindex $candidates 0]
    foreach key $candidates {
        if {abs($lane($key) - $mid) < abs($lane($best) - $mid)} {set best $key}
    }
    return $best
}

proc topplate {name candidates x} {
    global cap lane reach
    set key [nearest $name $candidates]
    set y $lane($key)
    lassign $cap($name) x1 y1 x2 y2
    foreach other [array names cap] {
        lassign $cap($other) ox1 oy1 ox2 oy2
        if {$x + 1.589 > $ox1 && $x - 1.589 < $ox2 && $y + 1.589 > $oy1 && $y - 1.589 < $oy2} {
            error "via stack of $name too close to $other"
        }
    }
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    square via2 $x $y 0.28
    square via3 $x $y 0.32
    set ys [expr {min(max($y, $y1 + 0.5), $y2 - 0.5)}]
    rect metal4 [expr {$x - 0.2}] [expr {$ys - 0.2}] [expr {$x1 + 0.5}] [expr {$ys + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {min($y, $ys) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $ys) + 0.2}]
    set reach($key) [expr {max([info exists reach($key)] ? $reach($key) : 0, $x + 0.3)}]
}

# bottom plate to the nearest supply lane, through a met3 tail if none
# crosses the plate
proc botplate {name candidates} {
    global cap lane
    lassign $cap($name) x1 y1 x2 y2
    set best {}
    foreach key $candidates {
        set y $lane($key)
        set d [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0)}]
        if {$best eq "" || $d < $dbest} {set best $y; set dbest $d}
    }
    set x [expr {$x2 + 0.35}]
    if {$dbest > 0} {
        rect metal3 [expr {$x - 0.25}] [expr {min($best - 0.25, $y1)}] \
            [expr {$x + 0.25}] [expr {max($best + 0.25, $y2)}]
    }
    square via2 $x $best 0.28
}

set yb 1.3
set yt [expr {$H - 1.3}]
set x [expr {$line(OUT) + 1.89}]
mim load $load_w $load_l $x $yb
set x [expr {$x + $load_w + $capgap}]
mim vcnc $vcnc_w $vcnc_l $x [expr {$yb + max(0, $load_l - $vcnc_l)}]
set x [expr {$line(vbp) + 1.89}]
mim vbpc $vbpc_w $vbpc_l $x [expr {$yt - $vbpc_l}]
set x [expr {$x + $vbpc_w + $capgap}]
mim vcpc $vcpc_w $vcpc_l $x [expr {$yt - $vcpc_l}]

topplate load {n2,OUT p1,OUT} [expr {$line(OUT) + 0.3}]
topplate vbpc {p1,vbp p2,vbp n1,vbp} [expr {$line(vbp) + 0.3}]
set x [expr {[lindex $cap(load) 2] + 2.35}]
topplate vcnc {n2,vcn n3,vcn p1,vcn} $x
set x [expr {[lindex $cap(vbpc) 2] + 2.35}]
topplate vcpc {p1,vcp n1,vcp} $x
# The output load returns to VSS_REF, the reference ground, on met2 along the bottom edge to the cell's
# left side, so the core's ground bounce does not reach AOUT through it.
set lane(ref,VSS_REF) 0.49
botplate load {ref,VSS_REF}
rect metal2 0 0.24 [expr {[lindex $cap(load) 2] + 0.65}] 0.74
botplate vcnc {n2,VSS n3,VSS}
botplate vbpc {p1,VDDA}
botplate vcpc {p1,VDDA}
foreach name {load vcnc vbpc vcpc} {
    if {[lindex $cap($name) 2] + 1.66 > $W - 0.299} {error "$name does not fit"}
}

# LANES AND CHANNEL
set xr [expr {$W - 0.505}]
set xnr [expr {$xn2 - 0.205}]
foreach {tag net x2} [list \
        n1 IB [right vcpn] n1 tail [right tail] n1 vbp [right vbpn] n1 vcp [right vcpn] \
        n2 VSS $xr n2 OUT [right ncas_d2] n2 mirror [right ncas_d2] n2 vcn [left ncas0] \
        n3 VSS $xr n3 tail [right in] n3 INN [left in] \
        n3 INP [left in] n3 fold_p [right in] n3 fold_n [right in] n3 vcn [right vcnn] \
        p1 mirror [right cas_d2] p1 OUT [right cas_d2] \
        p1 VDDA $xnr p1 vcn [right vcnp] p1 vcp [right vcpp] p1 vbp [right vcnp] \
        p1 fold_p [right cas_d2] p1 fold_n [right cas_d2] \
        p2 vbp [left src] p2 fold_p [right src] p2 fold_n [right src]] {
    set y $lane($tag,$net)
    if {[info exists line($net)]} {
        set x1 [expr {$line($net) - 0.16}]
        via1 $line($net) $y
    } elseif {$net in {IB INP INN}} {
        set x1 0
    } else {
        set x1 [expr {$xcell - 0.6}]
    }
    if {$net eq "VSS"} {via1 $xr $y}
    if {$net eq "VDDA"} {via1 $xnr $y}
    if {[info exists reach($tag,$net)]} {set x2 [expr {max($x2, $reach($tag,$net))}]}
    lane $y $x1 [expr {$x2 + 0.2}]
}

# bottom nets stay in N2: their lanes start at the first cascode unit
foreach net {bottom_p bottom_n} {
    set y $lane(n2,$net)
    lane $y [expr {[left mir] - 0.3}] [expr {[right ncas_d2] + 0.2}]
}

foreach net $lines {
    set ys {}
    foreach tag {n1 n2 n3 p1 p2} {
        if {[info exists lane($tag,$net)]} {lappend ys $lane($tag,$net)}
    }
    set ys [lsort -real $ys]
    vline $line($net) [expr {[lindex $ys 0] - 0.16}] [expr {[lindex $ys end] + 0.16}]
}

# PORTS
pin VSS metal1 0 0 $W $rail
pin VDDA metal1 0 [expr {$H - $rail}] $W $H
pin VSS_REF metal2 0 0.24 1.0 0.74
foreach {tag net} {n1 IB n3 INP n3 INN n2 OUT} {
    set y $lane($tag,$net)
    pin $net metal2 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]
}
lane $lane(n2,OUT) 0 $line(OUT)

puts "ota size [format %.3f $W] x [format %.3f $H]"
writeall force
quit -noprompt
