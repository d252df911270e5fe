proc fmt {v} {format %.3fum $v}

proc rect {layer x1 y1 x2 y2} {
    box [fmt [expr {min($x1,$x2)}]] [fmt [expr {min($y1,$y2)}]] \
        [fmt [expr {max($x1,$x2)}]] [fmt [expr {max($y1,$y2)}]]
    paint $layer
}

# Via stack over a box
proc vias {from to x1 y1 x2 y2} {
    for {set k $from} {$k <= $to} {incr k} {
        set g [expr {$k == 6 ? 0.45 : 0.06}]
        rect metal$k [expr {min($x1,$x2)-$g}] [expr {min($y1,$y2)-$g}] [expr {max($x1,$x2)+$g}] [expr {max($y1,$y2)+$g}]
    }
    for {set k $from} {$k < $to} {incr k} {rect via$k $x1 $y1 $x2 $y2}
}

# Generated device, origin at x y
proc dev {name x y orient type args} {
    global made
    set key "$type $args"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$type {*}$args]
    }
    getcell $made($key) $orient child 0 0 parent [fmt $x] [fmt $y]
    identify $name
}

proc cap {name x y side} {
    dev $name $x $y 0 cap_cmim w $side l $side wmax 70 lmax 70
}

proc tap {type x1 y1 x2 y2} {
    lassign [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]] x1 y1 x2 y2
    rect ${type}d $x1 $y1 $x2 $y2
    rect ${type}c [expr {$x1+0.15}] [expr {$y1+0.15}] [expr {$x2-0.15}] [expr {$y2-0.15}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}
