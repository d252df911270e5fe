# HELPERS
source layout/draw.tcl

# Via stack on a point
proc via {from to x y {h 0.13} {v {}}} {
    if {$v eq {}} {set v $h}
    vias $from $to [expr {$x-$h}] [expr {$y-$v}] [expr {$x+$h}] [expr {$y+$v}]
}

proc res {name x y w l} {
    dev $name $x $y 0 rppd w $w l $l guard 0 bar 0 vias 0
}

# ROWS
# Every gate contact sits on its row's gate line, facing the Metal3 tracks between the
# rows; sources and drains leave through Metal1 stripes at x offsets from the device centre.
set yNg 5.42                  ;# NMOS gate line
set yPg 10.8                  ;# PMOS gate line
array set yrail {n 0.4 p 14.85}
proc ty {i} {expr {6.0 + 0.7*$i}}

# MOS on its row; m = -1 mirrors the offsets given to the helpers below
proc mos {name x type w nf m} {
    global yNg yPg geo
    if {$type eq "n"} {
        set y [expr {$yNg - $w/2.0 - 0.125}]
        dev $name $x $y 0 sg13_lv_nmos w $w l 0.13 nf $nf viasrc 0 viadrn 0 viagate 0 \
            topc 1 botc 0 conn_gates 1
    } else {
        set y [expr {$yPg + $w/2.0 + 0.125}]
        dev $name $x $y 0 sg13_lv_pmos w $w l 0.13 nf $nf viasrc 0 viadrn 0 viagate 0 \
            topc 0 botc 1 conn_gates 1
    }
    set geo($name) [list $x $type $w $m]
}

proc sx {name o} {
    lassign $::geo($name) x t w m
    expr {$x + $m*$o}
}

proc gline {name} {
    expr {[lindex $::geo($name) 1] eq "n" ? $::yNg : $::yPg}
}

# Stripe end away from the gate
proc far {name} {
    lassign $::geo($name) x t w
    expr {$t eq "n" ? $::yNg - $w - 0.15 : $::yPg + $w + 0.15}
}

# Via1 on a stripe, clear of the gate contacts; returns its y
proc sd {name o} {
    set x [sx $name $o]
    set s [expr {[lindex $::geo($name) 1] eq "n" ? -1 : 1}]
    set yv [expr {[gline $name] + $s*0.5}]
    rect metal1 [expr {$x-0.13}] [expr {[gline $name] + $s*0.29}] [expr {$x+0.13}] [expr {$yv + $s*0.19}]
    via 1 2 $x $yv
    return $yv
}

proc rail {name o} {
    set x [sx $name $o]
    set t [lindex $::geo($name) 1]
    rect metal1 [expr {$x-0.13}] [far $name] [expr {$x+0.13}] $::yrail($t)
}

# Source stripe down to the switched footer line
proc foot {name o} {
    set x [sx $name $o]
    rect metal1 [expr {$x-0.13}] [far $name] [expr {$x+0.13}] 1.31
    via 1 2 $x 1.5
}

# TRACKS
proc reach {net x} {
    global trk
    lassign $trk($net) y lo hi
    set trk($net) [list $y [expr {min($lo,$x)}] [expr {max($hi,$x)}]]
}

proc track {net} {lindex $::trk($net) 0}

proc onto {net x} {
    via 2 3 $x [track $net]
    reach $net $x
}

# Shared drain of an inverter column: one Metal2 strap from the NMOS to the PMOS stripe
proc out {n p o args} {
    set x [sx $n $o]
    set y1 [sd $n $o]
    set y2 [sd $p $o]
    rect metal2 [expr {$x-0.1}] $y1 [expr {$x+0.1}] $y2
    foreach net $args {onto $net $x}
}

# Gate strap at offset o between the gate lines of n and p (either may be empty), reaching
# the track of net at offset d. Straps stand clear of the drain straps to keep the Miller
# coupling small.
proc gate {n p o net {d {}}} {
    if {$d eq {}} {set d $o}
    set d0 [expr {$n ne "" ? $n : $p}]
    set xc [sx $d0 0]
    set x [sx $d0 $o]
    set xd [sx $d0 $d]
    set y [track $net]
    foreach dv [list $n $p] {
        if {$dv eq "" || $o == 0} continue
        set yg [gline $dv]
        rect metal1 $xc [expr {$yg-0.08}] [expr {$x + ($x > $xc ? 0.13 : -0.13)}] [expr {$yg+0.08}]
    }
    set ylo [expr {$n ne "" ? $::yNg - 0.08 : $y}]
    set yhi [expr {$p ne "" ? $::yPg + 0.08 : $y}]
    rect metal1 [expr {$x-0.13}] $ylo [expr {$x+0.13}] $yhi
    if {$xd != $x} {rect metal1 $x [expr {$y-0.13}] $xd [expr {$y+0.13}]}
    via 1 3 $xd $y
    reach $net $xd
}

load lo_buffer -silent
drc off

# FLOORPLAN
# Columns from the centre line out; the right half is lo_p, the left half mirrors it
set xL 3.28                   ;# cross-coupled pair, in its own n-well island
set xM3 6.56
set xA 8.325                  ;# NAND, clk_rest input
set xB 10.345                 ;# NAND, arm input
set x6 12.62
set x2 15.15
set x1 17.17
set xU 18.935
set xH 20.7
set xr 22.6                   ;# first feedback resistor segment
set xc 27.6                   ;# coupling capacitor
set yc 7.7
set rl 9.5                    ;# four segments in series make the 38 um feedback resistor
set xe 33.2                   ;# half width of the cell
set ytop 15.4

array set tn {en 0 dummy_rest 1 clk_rest 1 clk 1 clk_dummy 2 clk_raw 2 gate_p 3 gate_n 3 arm 4 \
    clk_n 5 amp_p 5 amp_n 5 en_b 6}
foreach net [array names tn] {set trk($net) [list [ty $tn($net)] 1e9 -1e9]}
# crossing parts of the pair nets
set trk(raw_x) [list [ty 3] 1e9 -1e9]
set trk(dummy_x) [list [ty 3] 1e9 -1e9]
set trk(raw_y) [list [ty 5] 1e9 -1e9]
set trk(dummy_y) [list [ty 5] 1e9 -1e9]

# SUPPLY RAILS AND WELLS
# The vdd wells stop 1.85 um short of the net1 and net2 islands (NW.b1).
rect metal1 -21.7 0 21.7 0.8
tap ps -21.4 0.1 21.4 0.7
rect metal1 -21.7 14.45 21.7 15.25
rect nwell -0.715 10.71 0.715 $ytop
tap ns -0.475 14.55 0.475 15.15
foreach m {-1 1} {
    rect nwell [expr {$m*5.845}] 10.71 [expr {$m*21.67}] $ytop
    tap ns [expr {$m*6.085}] 14.55 [expr {$m*21.43}] 15.15
}

# EN INVERTER AND FOOTER
mos MENN 0 n 0.3 1 1
mos MENP 0 p 0.5 1 1
rail MENN -0.255
rail MENP -0.255
out MENN MENP 0.255 en_b
gate MENN MENP 0 en -0.6
foreach name {MFTL MFTR} m {-1 1} {
    mos $name [expr {$m*1.6}] n 4 1 $m
    rail $name 0.255
    via 1 2 [sx $name -0.255] 1.5
    gate $name "" 0 en 0
}

# HALVES
proc half {m} {
    global xL xM3 x2 x1 xU xH xr xc yc rl
    if {$m > 0} {
        lassign {P gate_p amp_p clk_raw clk_rest raw dummy} k gate amp own rest ox oy
        lassign {L2 M3P M2P M1P MPUP MHL2 RFP CCP} l m3 m2 m1 mpu mhl r cc
    } else {
        lassign {N gate_n amp_n clk_dummy dummy_rest dummy raw} k gate amp own rest ox oy
        lassign {L1 M3N M2N M1N MPUN MHL1 RFN CCN} l m3 m2 m1 mpu mhl r cc
    }

    # cross-coupled inverter, PMOS body on the island
    set x [expr {$m*$xL}]
    mos ${l}N $x n 0.75 1 $m
    mos ${l}P $x p 1.5 1 $m
    rect nwell [expr {$x-0.715}] 10.71 [expr {$x+0.715}] 13.69
    tap ns [expr {$x-0.4}] 12.85 [expr {$x+0.4}] 13.45
    rect metal1 [sx ${l}P -0.385] [far ${l}P] [sx ${l}P -0.125] 12.9
    rect metal1 [expr {$x-0.19}] 13.4 [expr {$x+0.19}] 13.89
    via 1 2 $x 13.7
    rail ${l}N -0.255
    out ${l}N ${l}P 0.255 $own ${ox}_x
    gate ${l}N ${l}P -0.9 ${oy}_y

    # second stage of the pair side
    mos ${m3}N [expr {$m*$xM3}] n 2 1 $m
    mos $m3 [expr {$m*$xM3}] p 3 1 $m
    rail ${m3}N -0.255
    rail $m3 -0.255
    out ${m3}N $m3 0.255 $rest
    gate ${m3}N $m3 -0.9 $own

    # second inverter
    mos ${m2}N [expr {$m*$x2}] n 3 2 $m
    mos $m2 [expr {$m*$x2}] p 3 2 $m
    foreach o {-0.51 0.51} {rail ${m2}N $o; rail $m2 $o}
    out ${m2}N $m2 0 $own
    gate ${m2}N $m2 -0.9 $amp

    # self-biased input inverter
    mos ${m1}N [expr {$m*$x1}] n 1.5 2 $m
    mos $m1 [expr {$m*$x1}] p 3 2 $m
    foreach o {-0.51 0.51} {foot ${m1}N $o; rail $m1 $o}
    out ${m1}N $m1 0 $amp
    gate ${m1}N $m1 -0.9 $gate

    # pull-up while disabled
    mos $mpu [expr {$m*$xU}] p 0.3 1 $m
    rail $mpu 0.255
    set y [sd $mpu -0.255]
    set x [sx $mpu -0.255]
    rect metal2 [expr {$x-0.1}] [track $amp] [expr {$x+0.1}] $y
    onto $amp $x
    gate "" $mpu 0 en 0

    # header of the island
    mos $mhl [expr {$m*$xH}] p 3 2 $m
    rail $mhl 0
    foreach o {-0.51 0.51} {
        rect metal1 [sx $mhl [expr {$o-0.13}]] [far $mhl] [sx $mhl [expr {$o+0.13}]] 13.89
        via 1 2 [sx $mhl $o] 13.7
    }
    gate "" $mhl 0 en_b 0
    rect metal2 [expr {$m*$xL}] 13.51 [sx $mhl 0.7] 13.89

    # footer line
    rect metal2 0 1.31 [sx ${m1}N 0.7] 1.69

    # feedback resistor under the coupling capacitor, amp end first
    set yr [expr {10.6 - $rl/2 - 0.28}]
    set yb [expr {$yr - $rl/2 - 0.28}]
    for {set i 0} {$i < 4} {incr i} {
        lappend xs [expr {$m*($xr + 1.35*$i)}]
        res $r$i [lindex $xs end] $yr 0.5 $rl
    }
    foreach {a b y} [list 0 1 $yb 1 2 10.6 2 3 $yb] {
        rect metal1 [expr {[lindex $xs $a] - $m*0.23}] [expr {$y-0.08}] [expr {[lindex $xs $b] + $m*0.23}] [expr {$y+0.08}]
    }
    set x [lindex $xs 0]
    onto $amp $x
    rect metal2 [expr {$x-0.1}] [track $amp] [expr {$x+0.1}] 10.6
    via 1 2 $x 10.6
    via 1 5 [lindex $xs 3] 10.6

    # coupling capacitor, gate end on its bottom plate
    cap $cc [expr {$m*$xc}] $yc 10
    set x [expr {$m*($xr - 0.3)}]
    via 3 5 $x [track $gate]
    reach $gate $x
    pin lo_[string tolower $k] metal6 [expr {$m*($::xe - 2.0)}] 6.0 [expr {$m*$::xe}] 9.4
}
half 1
half -1

# CROSSING
# clk_raw changes track over Metal4 and clk_dummy over Metal2, so that each half keeps
# its own net on track 3 and the other on track 5.
via 2 3 -0.9 [ty 3]
via 2 3 -0.9 [ty 5]
rect metal2 -1.0 [ty 3] -0.8 [ty 5]
reach dummy_x -0.9
reach dummy_y -0.9
via 3 4 0.9 [ty 3]
via 3 4 -1.7 [ty 5]
rect metal4 0.8 [ty 3] 1.0 [ty 5]
rect metal4 -1.7 [expr {[ty 5]-0.1}] 1.0 [expr {[ty 5]+0.1}]
reach raw_x 0.9
reach raw_y -1.7

# NAND
mos M5NA $xA n 4 2 1
mos M5PA $xA p 3 2 1
mos M5NB $xB n 4 2 1
mos M5PB $xB p 1 1 1
foreach o {-0.51 0.51} {rail M5PA $o; rail M5NB $o}
rail M5PB 0.255
out M5NA M5PA 0 clk_n
set y [sd M5PB -0.255]
rect metal2 $xA [expr {$y-0.19}] [sx M5PB -0.255] [expr {$y+0.19}]
gate M5NA M5PA -0.9 clk_rest
gate M5NB M5PB -0.9 arm
foreach {name o} {M5NA -0.51 M5NA 0.51 M5NB 0} {
    set x [sx $name $o]
    rect metal1 [expr {$x-0.13}] 2.41 [expr {$x+0.13}] 2.79
    via 1 2 $x 2.6
}
rect metal2 [expr {$xA-0.7}] 2.41 [expr {$xB+0.19}] 2.79

# OUTPUT INVERTER
mos M6PN $x6 n 3 2 1
mos M6P $x6 p 3 4 1
foreach o {-0.51 0.51} {rail M6PN $o}
foreach o {-1.02 0 1.02} {rail M6P $o}
set y1 [sd M6PN 0]
foreach o {-0.51 0.51} {set y2 [sd M6P $o]}
rect metal2 [expr {$x6-0.1}] $y1 [expr {$x6+0.1}] $y2
rect metal2 [expr {$x6-0.7}] [expr {$y2-0.19}] [expr {$x6+0.7}] [expr {$y2+0.19}]
gate M6PN M6P -0.9 clk_n
via 2 4 $x6 [track clk]
reach clk $x6

# DUMMY LOAD
# CDR takes the place of the NAND in the lo_n half; its bottom plate is the vss pin stack.
set xd [expr {-($xA - 0.6)}]
set xcd [expr {$xd - 0.85 - 0.6 - 2.5}]
cap CDR $xcd $yc 5
via 3 4 $xd [track dummy_rest]
via 4 6 $xd [track dummy_rest] 0.4
reach dummy_rest $xd
rect metal6 [expr {$xd - 0.85}] [expr {[track dummy_rest] - 0.85}] [expr {$xcd + 1.9}] [expr {[track dummy_rest] + 0.85}]
rect metal5 [expr {$xcd-0.5}] 0.4 [expr {$xcd+0.5}] [expr {$yc - 2.5}]
via 1 5 $xcd 0.4 0.2

# TRACKS
foreach net [array names trk] {
    lassign $trk($net) y lo hi
    if {$lo > $hi} continue
    rect metal3 [expr {$lo - 0.25}] [expr {$y - 0.1}] [expr {$hi + 0.25}] [expr {$y + 0.1}]
}

# PINS
pin vss metal4 [expr {$xcd-0.3}] 0 [expr {$xcd+0.3}] 0.6
via 1 4 [expr {-$xB}] $yrail(p) 0.2
pin vdd metal4 [expr {-$xB-0.3}] 14.6 [expr {-$xB+0.3}] $ytop
via 3 4 0 [track en]
rect metal4 -0.2 0 0.2 [track en]
pin en metal4 -0.2 0 0.2 0.5
rect metal4 [expr {$x6-0.2}] 0 [expr {$x6+0.2}] [track clk]
pin clk metal4 [expr {$x6-0.2}] 0 [expr {$x6+0.2}] 0.5
set x [expr {$xB-0.9}]
via 3 4 $x [track arm]
rect metal4 [expr {$x-0.2}] [track arm] [expr {$x+0.2}] $ytop
pin arm metal4 [expr {$x-0.2}] [expr {$ytop-0.5}] [expr {$x+0.2}] $ytop

file mkdir build/layout
gds write build/layout/lo_buffer.gds
quit -noprompt
