# CTLE layout

drc off
load ctle

# Paint boxes
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
proc h {layer y x1 x2 {w 0.3}} {
    set d [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $d}] $x2 [expr {$y + $d}]
}
proc v {layer x y1 y2 {w 0.3}} {
    set d [expr {$w / 2.0}]
    rect $layer [expr {$x - $d}] $y1 [expr {$x + $d}] $y2
}

# Draw vias
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}
proc via2 {x y} {
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}
proc via3 {x y} {
    box values [expr {$x - 0.16}]um [expr {$y - 0.16}]um [expr {$x + 0.16}]um [expr {$y + 0.16}]um
    sky130::via3_draw
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
proc via12 {x y} {via1 $x $y; via2 $x $y}
proc via23 {x y} {via2 $x $y; via3 $x $y}
proc via123 {x y} {via1 $x $y; via2 $x $y; via3 $x $y}

# Label a port on metal
proc port {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Place kit devices
proc place {name cell x y {orient 0}} {
    select top cell
    if {$orient} {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
    identify $name
}
proc mos {name type w l nf x y} {
    set ring [expr {[string match pfet* $type] ? "viagt" : "viagb"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l $l nf $nf $ring 100]
    place $name $cell $x $y
    set pitch [dict get {0.15 0.48 0.25 0.54 1 1.29} $l]
    set pad [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    set ::dev($name) [list $x $y $w $l $nf $pitch $pad]
}
proc res {name l nx x y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
        l $l nx $nx viagb 100]
    place $name $cell $x $y
    set ::dev($name) [list $x $y $l $nx]
}

# Find device terminals
proc col {name j} {
    lassign $::dev($name) x y w l nf p
    return [expr {$x + ($j - $nf / 2.0) * $p}]
}
proc finger {name i} {
    lassign $::dev($name) x y w l nf p
    return [expr {$x + ($i + 0.5 - $nf / 2.0) * $p}]
}
proc pady {name side} {
    lassign $::dev($name) x y w l nf p pad
    set d [expr {$w / 2.0 + $pad}]
    return [expr {$side eq "top" ? $y + $d : $y - $d}]
}
proc ringx {name} {
    lassign $::dev($name) x y w l nf p
    return [expr {$nf * $p / 2.0 + 0.57}]
}

# Strap one parity of columns on metal2
proc strap {name parity dy {xa {}} {xb {}}} {
    lassign $::dev($name) x y w l nf
    set ys [expr {$y + $dy}]
    set xs {}
    for {set j $parity} {$j <= $nf} {incr j 2} {
        via1 [col $name $j] $ys
        lappend xs [col $name $j]
    }
    set lo [lindex $xs 0]
    set hi [lindex $xs end]
    if {$xa ne {}} {set lo [expr {min($lo, $xa)}]}
    if {$xb ne {}} {set hi [expr {max($hi, $xb)}]}
    h m2 $ys $lo $hi 0.38
}

# Join gate contacts on metal1
proc gate {name side {xa {}} {xb {}}} {
    lassign $::dev($name) x y w l nf p
    set half [expr {max(0.145, ($l - 0.04) / 2.0)}]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set first [expr {$alternate ? ($side eq "top" ? 1 : 0) : 0}]
    set step [expr {$alternate ? 2 : 1}]
    set xs {}
    for {set i $first} {$i < $nf} {incr i $step} {lappend xs [finger $name $i]}
    set lo [expr {[lindex $xs 0] - $half}]
    set hi [expr {[lindex $xs end] + $half}]
    if {$xa ne {}} {set lo [expr {min($lo, $xa)}]}
    if {$xb ne {}} {set hi [expr {max($hi, $xb)}]}
    h m1 [pady $name $side] $lo $hi 0.23
}

# Drop a via on a gate strip
# The via moves outward by 75 nm to keep metal1 spacing to the diffusion contacts.
proc gatevia {name side x} {
    set y [pady $name $side]
    set y [expr {$side eq "top" ? $y + 0.075 : $y - 0.075}]
    via1 $x $y
    return $y
}

# Grow an unused gate contact
# The kit cell's contact metal1 is under the minimum area when no wire lands on it.
proc padfill {name side} {
    lassign $::dev($name) x
    set y [pady $name $side]
    set y1 [expr {$side eq "top" ? $y - 0.115 : $y + 0.115}]
    set y2 [expr {$side eq "top" ? $y + 0.185 : $y - 0.185}]
    rect m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
}

# Join alternating gate contacts outside the ring
proc gatelink {name xl} {
    gate $name top $xl $xl
    gate $name bottom $xl $xl
    v m1 $xl [pady $name bottom] [pady $name top]
}

# Find resistor terminals
proc rx {name i} {
    lassign $::dev($name) x y l nx
    return [expr {$x + ($i - ($nx - 1) / 2.0) * 1.17}]
}
proc rpad {name side} {
    lassign $::dev($name) x y l nx
    set d [expr {$l / 2.0 + 1.0}]
    return [expr {$side eq "top" ? $y + $d : $y - $d}]
}
proc rstrip {name side {xa {}} {xb {}}} {
    lassign $::dev($name) x y l nx
    set lo [expr {[rx $name 0] - 0.295}]
    set hi [expr {[rx $name [expr {$nx - 1}]] + 0.295}]
    if {$xa ne {}} {set lo [expr {min($lo, $xa)}]}
    if {$xb ne {}} {set hi [expr {max($hi, $xb)}]}
    h m1 [rpad $name $side] $lo $hi 0.4
}

# Set rows, rails and buses
# The p half lies left of x = 0 and the n half mirrors it. Coordinates are in um.
# Each row of NMOS and resistors has its guard ring bottoms on one vss rail.
set yP 90.0
set yL 72.0
set yI 63.0
set yT 54.5
set yR 46.0
set yB 38.0
set xvss 42.0
set xvdd 44.0
set xtp 40.8

# Place PMOS sources
mos MPn pfet_01v8 3 0.25 18 -8.5 [expr {$yP - 2.33}]
mos MPB pfet_01v8 3 0.25 2 0 [expr {$yP - 2.33}]
mos MPp pfet_01v8 3 0.25 18 8.5 [expr {$yP - 2.33}]

# Place loads and bias
res R1n 3.57 2 -8 [expr {$yL + 4.43}]
res R2n 3.98 1 -4.5 [expr {$yL + 4.635}]
mos M2n nfet_01v8 2 0.15 1 -11.5 [expr {$yL + 1.785}]
res R1p 3.57 2 8 [expr {$yL + 4.43}]
res R2p 3.98 1 4.5 [expr {$yL + 4.635}]
mos M2p nfet_01v8 2 0.15 1 11.5 [expr {$yL + 1.785}]
mos MNB nfet_01v8 4 1 2 0 [expr {$yL + 2.785}]

# Place input quad ABBA
set yq [expr {$yI + 3.285}]
mos M1pa nfet_01v8_lvt 5 0.25 1 -3.3 $yq
mos M1na nfet_01v8_lvt 5 0.25 1 -1.1 $yq
mos M1nb nfet_01v8_lvt 5 0.25 1 1.1 $yq
mos M1pb nfet_01v8_lvt 5 0.25 1 3.3 $yq
res RFp 1 4 -8.5 [expr {$yI + 3.145}]
res RFn 1 4 8.5 [expr {$yI + 3.145}]

# Place tails
mos MTp nfet_01v8 4 1 21 -24.1 [expr {$yT + 2.785}]
mos MEp nfet_01v8 5 0.15 12 -5.6 [expr {$yT + 3.285}]
mos MEB nfet_01v8 5 0.15 1 0 [expr {$yT + 3.285}]
mos MEn nfet_01v8 5 0.15 12 5.6 [expr {$yT + 3.285}]
mos MTn nfet_01v8 4 1 21 24.1 [expr {$yT + 2.785}]

# Place degeneration chains
res RMca 1 8 -34 [expr {$yR + 3.145}]
res RSca0 1.37 4 -25 [expr {$yR + 3.33}]
res RSca1 1.18 2 -18.5 [expr {$yR + 3.235}]
res RSca2 1.09 1 -13.5 [expr {$yR + 3.19}]
res RMcb 1 8 19.5 [expr {$yR + 3.145}]
res RScb0 1.37 4 28.5 [expr {$yR + 3.33}]
res RScb1 1.18 2 34 [expr {$yR + 3.235}]
res RScb2 1.09 1 38.5 [expr {$yR + 3.19}]

# Place switches and inverters
set ym [expr {$yB + 3.285}]
mos MBca0 nfet_01v8_lvt 5 0.15 4 -25 $ym
mos MBca1 nfet_01v8_lvt 5 0.15 4 -18.5 $ym
mos MBca2 nfet_01v8_lvt 5 0.15 4 -13.5 $ym
mos MH nfet_01v8_lvt 5 0.15 8 19.5 $ym
mos MBcb0 nfet_01v8_lvt 5 0.15 4 28.5 $ym
mos MBcb1 nfet_01v8_lvt 5 0.15 4 34 $ym
mos MBcb2 nfet_01v8_lvt 5 0.15 4 38.5 $ym
set inverters {MIN0 MIP0 -8 MIN1 MIP1 -4.5 MIN2 MIP2 -1 MIN3 MIP3 2.5}
foreach {n p x} $inverters {
    mos $n nfet_01v8 0.5 0.15 1 $x [expr {$yB + 1.035}]
    mos $p pfet_01v8 1 0.15 1 $x [expr {$yB + 4.265}]
}

# Place bank switches
mos MKF nfet_01v8 2 0.15 6 0 0.3
mos MK4 nfet_01v8 2 0.15 4 0 13.5
mos MK3 nfet_01v8 2 0.15 2 0 20.4
mos MK2 nfet_01v8 2 0.15 1 0 24.6
mos MK1 nfet_01v8 1 0.15 1 0 28.4
mos MK0 nfet_01v8 0.5 0.15 1 0 31.6

# Place MIM bank
# Each unit is turned a quarter so that its bottom plate contact lies below
# the plate and a metal4 line can join the top plates along the row.
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 3.45 l 3.45]
set rows {
    {CF CF CF CF CF CF CF CF}
    {CF CF CF CF CF CF CF CF}
    {C4 C4 C4 C4 C4 C4 C4 C4}
    {C4 C4 C4 C4 C4 C4 C4 C4}
    {C3 C3 C3 C3 C3 C3 C3 C3}
    {C0 C1 C1 C2 C2 C2 C2 {}}
}
for {set r 0} {$r < 6} {incr r} {
    set yb [expr {30 - 6.6 * (5 - $r)}]
    set groups [lindex $rows $r]
    foreach s {-1 1} side {p n} {
        set offset 7.2
        for {set k 0} {$k < 8} {incr k} {
            set g [lindex $groups $k]
            if {$g eq {}} continue
            # space plates of two groups
            if {$k > 0 && [lindex $groups [expr {$k - 1}]] ne $g} {
                set offset [expr {$offset + 0.85}]
            }
            set xk [expr {$s * ($offset + 4.4 * $k)}]
            place ${g}${side}_${r}_$k $unit $xk $yb 90
            # join bottom plates
            if {$k > 0 && [lindex $groups [expr {$k - 1}]] eq $g} {
                rect m3 [expr {$xk - $s * 1.9}] [expr {$yb - 2.655}] \
                    [expr {$xk - $s * 2.5}] [expr {$yb + 2.655}]
            }
        }
        # join top plates
        h m4 [expr {$yb + 0.73}] [expr {$s * $xtp}] [expr {$s * 7.2}] 1.0
    }
}
select top cell

# Draw supply rails and trunks
foreach y [list $yL $yI $yT $yR $yB] {
    h m1 $y -$xvss $xvss 0.23
    via12 -$xvss $y
    via12 $xvss $y
}
h m1 $yP -$xvdd $xvdd 0.23
via12 -$xvdd $yP
via12 $xvdd $yP
v m3 -$xvss -7.5 91 0.6
v m3 $xvss -7.5 91 0.6
v m3 -$xvdd -7.5 91 0.6
v m3 $xvdd -7.5 91 0.6
port vss m3 -$xvss -7.0
port vdd m3 -$xvdd -7.0

# Draw top plate buses
v m4 -$xtp -2.77 62.55 1.0
v m4 $xtp -2.77 62.55 1.0

# Wire PMOS row
set yps [expr {$yP - 2.33}]
strap MPn 0 0.75 -14.5
strap MPB 0 0.75
strap MPp 0 0.75 {} 14.5
h m2 [expr {$yps + 0.75}] -14.5 14.5
foreach x {-14.5 14.5} {
    via1 $x [expr {$yps + 0.75}]
    v m1 $x [expr {$yps + 0.75}] $yP
}
strap MPn 1 -0.75
strap MPp 1 -0.75
via2 -4.5 [expr {$yps - 0.75}]
via2 4.5 [expr {$yps - 0.75}]
# join pb gates
h m1 [pady MPB top] [expr {[finger MPn 1] - 0.145}] [expr {[finger MPp 17] + 0.145}] 0.23
h m1 [pady MPB bottom] [expr {[finger MPn 0] - 0.145}] [expr {[finger MPp 16] + 0.145}] 0.23
v m1 -2.47 [pady MPB bottom] [pady MPB top]
v m1 2.47 [pady MPB bottom] [pady MPB top]
# connect MPB as diode
rect m1 -0.115 [pady MPB bottom] 0.115 [expr {$yps - 1.4}]
via12 0 [pady MPB bottom]
v m3 0 [expr {[pady MPB bottom]}] [expr {$yL + 2.785 + 1.0}] 0.4

# Draw output trunks
v m3 -4.5 [expr {$yq + 1.8}] [expr {$yps - 0.75}] 0.4
v m3 4.5 [expr {$yq + 0.9}] [expr {$yps - 0.75}] 0.4
port outn m3 -4.5 82.0
port outp m3 4.5 82.0

# Wire loads
foreach s {-1 1} r1 {R1n R1p} r2 {R2n R2p} m2 {M2n M2p} {
    set xr1 [expr {$s * 8}]
    set xr2 [expr {$s * 4.5}]
    # connect R1 to vdd
    rstrip $r1 top
    via12 $xr1 [rpad $r1 top]
    v m3 $xr1 [rpad $r1 top] [expr {$yps + 0.75}] 0.4
    via2 $xr1 [expr {$yps + 0.75}]
    # connect R1 and R2 to the output
    rstrip $r1 bottom
    via1 $xr1 [rpad $r1 bottom]
    h m2 [rpad $r1 bottom] $xr1 $xr2
    via2 $xr2 [rpad $r1 bottom]
    via12 $xr2 [rpad $r2 top]
    # connect R2 to the idle switch
    set ycm [expr {[rpad $r2 bottom] - 0.7}]
    via1 $xr2 $ycm
    v m2 $xr2 $ycm 71.3
    set xd [col $m2 [expr {$s < 0 ? 0 : 1}]]
    set xs [col $m2 [expr {$s < 0 ? 1 : 0}]]
    h m2 71.3 $xr2 $xd
    via1 $xd [expr {$yL + 2.285}]
    v m2 $xd 71.3 [expr {$yL + 2.285}]
    # tie switch source to vss
    via1 $xs [expr {$yL + 1.285}]
    h m2 [expr {$yL + 1.285}] $xs [expr {$s * 10.3}]
    via1 [expr {$s * 10.3}] [expr {$yL + 1.285}]
    v m1 [expr {$s * 10.3}] $yL [expr {$yL + 1.285}]
    # take switch gate to en
    gate $m2 top [expr {$s * 12.9}] [expr {$s * 12.9}]
    via12 [expr {$s * 12.9}] [pady $m2 top]
}

# Wire bias
set ynb [expr {$yL + 2.785}]
strap MNB 1 1.0
via12 0 [expr {$ynb + 1.0}]
strap MNB 0 -1.0
via2 0 [expr {$ynb - 1.0}]
v m3 0 [expr {$ynb - 1.0}] [expr {$yT + 3.285 + 1.25}] 0.4
gate MNB bottom {} 2.6
via12 2.6 [pady MNB bottom]
v m3 2.6 [pady MNB bottom] 61.8 0.4
via2 2.6 61.8
h m2 61.8 -9.55 9.55
port nbias m3 2.6 71.0

# Wire input quad
foreach u {M1pa M1pb} {
    via1 [col $u 0] [expr {$yq + 1.8}]
    via1 [col $u 1] [expr {$yq - 0.9}]
    gatevia $u top [finger $u 0]
}
foreach u {M1na M1nb} {
    via1 [col $u 0] [expr {$yq + 0.9}]
    via1 [col $u 1] [expr {$yq - 1.8}]
    gatevia $u bottom [finger $u 0]
}
# mirror the quad lines in pairs
h m2 [expr {$yq + 1.8}] -4.5 [col M1pb 0]
via2 -4.5 [expr {$yq + 1.8}]
h m2 [expr {$yq + 0.9}] [expr {-[col M1pb 0]}] 4.5
via2 4.5 [expr {$yq + 0.9}]
h m2 [expr {$yq - 0.9}] -5.2 [col M1pb 1]
h m2 [expr {$yq - 1.8}] [expr {-[col M1pb 1]}] 5.2
set ydq [expr {[pady M1pa top] + 0.075}]
h m2 $ydq -3.3 3.3
port dq m2 0 $ydq
set yvref [expr {[pady M1na bottom] - 0.075}]
h m2 $yvref -1.1 1.1
port vref m2 0 $yvref

# Wire fixed degeneration
foreach s {-1 1} rf {RFp RFn} ys [list [expr {$yq - 0.9}] [expr {$yq - 1.8}]] {
    set xj [expr {$s * 5.2}]
    rstrip $rf top [expr {min($xj, $s * 8.5)}] [expr {max($xj, $s * 8.5)}]
    via1 $xj [rpad $rf top]
    v m2 $xj $ys [rpad $rf top]
    via2 $xj $ys
    v m3 $xj [expr {$yT + 3.285 + 1.25}] $ys 0.4
    set xt [expr {$s * 11.8}]
    rstrip $rf bottom [expr {min($xt, $s * 8.5)}] [expr {max($xt, $s * 8.5)}]
    via1 $xt [rpad $rf bottom]
    v m2 $xt 62.3 [rpad $rf bottom]
    h m2 62.3 $xt [expr {$s * $xtp}]
    via23 [expr {$s * $xtp}] 62.3
}

# Wire tails
foreach s {-1 1} mt {MTp MTn} me {MEp MEn} {
    set yt [expr {$yT + 2.785}]
    set ye [expr {$yT + 3.285}]
    set xo [expr {$s * 38.8}]
    if {$s < 0} {strap $mt 0 1.0 $xo} else {strap $mt 0 1.0 {} $xo}
    via1 $xo [expr {$yt + 1.0}]
    v m1 $xo $yT [expr {$yt + 1.0}]
    strap $mt 1 -1.0
    strap $me 0 -1.5
    h m2 [expr {$yt - 1.0}] [col $mt 1] [col $me 12]
    strap $me 1 1.25
    via2 [expr {$s * 5.2}] [expr {$ye + 1.25}]
    set xg [expr {$s * 9.55}]
    gate $mt top [expr {min($xg, $s * 24.1)}] [expr {max($xg, $s * 24.1)}]
    via1 $xg [pady $mt top]
    v m2 $xg [pady $mt top] 61.8
    gate $me bottom [expr {min($s * 1.5, $s * 5.6)}] [expr {max($s * 1.5, $s * 5.6)}]
    v m1 [expr {$s * 1.5}] [pady $me bottom] [pady $me top] 0.3
}
# Route en
h m1 [pady MEB top] -12.9 12.9 0.23
foreach x {-12.9 12.9} {
    via12 $x [pady MEB top]
    v m3 $x [pady MEB top] [pady M2n top] 0.4
}
port en m3 -12.9 66.0
# wire MEB
via1 [col MEB 0] [expr {$yT + 3.285 + 1.25}]
via2 0 [expr {$yT + 3.285 + 1.25}]
via1 [col MEB 1] [expr {$yT + 3.285 - 1.25}]
v m2 [col MEB 1] $yT [expr {$yT + 3.285 - 1.25}]
via1 [col MEB 1] $yT

# Wire degeneration chains
# left: tp RMca ca0 RSca0 ca1 RSca1 ca2 RSca2 cm
# right: cm RMcb cb0 RScb0 cb1 RScb1 cb2 RScb2 tn
set ybot [rpad RMca bottom]
foreach {ra rb rc rd xa0 xa1 xa2} {
    RMca RSca0 RSca1 RSca2 -28.3 -21.0 -15.7
    RMcb RScb0 RScb1 RScb2 25.3 31.8 36.2
} {
    h m1 $ybot [expr {[rx $ra 0] - 0.295}] [expr {[rx $rb 3] + 0.295}] 0.4
    h m1 51.0 [expr {[rx $rb 0] - 0.295}] [expr {[rx $rc 1] + 0.295}] 0.4
    h m1 $ybot [expr {[rx $rc 0] - 0.295}] [expr {[rx $rd 0] + 0.295}] 0.4
    via12 $xa0 $ybot
    via12 $xa1 51.0
    via12 $xa2 $ybot
}
# connect tp and tn ends
rstrip RMca top -40.8
via123 -40.8 [rpad RMca top]
h m1 [rpad RScb2 top] 38.5 40.8 0.4
via123 40.8 [rpad RScb2 top]
# route cm
h m1 [rpad RSca2 top] -13.5 -11.3 0.4
via12 -11.3 [rpad RSca2 top]
v m3 -11.3 [expr {$ym - 1.25}] 52.9 0.4
via2 -11.3 52.9
h m2 52.9 -11.3 16.0
rstrip RMcb top
via1 16.0 [rpad RMcb top]
v m2 16.0 [rpad RMcb top] 52.9
via2 16.0 [rpad RMcb top]
v m3 16.0 [expr {$ym + 1.25}] [rpad RMcb top] 0.4

# Wire bypass switches
foreach {mb lo hi} {
    MBca0 -28.3 -21.0
    MBca1 -21.0 -15.7
    MBca2 -15.7 -11.3
    MBcb0 25.3 31.8
    MBcb1 31.8 36.2
    MBcb2 36.2 40.8
} {
    strap $mb 0 1.25 $lo
    via2 $lo [expr {$ym + 1.25}]
    strap $mb 1 -1.25 {} $hi
    via2 $hi [expr {$ym - 1.25}]
}
# drop chain nodes to the switches
set yhi [expr {$ym + 1.25}]
set ylo [expr {$ym - 1.25}]
v m3 -28.3 $yhi $ybot 0.4
v m3 -21.0 $ylo 51.0 0.4
v m3 -15.7 $ylo $ybot 0.4
v m3 25.3 $yhi $ybot 0.4
v m3 31.8 $ylo 51.0 0.4
v m3 36.2 $ylo $ybot 0.4
via3 40.8 $ylo
# wire half switch
strap MH 0 1.25 16.0
via2 16.0 [expr {$ym + 1.25}]
strap MH 1 -1.25 {} 22.6
via2 22.6 [expr {$ym - 1.25}]
v m3 22.6 34.9 [expr {$ym - 1.25}] 0.4
via2 22.6 34.9
h m2 34.9 22.6 40.8
via23 40.8 34.9

# Route switch gates to tracks
set tracks {MBca0 -25 37.3 MBcb0 28.5 37.3 MBca1 -18.5 36.7 MBcb1 34 36.7 \
    MBca2 -13.5 36.1 MBcb2 38.5 36.1 MH 18.06 35.5}
foreach {mb xg yt} $tracks {
    lassign $::dev($mb) x
    set xl [expr {$x - [ringx $mb] - 0.6}]
    gatelink $mb $xl
    gate $mb top $xl $xg
    set yv [gatevia $mb top $xg]
    via2 $xg $yv
    v m3 $xg $yt $yv 0.4
    via2 $xg $yt
}
h m2 37.3 -25 28.5
h m2 36.7 -18.5 34
h m2 36.1 -13.5 38.5
h m2 35.5 2.26 18.06

# Wire control inverters
foreach {n p x} $inverters preset {preset0 preset1 preset2 half} yt {37.3 36.7 36.1 35.5} {
    set yn [expr {$yB + 1.035}]
    set yp [expr {$yB + 4.265}]
    set xd [expr {$x - 0.24}]
    set xs [expr {$x + 0.24}]
    # join drains to the track
    via1 $xd $yn
    via1 $xd $yp
    v m2 $xd $yn $yp
    via2 $xd 40.5
    v m3 $xd $yt 40.5 0.4
    via2 $xd $yt
    # tie nfet source to vss
    via1 $xs $yn
    h m2 $yn $xs [expr {$x + 1.2}]
    via1 [expr {$x + 1.2}] $yn
    v m1 [expr {$x + 1.2}] $yB $yn
    # tie pfet source and ring to vdd
    via1 $xs $yp
    v m2 $xs $yp 43.6
    via1 [expr {$x - 0.4}] [expr {$yB + 5.595}]
    # bring out the input
    v m1 $x [pady $n top] [pady $p bottom] 0.23
    h m1 40.5 $x [expr {$x + 0.7}] 0.23
    via1 [expr {$x + 0.7}] 40.5
    h m2 40.5 [expr {$x + 0.7}] [expr {$x + 1.3}]
    port $preset m2 [expr {$x + 1.15}] 40.5
}
h m2 43.6 -$xvdd [expr {2.5 + 0.24}]
via2 -$xvdd 43.6

# Wire bank switches
foreach {mk ya yb} {MKF -5.655 6.255 MK4 7.545 19.3 MK3 20.7 26.055} {
    foreach s {-1 1} {
        rect m3 [expr {$s * 5.275}] $ya [expr {$s * 4.5}] $yb
    }
}
strap MKF 0 0.5 -4.9
strap MKF 1 -0.5 {} 4.9
strap MK4 0 0.5 -4.9
strap MK4 1 -0.5 {} 4.9
strap MK3 0 0.5 -4.9
strap MK3 1 -0.5 {} 4.9
foreach mk {MKF MK4} {
    lassign $::dev($mk) x y
    via2 -4.9 [expr {$y + 0.5}]
    via2 4.9 [expr {$y - 0.5}]
}
# step C3 right strap up
# The C3 plate must stay 1.34 um from the C4 row's MIM, so it ends above that row.
via2 -4.9 20.9
v m2 4.9 19.9 20.9
via2 4.9 20.9
# connect C0 from the inner plate
foreach s {-1 1} {
    rect m3 [expr {$s * 5.275}] 31.3 [expr {$s * 4.6}] 31.9
    via2 [expr {$s * 4.9}] 31.6
}
via1 [col MK0 0] 31.6
via1 [col MK0 1] 31.6
h m2 31.6 -4.9 [col MK0 0]
h m2 31.6 [col MK0 1] 4.9
# run C1 under C0
foreach s {-1 1} {
    via2 [expr {$s * 12.45}] 28.4
}
via1 [col MK1 0] 28.4
via1 [col MK1 1] 28.4
h m2 28.4 -12.45 [col MK1 0]
h m2 28.4 [col MK1 1] 12.45
# run C2 between the top rows
foreach s {-1 1} {
    via2 [expr {$s * 22.1}] 28.4
    v m2 [expr {$s * 22.1}] 26.7 28.4
    h m2 26.7 [expr {$s * 22.1}] [expr {$s * 2.6}]
}
via1 [col MK2 0] 25.1
via1 [col MK2 1] 24.1
h m2 25.1 -2.6 [col MK2 0]
v m2 -2.6 25.1 26.7
h m2 24.1 [col MK2 1] 2.6
v m2 2.6 24.1 26.7

# Route bank switch gates
foreach {mk xg name} {MK0 -2.0 cap0 MK1 -1.2 cap1 MK2 -0.4 cap2} {
    gate $mk top $xg $xg
    set yv [gatevia $mk top $xg]
    via2 $xg $yv
    v m3 $xg -7.5 $yv 0.4
    port $name m3 $xg -7.0
}
foreach {mk xg name} {MK3 0.4 cap3 MK4 1.2 cap4} {
    set xl [expr {-[ringx $mk] - 0.6}]
    gatelink $mk $xl
    gate $mk top $xl $xg
    set yv [gatevia $mk top $xg]
    via2 $xg $yv
    v m3 $xg -7.5 $yv 0.4
    port $name m3 $xg -7.0
}
# take MKF gate to vdd below the bank
set xl [expr {-[ringx MKF] - 0.6}]
gatelink MKF $xl
h m1 -0.2 -3.2 $xl 0.23
via12 -3.2 -0.2
v m3 -3.2 -7.2 -0.2 0.4
via2 -3.2 -7.2
h m2 -7.2 -$xvdd -3.2
via2 -$xvdd -7.2

# Tie bank switch rings to vss
foreach mk {MKF MK4 MK3 MK2 MK1 MK0} {
    lassign $::dev($mk) x y w
    h m1 [expr {$y - $w / 2.0 - 0.785}] $x 2.4 0.23
}
v m1 2.4 -6.9 [expr {31.6 - 0.25 - 0.785}] 0.3
h m1 -6.9 2.4 $xvss 0.3
via12 $xvss -6.9

# Grow unused gate contacts
foreach {name side} {M2n bottom M2p bottom MEB bottom M1pa bottom M1pb bottom \
    M1na top M1nb top MK0 bottom MK1 bottom MK2 bottom} {
    padfill $name $side
}
foreach {n p x} $inverters {
    padfill $n bottom
    padfill $p top
}

# Write GDS
select top cell
file mkdir build/layout
gds write build/layout/ctle.gds
puts "ctle: wrote build/layout/ctle.gds"
quit -noprompt
