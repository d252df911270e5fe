# SIZES
set pair_w   7.81   ;# M1, M2 finger width (500 um in 64 fingers)
set pair_nf  64     ;# fingers of each pair device, even
set cc_side  42.0   ;# CC1, CC2
set c1_side  23.4   ;# C1
set cg_side  20.0   ;# CG, CBF
set cota_side 10.0  ;# COTA
set unit     7.0    ;# bank unit capacitor
set cd_side  12.0   ;# switch gate filter unit capacitor
set sw_w     7.2    ;# bank switch finger width (36 um in 5 fingers)
set sw_cov   50     ;# bank switch contact coverage, percent
set rg_l     2.4    ;# RG1, RG2 (w 0.5)
set rbank_l  20.0   ;# RA, RB (w 0.5)
set rd_l     10.0   ;# RD (w 0.5)
set rset_l   8.08   ;# RSET (w 1)
set rbf_l    4.0    ;# RBF (w 0.5)

# HELPERS
source layout/draw.tcl

# Via stack on a point
proc via {from to x y {h 0.2} {v {}}} {
    if {$v eq {}} {set v $h}
    vias $from $to [expr {$x-$h}] [expr {$y-$v}] [expr {$x+$h}] [expr {$y+$v}]
}

proc res {name x y orient w l} {
    dev $name $x $y $orient rppd w $w l $l guard 0 bar 0 vias 0
}

# Bias MOS, gate contacts towards the tracks (NMOS on top, PMOS below)
proc mos {name x y type w l nf args} {
    global geo
    set side [expr {$type eq "sg13_lv_nmos" ? 1 : -1}]
    dev $name $x $y 0 $type w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0 \
        topc [expr {$side > 0}] botc [expr {$side < 0}] {*}$args
    set geo($name) [list $x $y $w $l $nf $side]
}

proc colx {name j} {
    lassign $::geo($name) x y w l nf
    expr {$x + ($j - $nf/2.0)*($l + 0.38)}
}

# Stripe ends, gate side first
proc stripe {name} {
    lassign $::geo($name) x y w l nf s
    list [expr {$y + $s*($w/2.0 - 0.165)}] [expr {$y - $s*($w/2.0 + 0.025)}]
}

proc gatey {name} {
    lassign $::geo($name) x y w l nf s
    expr {$y + $s*($w/2.0 + 0.125)}
}

# BIAS TRACKS
# Bias terminals drop straight onto Metal3 tracks between the two rows: sources and
# drains in Metal2, gates in Metal1 after a sideways step of dx clear of the drain drop.
proc track {net} {
    global trk
    lindex $trk($net) 0
}

proc reach {net x} {
    global trk
    lassign $trk($net) y lo hi
    set trk($net) [list $y [expr {min($lo,$x)}] [expr {max($hi,$x)}]]
}

proc drop {name j net} {
    lassign [stripe $name] near far
    set s [lindex $::geo($name) 5]
    set x [colx $name $j]
    set yv [expr {abs($near - $far) < 0.5 ? ($near + $far)/2 : $near - $s*0.2}]
    via 1 2 $x $yv 0.13
    rect metal2 [expr {$x-0.1}] $yv [expr {$x+0.1}] [track $net]
    via 2 3 $x [track $net] 0.13
    reach $net $x
}

proc gdrop {name net {dx 0}} {
    lassign $::geo($name) x
    set yg [gatey $name]
    set xg [expr {$x + $dx}]
    set s [lindex $::geo($name) 5]
    if {$dx != 0} {rect metal1 $x [expr {$yg-0.08}] [expr {$xg + ($dx > 0 ? 0.13 : -0.13)}] [expr {$yg+0.08}]}
    rect metal1 [expr {$xg-0.13}] [expr {$yg - $s*0.08}] [expr {$xg+0.13}] [track $net]
    via 1 3 $xg [track $net]
    reach $net $xg
}

# Source of a mirror device down to the footer strap
proc foot {name j} {
    global yfoot
    lassign [stripe $name] near far
    set x [colx $name $j]
    rect metal1 [expr {$x-0.13}] $far [expr {$x+0.13}] [expr {$yfoot - 0.2}]
    via 1 2 $x $yfoot 0.13
}

proc rail {name j} {
    global yrail
    lassign [stripe $name] near far
    set s [lindex $::geo($name) 5]
    set x [colx $name $j]
    rect metal1 [expr {$x-0.13}] $far [expr {$x+0.13}] $yrail([expr {-$s}])
}

load vco_core -silent
drc off

# FLOORPLAN
set hw [expr {$pair_w/2.0}]
set nfp [expr {2*$pair_nf + 2}]
set xd [expr {$nfp*0.255 + 0.15}]          ;# half width of the pair diffusion
set xr1 [expr {$xd + 1.0}]                 ;# tap ring, inner
set yr1 [expr {$hw + 1.0}]
set xr2 [expr {$xr1 + 0.6}]
set yr2 [expr {$yr1 + 0.6}]
set c1p [expr {$c1_side + 1.2}]            ;# plate sizes
set ccp [expr {$cc_side + 1.2}]
set cgp [expr {$cg_side + 1.2}]
set rgh [expr {$rg_l/2 + 0.61}]            ;# half height of RG
set rt [expr {$rg_l/2 + 0.28}]             ;# RG terminal offset

set yrg2 [expr {$c1p + 1.0 + $rgh}]
set yp [expr {$yrg2 + $rgh + 0.6 + $yr2}]
set yrg1 [expr {$yp + $yr2 + 0.6 + $rgh}]
set Y [expr {$yrg1 + $rgh + 1.0}]          ;# bias block
set xcc [expr {$xr2 + 3.2 + $ccp/2}]
set xcell [expr {$xcc + $ccp/2}]
set yb [expr {$Y + 39.2}]                  ;# bank, bottom
set pitch [expr {$unit + 1.8}]
set xa 15.9                                ;# bank, inner edge of the arrays
set ybt [expr {$yb + 9*$pitch - 0.6}]      ;# bank, top
set cdp [expr {$cd_side + 1.8}]
set ycd [expr {$ybt + 2.0}]                ;# gate filters, bottom
set yroute [expr {$ycd + 4*$cdp + 0.24}]   ;# bit 0 filter strap over the bit 1 units
set yrd [expr {$yroute + 2.3 + $rd_l/2 + 0.61}]
set ytop [expr {$yrd + $rd_l/2 + 1.6}]
# lines from the top edge
array set xline {vss_l -8.5 vss_r 8.5 en -10.0 vref -11.5 vdd 10.0}

# TANK CAPACITORS
cap C1 0 [expr {$c1p/2}] $c1_side
cap CC2 [expr {-$xcc}] $yp $cc_side
cap CC1 $xcc $yp $cc_side

# C1 to the coupling capacitors
set ys [expr {$yp - $ccp/2 + 3.0}]
set ccin [expr {$xcc - $cc_side/2 + 0.4}]
set c1in [expr {$c1_side/2 - 0.4}]
rect metal6 [expr {-$ccin}] $ys [expr {-$c1in}] [expr {$ys + 3.0}]
rect metal5 [expr {$c1p/2 - 0.2}] $ys [expr {$c1p/2 + 3.2}] [expr {$ys + 3.0}]
vias 5 6 [expr {$c1p/2 + 1.6}] $ys [expr {$c1p/2 + 3.2}] [expr {$ys + 3.0}]
rect metal6 [expr {$c1p/2 + 1.6}] [expr {$ys - 0.45}] $ccin [expr {$ys + 3.45}]

# PAIR
# Units of two fingers around one drain alternate M1 and M2, with a dummy finger at each
# end. Half a turn about the centre of the row maps M1 onto M2, bands and gate lines included.
dev MP 0 $yp 0 sg13_lv_nmos w $pair_w l 0.13 nf $nfp viasrc 0 viadrn 0 viagate 0 conn_gates 0 topc 1 botc 1
proc col {j} {global nfp; expr {($j - $nfp/2.0)*0.51}}
set b1 [expr {0.19*$pair_w}]
set b2 [expr {$hw - 0.3}]
set bv [expr {0.12*$pair_w}]
for {set u 0} {$u < $pair_nf} {incr u} {
    set x [col [expr {2*$u + 2}]]
    set s [expr {$u % 2 ? -1 : 1}]           ;# +1 for M1 (lo_p, gate_p)
    rect metal1 [expr {$x-0.385}] [expr {$yp + $s*($hw+0.14)}] [expr {$x+0.385}] [expr {$yp + $s*($hw+0.62)}]
    rect metal1 [expr {$x-0.385}] [expr {$yp - $s*($hw+0.14)}] [expr {$x+0.385}] [expr {$yp - $s*($hw+0.30)}]
    rect via1 [expr {$x-0.13}] [expr {$yp + $s*($hw+0.27)}] [expr {$x+0.13}] [expr {$yp + $s*($hw+0.53)}]
    rect via1 [expr {$x-0.13}] [expr {$yp + $s*($b1+0.1)}] [expr {$x+0.13}] [expr {$yp + $s*($b2-0.1)}]
}
for {set j 1} {$j < $nfp} {incr j 2} {
    set x [col $j]
    rect via1 [expr {$x-0.13}] [expr {$yp - $bv + 0.15}] [expr {$x+0.13}] [expr {$yp + $bv - 0.15}]
}
foreach {e s} {0 1 0 -1 1 1 1 -1} {
    set x [col [expr {$e*$nfp}]]
    set d [expr {1 - 2*$e}]
    rect metal1 [expr {$x - 0.13}] [expr {$yp + $s*($hw-0.2)}] [expr {$x + 0.13}] [expr {$yp + $s*($hw+0.3)}]
    rect metal1 [expr {$x - $d*0.13}] [expr {$yp + $s*($hw+0.14)}] [expr {$x + $d*0.385}] [expr {$yp + $s*($hw+0.3)}]
    rect via1 [expr {$x-0.13}] [expr {$yp - $bv + 0.15}] [expr {$x+0.13}] [expr {$yp + $bv - 0.15}]
}

# lo_p, vss and lo_n bands, gate lines outside
set xl [expr {$xr2 + 2.2}]
foreach {y1 y2 left right} [list $b1 $b2 $xl $xd  [expr {-$bv}] $bv $xr2 $xr2  \
        [expr {$hw+0.22}] [expr {$hw+1.22}] $xd $xl] {
    foreach s {1 -1} {
        set ya [expr {$yp + $s*$y1}]
        set yz [expr {$yp + $s*$y2}]
        set xa1 [expr {-$s*$left}]
        set xz1 [expr {$s*$right}]
        rect metal2 $xa1 $ya $xz1 $yz
        rect metal3 $xa1 $ya $xz1 $yz
        rect via2 [expr {$xa1 + 0.1*$s}] [expr {$ya + 0.1*$s}] [expr {$xz1 - 0.1*$s}] [expr {$yz - 0.1*$s}]
    }
}
tap ps [expr {-$xr2}] [expr {$yp - $yr2}] $xr2 [expr {$yp - $yr1}]
tap ps [expr {-$xr2}] [expr {$yp + $yr1}] $xr2 [expr {$yp + $yr2}]
tap ps [expr {-$xr2}] [expr {$yp - $yr2}] [expr {-$xr1}] [expr {$yp + $yr2}]
tap ps $xr1 [expr {$yp - $yr2}] $xr2 [expr {$yp + $yr2}]
foreach s {1 -1} {
    rect via1 [expr {$s*($xr1+0.15)}] [expr {$yp - $bv + 0.15}] [expr {$s*($xr2-0.15)}] [expr {$yp + $bv - 0.15}]
}

# pair to the coupling capacitors
foreach s {1 -1} {
    set x1 [expr {-$s*($xr2 + 0.8)}]
    set x2 [expr {-$s*($xr2 + 2.2)}]
    set xcap [expr {-$s*($xcc - $cc_side/2 + 0.4)}]
    set ya [expr {$yp + $s*$b1}]
    set yz [expr {$yp + $s*$b2}]
    vias 3 6 $x1 $ya $x2 $yz
    rect metal6 $x1 [expr {$ya - $s*0.45}] $xcap [expr {$yz + $s*0.45}]
    set ya [expr {$yp - $s*($hw+0.22)}]
    set yz [expr {$yp - $s*($hw+1.22)}]
    vias 3 5 $x1 $ya $x2 $yz
    rect metal5 $x1 $ya [expr {-$s*($xr2 + 3.4)}] $yz
}

# GATE FEED
# RG1 and RG2 follow the symmetry of the pair; gate_bias reaches RG2 on a Metal4 spine
# across the middle of the row, which couples equally to both sides.
res RG1 0 $yrg1 0 0.5 $rg_l
res RG2 0 $yrg2 180 0.5 $rg_l
foreach {s y} [list 1 $yrg1 -1 $yrg2] {
    set yg [expr {$y - $s*$rt}]
    rect metal1 -0.23 [expr {$yg - $s*0.4}] 0.23 [expr {$yg + $s*0.08}]
    via 1 2 0 [expr {$yg - $s*0.2}] 0.13
    rect metal2 -0.3 [expr {$yg - $s*0.1}] 0.3 [expr {$yp + $s*($hw+0.5)}]
    set yt [expr {$y + $s*$rt}]
    rect metal1 -0.23 [expr {$yt - $s*0.08}] 0.23 [expr {$yt + $s*0.4}]
    via 1 4 0 [expr {$yt + $s*0.2}]
}

# BIAS
set yN [expr {$Y + 3.6}]
set yP [expr {$Y + 17.2}]
set yfoot [expr {$Y + 1.5}]
array set yrail [list -1 [expr {$Y + 0.3}] 1 [expr {$Y + 22.1}]]
set i 0
foreach net {gate_bias en_b ota_mir ota_out ota_tail fb vref en} {
    set trk($net) [list [expr {$Y + 7.0 + 0.7*$i}] 1e9 -1e9]
    incr i
}
tap ps -16.0 $Y 16.0 [expr {$Y + 0.6}]
# CG and CBF bottom plates
foreach s {-1 1} {
    rect metal5 [expr {$s*16.5}] $Y [expr {$s*15.3}] [expr {$Y + 1.0}]
    via 1 5 [expr {$s*15.6}] [expr {$Y + 0.3}]
}
rect nwell -15.0 [expr {$Y + 12.6}] 15.8 [expr {$Y + 22.9}]
tap ns -14.7 [expr {$Y + 21.8}] 15.5 [expr {$Y + 22.4}]
rect metal1 2.2 [expr {$yp + $yr1}] 3.0 [expr {$Y + 0.3}]

mos MNI -13.5 $yN sg13_lv_nmos 0.3 0.13 1
mos MPI -13.5 $yP sg13_lv_pmos 0.6 0.13 1
mos MPD -11.0 $yN sg13_lv_nmos 1 0.13 1
mos MOFF -11.0 $yP sg13_lv_pmos 0.5 0.13 1
mos MB -7.0 $yN sg13_lv_nmos 5 0.13 2 conn_gates 1
mos MT -7.5 $yP sg13_lv_pmos 4 1 1
mos MLB -3.5 $yN sg13_lv_nmos 1 1 1
mos MA1 -4.0 $yP sg13_lv_pmos 4 0.5 1
mos MA2 -0.5 $yP sg13_lv_pmos 4 0.5 1
mos MLA 1.5 $yN sg13_lv_nmos 1 1 1
mos MFO -5.3 $yN sg13_lv_nmos 4 0.13 1
mos MPOa 3.5 $yP sg13_lv_pmos 8 0.5 4 conn_gates 1
mos MPR 8.3 $yP sg13_lv_pmos 8 0.5 4 conn_gates 1
mos MPOb 13.1 $yP sg13_lv_pmos 8 0.5 4 conn_gates 1
res RSET 5.8 [expr {$Y + 5.4}] 0 1 $rset_l

# en inverter
foreach d {MNI MPI} {rail $d 1}
rect metal1 -13.63 [gatey MNI] -13.37 [gatey MPI]
via 1 3 -13.5 [track en]
reach en -13.5
lassign [stripe MNI] a
rect metal1 -13.885 [expr {$a - 0.45}] -13.625 $a
via 1 2 -13.755 [expr {$a - 0.29}] 0.13
via 1 2 -13.755 [expr {[lindex [stripe MPI] 0] + 0.57}] 0.13
rect metal1 -13.885 [lindex [stripe MPI] 0] -13.625 [expr {[lindex [stripe MPI] 0] + 0.76}]
rect metal2 -14.45 [expr {$a - 0.48}] -14.15 [expr {[lindex [stripe MPI] 0] + 0.76}]
rect metal2 -14.45 [expr {$a - 0.48}] -13.6 [expr {$a - 0.1}]
rect metal2 -14.45 [expr {[lindex [stripe MPI] 0] + 0.38}] -13.6 [expr {[lindex [stripe MPI] 0] + 0.76}]
via 2 3 -14.3 [track en_b] 0.13
reach en_b -14.3

drop MPD 0 gate_bias;   rail MPD 1;   gdrop MPD en_b 0.6
drop MOFF 0 ota_out;    rail MOFF 1;  gdrop MOFF en 0.6
drop MB 1 gate_bias;    rail MB 0;    rail MB 2
rect metal1 -7.13 [lindex [stripe MB] 0] -6.87 [gatey MB]
drop MT 0 ota_tail;     rail MT 1;    gdrop MT en_b
drop MLB 0 ota_mir;     foot MLB 1
rect metal1 [expr {[colx MLB 0]-0.13}] [expr {[lindex [stripe MLB] 0] - 0.2}] -3.5 [expr {[gatey MLB] + 0.08}]
drop MA1 0 ota_out;     drop MA1 1 ota_tail;  gdrop MA1 vref -1.1
drop MA2 0 ota_mir;     drop MA2 1 ota_tail;  gdrop MA2 fb 1.1
drop MLA 0 ota_out;     foot MLA 1;   gdrop MLA ota_mir 1.2
foot MFO 1;              rail MFO 0;   gdrop MFO en -0.7
# mirror footer strap in Metal2 under the NMOS row
rect metal2 [expr {[colx MFO 1] - 0.19}] [expr {$yfoot - 0.19}] [expr {[colx MLA 1] + 0.19}] [expr {$yfoot + 0.19}]
foreach d {MPOa MPR MPOb} net {gate_bias fb gate_bias} {
    foreach j {0 2 4} {drop $d $j $net}
    foreach j {1 3} {rail $d $j}
}
rect metal1 [expr {[colx MPOa 0]-0.13}] [expr {[gatey MPOa]-0.08}] [expr {[colx MPOb 4]+0.13}] [expr {[gatey MPOa]+0.08}]
set yg [gatey MPOa]
rect metal1 4.25 [track ota_out] 4.51 $yg
via 1 3 4.38 [track ota_out]
reach ota_out 4.38

# RSET
rect metal1 5.67 [expr {$Y + 0.3}] 5.93 [expr {$Y + 5.4 - $rset_l/2 - 0.2}]
rect metal1 5.67 [expr {$Y + 5.4 + $rset_l/2 + 0.2}] 5.93 [track fb]
via 1 3 5.8 [track fb] 0.13
reach fb 5.8

# gate_bias spine and CG
set yspine [track gate_bias]
rect metal4 -0.4 [expr {$yrg2 - $rt - 0.5}] 0.4 $yspine
via 3 4 0 $yspine
reach gate_bias 0
set xcg [expr {-16.3 - $cgp/2}]
cap CG $xcg [expr {$Y + $cgp/2}] $cg_side
reach gate_bias -15.0
rect metal3 -15.2 [expr {$Y + 5.0}] -14.8 $yspine
via 3 6 -15.0 [expr {$Y + 5.0}] 0.4
rect metal6 [expr {$xcg + $cg_side/2 - 0.4}] [expr {$Y + 4.15}] -14.15 [expr {$Y + 5.85}]

# COTA, bottom plate on vdd
cap COTA 0 [expr {$Y + 29.2}] $cota_side
reach ota_out -7.0
via 3 4 -7.0 [track ota_out]
rect metal4 -7.25 [track ota_out] -6.75 [expr {$Y + 29.2}]
via 4 6 -7.0 [expr {$Y + 29.2}] 0.4 0.7
rect metal6 -7.85 [expr {$Y + 28.05}] [expr {-$cota_side/2 + 0.4}] [expr {$Y + 30.35}]
rect metal5 4.0 [expr {$Y + 22.0}] 5.0 [expr {$Y + 24.0}]
via 1 5 4.5 [expr {$Y + 22.1}]

# RBF, CBF and the vbank line
# RBF lies along the top of the bias; its vref end stays at x = -20.28 under the vref landing
set rbt [expr {$rbf_l/2 + 0.28}]
set xrbf [expr {-20.28 + $rbt}]
res RBF $xrbf [expr {$Y + 36.4}] 90 0.5 $rbf_l
set ybank [expr {$Y + 37.6}]
rect metal1 [expr {$xrbf + $rbt - 0.2}] [expr {$Y + 36.4}] [expr {$xrbf + $rbt + 0.2}] $ybank
via 1 3 [expr {$xrbf + $rbt}] $ybank
via 1 4 [expr {$xrbf - $rbt}] [expr {$Y + 36.4}]
rect metal4 [expr {$xrbf - $rbt}] [expr {$Y + 36.15}] $xline(vref) [expr {$Y + 36.65}]
cap CBF [expr {-$xcg}] [expr {$Y + $cgp/2}] $cg_side
via 3 6 19.3 [expr {$Y + 22.2}] 0.4
rect metal6 18.45 [expr {$Y + 20.0}] 20.15 [expr {$Y + 23.05}]
rect metal3 19.1 [expr {$Y + 22.2}] 19.5 $ybank
set xlane 13.9
rect metal3 [expr {min(-$xlane, $xrbf + $rbt) - 0.3}] [expr {$ybank - 0.2}] 19.5 [expr {$ybank + 0.2}]

# tracks and line landings
reach en $xline(en)
via 3 4 $xline(en) [track en]
reach vref $xline(vref)
via 3 4 $xline(vref) [track vref]
foreach net [array names trk] {
    lassign $trk($net) y lo hi
    rect metal3 [expr {$lo - 0.25}] [expr {$y - 0.2}] [expr {$hi + 0.25}] [expr {$y + 0.2}]
}
via 1 4 $xline(vss_l) [expr {$Y + 0.3}]
via 1 4 $xline(vss_r) [expr {$Y + 0.3}]
via 1 4 $xline(vdd) [expr {$Y + 22.1}]

# BANK
# Per side four columns by nine rows of units; rows from the top hold bit 0, bit 1, bit 2,
# bit 3 twice and bit 4 four times, each with its own slice of the bit's switch between the
# two halves, so that every line runs straight from switch to plates.
set rowbit {0 1 2 3 3 4 4 4 4}
set rowcols {1 2 4 4 4 4 4 4 4}
set rownf {5 10 20 20 20 20 20 20 20}
set rowxsw {4.0 2.0 0 0 0 0 0 0 0}
array set xgate {0 4.0 1 2.0 2 0 3 -2.0 4 -4.0}
proc ux {s c} {global xa pitch unit; expr {$s*($xa + $c*$pitch + $unit/2 + 0.6)}}
proc uy {r} {global yb pitch unit; expr {$yb + (8-$r)*$pitch + $unit/2 + 0.6}}
set hp [expr {$unit/2 + 0.6}]
set ht [expr {$unit/2 - 0.2}]
set ws2 [expr {$sw_w/2}]
set rbt [expr {$rbank_l/2 + 0.28}]
set slots {}
foreach s {-1 1} {
    for {set r 0} {$r < 9} {incr r} {
        for {set c 0} {$c < [lindex $rowcols $r]} {incr c} {
            cap C[expr {$s < 0 ? "A" : "B"}]_${r}_$c [ux $s $c] [uy $r] $unit
            lappend slots [list $s $r $c [lindex $rowbit $r]]
        }
    }
}
# top plate mesh, bottom plates per bit
foreach slot $slots {
    lassign $slot s r c k
    set x [ux $s $c]
    set y [uy $r]
    foreach {dr dc} {0 1 1 0} {
        set n [lsearch -inline $slots "$s [expr {$r+$dr}] [expr {$c+$dc}] *"]
        if {$n eq ""} continue
        set xn [ux $s [expr {$c+$dc}]]
        set yn [uy [expr {$r+$dr}]]
        if {$dc} {
            rect metal6 [expr {$x + $s*($ht-0.2)}] [expr {$y-1.0}] [expr {$xn - $s*($ht-0.2)}] [expr {$y+1.0}]
        } else {
            rect metal6 [expr {$x-1.0}] [expr {$y-$ht+0.2}] [expr {$x+1.0}] [expr {$yn+$ht-0.2}]
        }
        if {[lindex $n 3] != $k} continue
        if {$dc} {
            rect metal5 [expr {$x + $s*($hp-0.1)}] [expr {$y-1.0}] [expr {$xn - $s*($hp-0.1)}] [expr {$y+1.0}]
        } else {
            rect metal5 [expr {$x-1.0}] [expr {$y-$hp+0.1}] [expr {$x+1.0}] [expr {$yn+$hp-0.1}]
        }
    }
}

# tank pins and straps to CC1, CC2
foreach {s name} {-1 lo_p 1 lo_n} {
    set x [ux $s 3]
    rect metal6 [expr {$x - $s*($ht-0.2)}] [expr {[uy 4]-1.5}] [expr {$s*$xcell}] [expr {[uy 4]+1.5}]
    pin $name metal6 [expr {$s*($xcell-2.0)}] [expr {[uy 4]-1.5}] [expr {$s*$xcell}] [expr {[uy 4]+1.5}]
    rect metal6 [expr {$x-1.5}] [expr {$yp + $cc_side/2 - 0.4}] [expr {$x+1.5}] [expr {[uy 8] - $ht + 0.2}]
}

# switch slices
# Contacts cover half of each finger, which halves the Metal1 coupling from sw_p to sw_n
# that keeps an open bit partly in the tank.
for {set r 0} {$r < 9} {incr r} {
    set k [lindex $rowbit $r]
    set nf [lindex $rownf $r]
    set x0 [lindex $rowxsw $r]
    set y0 [uy $r]
    dev MS${k}_$r $x0 $y0 0 sg13_lv_nmos w $sw_w l 0.13 nf $nf viasrc 0 viadrn 0 viagate 0 \
        conn_gates 1 topc 1 botc 0 diffcov $sw_cov
    set yc [expr {$y0 - 0.095}]
    set yh [expr {$sw_cov/100.0*$ws2 - 0.12}]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$x0 + ($j - $nf/2.0)*0.51}]
        set s [expr {$j % 2 ? -1 : 1}]
        rect via1 [expr {$x-0.13}] [expr {$yc + $s*0.3}] [expr {$x+0.13}] [expr {$yc + $s*($yh-0.1)}]
    }
    set xe [expr {$nf*0.255 + 0.15}]
    rect metal2 [expr {$x0-$xe}] [expr {$yc+0.2}] [expr {$x0+$xe}] [expr {$yc+$yh}]
    rect metal2 [expr {$x0-$xe}] [expr {$yc-0.2}] [expr {$x0+$xe}] [expr {$yc-$yh}]
    set yl($r) [list [expr {$yc + ($yh+0.2)/2}] [expr {$yc - ($yh+0.2)/2}]]
    foreach s {-1 1} i {0 1} {
        set yline [lindex $yl($r) $i]
        rect metal2 [expr {$s*($xa - 0.6)}] [expr {$yline-0.3}] [expr {$x0 + $s*$xe}] [expr {$yline+0.3}]
        vias 2 5 [expr {$s*($xa - 0.9)}] [expr {$yline-0.3}] [expr {$s*($xa - 0.3)}] [expr {$yline+0.3}]
        rect metal5 [expr {$s*($xa - 0.9)}] [expr {$yline-0.3}] [expr {$s*($xa + 0.2)}] [expr {$yline+0.3}]
    }
    # gate bar to the bit's gate line
    set yg [expr {$y0 + $ws2 - 0.095 + 0.14}]
    rect metal1 [expr {$xgate($k)-0.2}] $yg [expr {$xgate($k)+0.2}] [expr {$yg + 0.5}]
    via 1 4 $xgate($k) [expr {$yg + 0.3}]
}
foreach s {-1 1} {tap ps [expr {$s*5.9}] $yb [expr {$s*6.5}] $ybt}

# RA, RB from each bit's first line to the vbank lane
array set first {0 0 1 1 2 2 3 3 4 5}
foreach s {-1 1} i {0 1} name {RA RB} {
    set ylow $ybank
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {$s*(7.4 + 1.3*$k)}]
        set yt [lindex $yl($first($k)) $i]
        res $name$k $x [expr {$yt - $rbt}] 0 0.5 $rbank_l
        via 1 2 $x $yt 0.13
        set yf [expr {$yt - 2*$rbt}]
        via 1 2 $x $yf 0.13
        rect metal2 $x [expr {$yf-0.2}] [expr {$s*$xlane}] [expr {$yf+0.2}]
        via 2 3 [expr {$s*$xlane}] $yf
        set ylow [expr {max($ylow, $yf)}]
    }
    rect metal3 [expr {$s*($xlane-0.3)}] [expr {$ybank - 0.2}] [expr {$s*($xlane+0.3)}] [expr {$ylow + 0.2}]
}

# GATE FILTERS
# CD units share vss plates; bit 4 sits to the left, bits 3 to 0 to the right, and each bit's
# top plates reach its gate line in the middle channel. Bit 0 crosses over bit 1 on a strap
# above the array.
proc cx {s c} {global cdp cd_side; expr {$s*(6.0 + $c*$cdp + $cd_side/2 + 0.6)}}
proc cy {r} {global ycd cdp cd_side; expr {$ycd + $r*$cdp + $cd_side/2 + 0.6}}
set cdslots {}
foreach {s k rows cols} {-1 4 {0 1 2 3} {0 1 2 3}  1 3 {0 1} {0 1 2 3}  1 2 {2} {0 1 2 3} \
        1 1 {3} {0 1}  1 0 {3} {2}} {
    foreach r $rows {
        foreach c $cols {
            cap CD${k}_${r}_$c [cx $s $c] [cy $r] $cd_side
            lappend cdslots [list $s $r $c $k]
        }
    }
}
set hpd [expr {$cd_side/2 + 0.6}]
set htd [expr {$cd_side/2 - 0.2}]
foreach slot $cdslots {
    lassign $slot s r c k
    set x [cx $s $c]
    set y [cy $r]
    foreach {dr dc} {0 1 1 0} {
        set n [lsearch -inline $cdslots "$s [expr {$r+$dr}] [expr {$c+$dc}] *"]
        if {$n eq ""} continue
        set xn [cx $s [expr {$c+$dc}]]
        set yn [cy [expr {$r+$dr}]]
        if {$dc} {
            rect metal5 [expr {$x + $s*($hpd-0.1)}] [expr {$y-1.0}] [expr {$xn - $s*($hpd-0.1)}] [expr {$y+1.0}]
        } else {
            rect metal5 [expr {$x-1.0}] [expr {$y+$hpd-0.1}] [expr {$x+1.0}] [expr {$yn-$hpd+0.1}]
        }
        if {[lindex $n 3] != $k} continue
        if {$dc} {
            rect metal6 [expr {$x + $s*($htd-0.2)}] [expr {$y-1.0}] [expr {$xn - $s*($htd-0.2)}] [expr {$y+1.0}]
        } else {
            rect metal6 [expr {$x-1.0}] [expr {$y+$htd-0.2}] [expr {$x+1.0}] [expr {$yn-$htd+0.2}]
        }
    }
    # vss in the plate margin
    if {$c == 0} {
        set xv $xline([expr {$s < 0 ? "vss_l" : "vss_r"}])
        vias 4 5 [expr {$xv-0.15}] [expr {$y-$hpd+0.15}] [expr {$xv+0.15}] [expr {$y-$hpd+0.45}]
    }
}
foreach {k s r} {4 -1 1  3 1 0  2 1 2  1 1 3} {
    set y [cy $r]
    via 4 6 $xgate($k) $y 0.4 0.7
    rect metal6 $xgate($k) [expr {$y-1.15}] [expr {$s*($htd+6.0)}] [expr {$y+1.15}]
}
set x [cx 1 2]
via 4 6 $xgate(0) [expr {$yroute + 0.85}] 0.4 0.7
rect metal6 $xgate(0) $yroute [expr {$x + 1.0}] [expr {$yroute + 1.7}]
rect metal6 [expr {$x - 1.0}] [expr {[cy 3] + $htd - 0.2}] [expr {$x + 1.0}] [expr {$yroute + 1.7}]
for {set k 0} {$k < 5} {incr k} {
    set x $xgate($k)
    res RD$k $x $yrd 0 0.5 $rd_l
    set yd [expr {$yrd - $rd_l/2 - 0.28}]
    rect metal1 [expr {$x-0.23}] [expr {$yd-0.4}] [expr {$x+0.23}] [expr {$yd+0.08}]
    via 1 4 $x [expr {$yd-0.2}]
    rect metal4 [expr {$x-0.25}] [expr {[uy [lindex {0 1 2 4 8} $k]] + 3.6}] [expr {$x+0.25}] [expr {$yd-0.2}]
    set yu [expr {$yrd + $rd_l/2 + 0.28}]
    pin band$k metal1 [expr {$x-0.23}] [expr {$yu-0.08}] [expr {$x+0.23}] $ytop
}

# SUPPLY AND CONTROL LINES
foreach {name y} [list vss_l [expr {$Y + 0.1}] vss_r [expr {$Y + 0.1}] en [track en] \
        vref [expr {min([track vref], $Y + 36.15)}] vdd [expr {$Y + 22.0}]] {
    set x $xline($name)
    rect metal4 [expr {$x-0.25}] $y [expr {$x+0.25}] $ytop
    pin [lindex [split $name _] 0] metal4 [expr {$x-0.25}] [expr {$ytop-0.5}] [expr {$x+0.25}] $ytop
}

file mkdir build/layout
gds write build/layout/vco_core.gds
quit -noprompt
