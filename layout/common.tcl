proc at {v} {return [format %.3fum $v]}

proc rect {layer x1 y1 x2 y2} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    paint $layer
}

proc cut {layer x y w {h ""}} {
    if {$h eq ""} {set h $w}
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc mcon {x y} {
    cut locali $x $y 0.17
    cut metal1 $x $y 0.29
    cut mcon $x $y 0.17
}

proc via1 {x y} {
    cut metal1 $x $y 0.32
    cut metal2 $x $y 0.32
    cut via1 $x $y 0.26
}

proc via2 {x y} {
    cut metal2 $x $y 0.37
    cut metal3 $x $y 0.34
    cut via2 $x $y 0.28
}

proc via3 {x y} {
    cut metal3 $x $y 0.38
    cut metal4 $x $y 0.34
    cut via3 $x $y 0.32
}

# horizontal and vertical wires by centre line
proc hwire {layer y x1 x2 {w 0.32}} {rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]}
proc vwire {layer x y1 y2 {w 0.3}} {rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}

# Rectangles of one layer in a generated cell, in um of the cell itself.
proc shapes {cellname layer} {
    set f [open $cellname.mag]
    set scale 0.01
    set current ""
    set found {}
    foreach line [split [read $f] \n] {
        if {[regexp {^magscale 1 2} $line]} {set scale 0.005}
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend found [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    close $f
    return $found
}

# Touching rectangles merged into the bounding boxes of their shapes.
proc merge {rects} {
    set groups {}
    foreach r $rects {
        set joined [list $r]
        set rest {}
        foreach g $groups {
            set hit 0
            foreach q $g {
                if {[lindex $r 0] <= [lindex $q 2] && [lindex $q 0] <= [lindex $r 2] &&
                    [lindex $r 1] <= [lindex $q 3] && [lindex $q 1] <= [lindex $r 3]} {set hit 1; break}
            }
            if {$hit} {set joined [concat $joined $g]} else {lappend rest $g}
        }
        set groups [concat $rest [list $joined]]
    }
    set boxes {}
    foreach g $groups {
        set b [lindex $g 0]
        foreach q $g {
            set b [list [expr {min([lindex $b 0], [lindex $q 0])}] [expr {min([lindex $b 1], [lindex $q 1])}] \
                       [expr {max([lindex $b 2], [lindex $q 2])}] [expr {max([lindex $b 3], [lindex $q 3])}]]
        }
        lappend boxes $b
    }
    return [lsort -real -index 0 $boxes]
}

# Draw a kit device once and note its metal1 terminals in its own um:
# S/D columns (taller than wide) and gate pads, each left to right.
proc generate {type args} {
    global terminals
    box 0 0 0 0
    magic::gencell sky130::$type scratch {*}$args
    set cellname [instance list celldef scratch]
    select cell scratch
    delete
    if {![file exists $cellname.mag]} {writeall force $cellname}
    set columns {}
    set pads {}
    foreach b [merge [shapes $cellname metal1]] {
        lassign $b x1 y1 x2 y2
        if {$y2 - $y1 > $x2 - $x1} {lappend columns $b} else {lappend pads $b}
    }
    set terminals($cellname) [list $columns $pads]
    return $cellname
}

proc shift {b x y} {
    lassign $b x1 y1 x2 y2
    list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]
}

# Place a generated cell with its own origin at x y.
proc place {name cellname x y} {
    global terminals col gate
    box 0 0 0 0
    getcell $cellname child 0 0 parent [at $x] [at $y]
    identify $name
    lassign $terminals($cellname) columns pads
    set col($name) {}
    set gate($name) {}
    foreach b $columns {lappend col($name) [shift $b $x $y]}
    foreach b $pads {lappend gate($name) [shift $b $x $y]}
}

# A labelled port on a drawn shape.
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [at $x1] [at $y1] [at $x2] [at $y2]
    label $name center $layer
    port make
}
