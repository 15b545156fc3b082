# ============================================================================
# dccii.tcl    drawn DCCII core from the kit's device generators
# ============================================================================

# ---------------------------------------------------------------- sizes
# Finger counts and passive sizes from the schematic (w is one finger's
# width). The rest of the script places and wires from these.
set nfXP    10      ;# MI1P, MI1PC
set nfXN    6       ;# MI1N, MI1NC
set nfZ     3       ;# MZ, MZC
set ccXP    18.0    ;# CCP side
set ccXN    5.0     ;# CCN side
set cVcx    20.0    ;# CVX side
set lDegen  31      ;# RS2N, RS3N, RS2P, RS3P
set lBias   62      ;# RB
set lUnit   61.64   ;# R1 and each R2 unit
set lLead   61.64   ;# RLEAD
set cLead   17.5    ;# CLEAD side

source layout/lib/draw.tcl
open_cell dccii_draw

# ---------------------------------------------------------------- straps
# M3 bar of the given height over the cuts at xs, reaching from x0 to x1
proc span {xs y height x0 x1} {
    set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.1}]
    set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.1}]
    if {$x0 ne {}} {set lo [expr {min($lo, $x0)}]}
    if {$x1 ne {}} {set hi [expr {max($hi, $x1)}]}
    rect metal3 $lo $y $hi [expr {$y+$height}]
}

# M3 strap at height y over the listed strips, reaching from x0 to x1
proc strap {name strips y {x0 {}} {x1 {}}} {
    set xs {}
    foreach i $strips {
        set xi [strip $name $i]
        lappend xs $xi
        rect via2 [expr {$xi-0.1}] $y [expr {$xi+0.1}] [expr {$y+0.4}]
    }
    span $xs $y 0.4 $x0 $x1
}

# M3 strap over the gate pads, reaching from x0 to x1
proc gates {name {x0 {}} {x1 {}}} {
    global mos
    set y [expr {[top $name] + 0.075}]
    set nf [dict get $mos $name nf]
    set xs {}
    for {set j 0} {$j < $nf} {incr j} {
        set xj [expr {([strip $name $j] + [strip $name [expr {$j+1}]]) / 2.0}]
        lappend xs $xj
        rect via2 [expr {$xj-0.1}] $y [expr {$xj+0.1}] [expr {$y+0.29}]
        if {[dict get $mos $name l] < 1.0} {
            rect metal2 [expr {$xj-0.14}] $y [expr {$xj+0.14}] [expr {$y+0.55}]
        }
    }
    span $xs $y 0.29 $x0 $x1
}

proc gate_y {name} {
    return [expr {[top $name] + 0.22}]
}

# M1 from the listed strips down into the tap strip under the device
proc to_tap {name strips} {
    set y0 [bottom $name]
    foreach i $strips {
        set xi [strip $name $i]
        rect metal1 [expr {$xi-0.15}] [expr {$y0-0.9}] [expr {$xi+0.15}] [expr {$y0+0.2}]
    }
}

# dummy MOS: gate, source and drain shorted in M1 and taken down to y
proc dummy {name ydown} {
    global mos
    dict with mos $name {
        set half [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
        rect metal1 [expr {$x-$half}] $ydown [expr {$x+$half}] [expr {$y0+$w+0.325}]
    }
}

# ---------------------------------------------------------------- resistors
# rppd rows with the generator's guard ring, units numbered from the left.
# Every row has its top contacts at yPad.
set res [dict create]
set yPad 64.06

proc resistors {name w l nx x} {
    global res yPad
    set def [device rppd w $w l $l nx $nx bar 0]
    set yc [expr {$yPad - $l/2.0 - 0.24}]
    place $name $def $x $yc
    dict set res $name [dict create x $x yc $yc w $w l $l nx $nx]
}

proc unit {name k} {
    global res
    dict with res $name {
        return [expr {$x + ($k - ($nx-1)/2.0) * ($w + 0.48)}]
    }
}

# centre of the top (1) or bottom (-1) contact
proc pad {name side} {
    global res
    dict with res $name {
        return [expr {$yc + $side * ($l/2.0 + 0.24)}]
    }
}

# inner edge of the guard ring's metal, top (1) or bottom (-1)
proc ring {name side} {
    global res
    dict with res $name {
        return [expr {$yc + $side * ($l/2.0 + 0.91)}]
    }
}

proc ring_x {name side} {
    global res
    dict with res $name {
        return [expr {$x + $side * (($nx-1)/2.0 * ($w + 0.48) + $w/2.0 + 0.48)}]
    }
}

# contact of unit k to the guard ring
proc to_ring {name k side} {
    global res
    set xk [unit $name $k]
    set half [expr {[dict get $res $name w] / 2.0 - 0.2}]
    rect metal1 [expr {$xk-$half}] [pad $name $side] [expr {$xk+$half}] [expr {[ring $name $side] + $side*0.16}]
}

# contacts of units j and k joined on one side
proc bridge {name j k side} {
    set y [pad $name $side]
    rect metal1 [unit $name $j] [expr {$y-0.14}] [unit $name $k] [expr {$y+0.14}]
}

# ---------------------------------------------------------------- floorplan
# Active bottoms of the device rows and their wells (bottom, top)
set yF   67.0
set yE   78.5
set yD   88.8
set yC  100.3
set yB  116.8
set yA  129.2
set wellC [list [expr {$yC-1.9}] [expr {$yC+10.62}]]
set wellB [list [expr {$yB-1.9}] [expr {$yB+8.62}]]
set wellA [list [expr {$yA-1.9}] [expr {$yA+8.62}]]

# Channels under the copies and over row E, and the columns of one X stage
# as distances from the axis. The XN stage is the mirror image of the XP.
set yXN     65.75
set ySide   66.85
set yZ      [expr {$yE + 4.0}]
set yCross  85.2
set yEnhb   [expr {$yD + 1.22}]
set u0      30.0
set uSide1  25.86
set uD      26.0
set uS2     27.76
set uSide2  29.3
set uN3     30.0
set uS3     32.24
set uN2     33.0
set uX      33.9

# ---------------------------------------------------------------- resistor rows
# R2 R2 R1 R2 R2 between dummies, and each degeneration pair between dummies
resistors RMAIN 2 $lUnit 7 0
resistors RB    2 $lBias 1 -14.5
resistors RDN   4 $lDegen 4 [expr {-$u0}]
resistors RDP   4 $lDegen 4 $u0

foreach k {0 6} {
    to_ring RMAIN $k 1
    to_ring RMAIN $k -1
}
bridge RMAIN 1 2 -1
bridge RMAIN 4 5 -1
to_ring RB 0 -1
foreach name {RDN RDP} {
    foreach k {0 3} {
        to_ring $name $k 1
        to_ring $name $k -1
    }
    foreach k {1 2} {
        to_ring $name $k -1
    }
}
rect metal1 [ring_x RDN -1] [ring RMAIN 1] [ring_x RDP 1] [expr {[ring RMAIN 1]+0.3}]

# R2B to R2C over the top of R1
foreach k {2 4} {
    rect via2 [expr {[unit RMAIN $k]-0.15}] [expr {$yPad-0.15}] [expr {[unit RMAIN $k]+0.15}] [expr {$yPad+0.15}]
}
rect metal3 [expr {[unit RMAIN 2]-0.25}] [expr {$yPad-0.2}] [expr {[unit RMAIN 4]+0.25}] [expr {$yPad+0.2}]

# CAP down to the cell edge, XN onto R1
vertical metal2 0 0 [expr {[pad RMAIN -1]+0.1}]
tag CAP metal2 0 0.3
stack 0 $yXN 2 3
vertical metal2 0 $yPad $yXN

# XP onto R2A and Z onto R2D, each up to the channel
foreach k {1 5} {
    set xk [unit RMAIN $k]
    vertical metal2 $xk $yPad $ySide
    stack $xk $ySide 2 3
}
tag Z metal3 [unit RMAIN 5] $ySide

# ---------------------------------------------------------------- lead branch
# RLEAD sits in its own row opposite RB, so the main row keeps its centroid.
# CLEAD lies under RDP. Its top plate is reached from the left, level with
# the foot of RLEAD where the plate reaches that high.
resistors RLEAD 2 $lLead 1 14.5
set xRl [unit RLEAD 0]
horizontal metal3 0 $xRl $yXN
vertical metal2 $xRl $yPad $yXN
stack $xRl $yXN 2 3

set xCl [expr {17.1 + $cLead/2.0}]
set yCl [expr {2.0 + $cLead/2.0}]
place CLEAD [device cap_cmim w $cLead l $cLead] $xCl $yCl
set yFoot [pad RLEAD -1]
set yLead [expr {max(min($yFoot, $yCl + $cLead/2.0 - 1.2), $yCl - $cLead/2.0 + 1.2)}]
rect metal6 [expr {$xCl - $cLead/2.0 + 0.2}] [expr {$yLead - 0.82}] [expr {$xRl - 0.75}] [expr {$yLead + 0.82}]
rect via5 [expr {$xRl-0.31}] [expr {$yLead-0.31}] [expr {$xRl+0.31}] [expr {$yLead+0.31}]
cut 4 $xRl $yLead
vertical metal4 $xRl $yLead $yFoot
stack $xRl $yFoot 2 4

# bottom plate to CAP at R1's foot
set yCap [pad RMAIN -1]
stack 0 $yCap 2 5
horizontal metal5 0 [expr {$xCl - $cLead/2.0 - 0.3}] $yCap 0.6

# ---------------------------------------------------------------- substrate tap under row D
tap p -41.0 41.0 $yD
tag VSS metal1 -40.5 [tap_y $yD]

# ---------------------------------------------------------------- one X stage
# side 1 draws the XP stage, side -1 the XN stage; nf is the finger count of
# the X current source and its cascode.
proc stage {side nf size} {
    global yF yE yD yC yB yA wellA wellB wellC yXN ySide yZ yCross yEnhb yPad
    global u0 uSide1 uD uS2 uSide2 uN3 uS3 uN2 uX
    set s [expr {$side > 0 ? "P" : "N"}]
    set degen RD$s
    set c [expr {$side * $u0}]
    set ux [expr {$side * $uX}]
    set ud [expr {$side * $uD}]

    # copy pairs A B B A between dummies, cascodes over them
    for {set k 0} {$k < 6} {incr k} {
        set xk [expr {$c + $side * ($k - 2.5) * 3.0}]
        mos MF$s$k nmos 10 1.25 1 $xk $yF
        if {$k > 0 && $k < 5} {
            mos ME$s$k nmos 8 0.5 1 $xk $yE
        }
    }
    dummy MF${s}0 [ring $degen 1]
    dummy MF${s}5 [ring $degen 1]

    # Strip 0 is the left one, so inner and outer swap on the XN side. A is
    # MM2 at k=1 and 4, B is MM3 at k=2 and 3, mirrored about the centre.
    set in  [expr {$side > 0 ? 0 : 1}]
    set out [expr {1 - $in}]
    foreach {row a b dy} [list MF 1 4 0.5 MF 2 3 1.5 ME 1 4 0.5 ME 2 3 1.5 \
                               MF 4 1 7.6 MF 3 2 8.6 ME 4 1 6.1 ME 3 2 7.1] {
        set y [expr {($row eq "MF" ? $yF : $yE) + $dy}]
        strap $row$s$a $in $y
        strap $row$s$b $out $y
        rect metal3 [strip $row$s$a $in] $y [strip $row$s$b $out] [expr {$y+0.4}]
    }
    foreach k {1 2 3 4} {
        gates MF$s$k
        gates ME$s$k
    }
    rect metal3 [expr {$c - $side*4.6}] [expr {[top MF${s}1]+0.075}] \
                [expr {$c + $side*4.6}] [expr {[top MF${s}1]+0.365}]

    # copy to cascode, copy to degeneration
    foreach {u y0 y1} [list $uN2 [expr {$yF+7.6}] [expr {$yE+0.5}] $uN3 [expr {$yF+8.6}] [expr {$yE+1.5}]] {
        set x [expr {$side * $u}]
        vertical metal4 $x $y0 [expr {$y1+0.4}]
        cut 3 $x [expr {$y0+0.2}]
        cut 3 $x [expr {$y1+0.2}]
    }
    foreach {u y} [list $uS2 [expr {$yF+0.5}] $uS3 [expr {$yF+1.5}]] {
        set x [expr {$side * $u}]
        vertical metal4 $x $yPad [expr {$y+0.4}]
        cut 3 $x [expr {$y+0.2}]
        stack $x $yPad 2 4
    }

    # B drains: Z across to the centre over the cascodes, XP down to R2A
    set ub [expr {$side * $uSide2}]
    set eXB [expr {$yE + 7.1}]
    set low [expr {$side > 0 ? $yZ : $ySide}]
    vertical metal4 $ub [expr {$low-0.15}] [expr {$eXB+0.4}]
    cut 3 $ub [expr {$eXB+0.2}]
    cut 3 $ub $low
    if {$side > 0} {
        horizontal metal3 12.0 $ub $yZ
    } else {
        horizontal metal3 [unit RMAIN 1] $ub $ySide
    }

    # row D: the X-stage sink and its clamp
    set yDd [expr {$yD + 0.3}]
    mos MI2$s nmos 4 2 2 [expr {$side * 28.0}] $yD
    mos MCL$s nmos 1 0.5 1 [expr {$side * 19.5}] $yD
    to_tap MI2$s {0 2}
    to_tap MCL$s $in
    strap MI2$s 1 $yDd [strip MCL$s $out] [strip MCL$s $out]
    strap MCL$s $out $yDd
    gates MI2$s
    gates MCL$s [expr {$side * 17.4}] [expr {$side * 17.4}]
    stack [expr {$side * 17.6}] [gate_y MCL$s] 3 5

    # row C: the follower in its own well, on the X node
    mos MM1$s pmos 10 1 1 $c $yC
    rect nwell [expr {$side*24.8}] [lindex $wellC 0] [expr {$side*35.0}] [lindex $wellC 1]
    tap n [expr {$side*25.5}] [expr {$side*34.3}] $yC
    to_tap MM1$s $in
    strap MM1$s $out [expr {$yC + 0.6}] [expr {$ud - 0.2}] [expr {$ud + 0.2}]
    gates MM1$s

    set even {}; set odd {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2} {lappend odd $i} else {lappend even $i}
    }

    # row B: the cascode of the X source, its well on its source
    mos MI1${s}C pmos 8 1 $nf $c $yB
    set half [expr {$nf * 1.38 / 2.0 + 0.85}]
    rect nwell [expr {$c-$half}] [lindex $wellB 0] [expr {$c+$half}] [lindex $wellB 1]
    tap n [expr {$c-$half+0.7}] [expr {$c+$half-0.7}] $yB
    to_tap MI1${s}C $even
    strap MI1${s}C $odd [expr {$yB + 0.6}] [expr {$ux - 0.2}] [expr {$ux + 0.2}]
    gates MI1${s}C

    # row A: the X source
    set us1 [expr {$side * $uSide1}]
    mos MI1$s pmos 8 2 $nf $c $yA
    to_tap MI1$s $even
    strap MI1$s $odd [expr {$yA + 0.6}] [expr {$us1 - 0.2}] [expr {$us1 + 0.2}]
    gates MI1$s

    # X node: A drains, cascode drain, follower source and well; on the XN
    # side also R1, on the XP side the cross-over to the XN side
    set xlow [expr {$side > 0 ? $yCross - 0.3 : $yXN}]
    vertical metal4 $ux $xlow [expr {$yB + 1.0}]
    cut 3 $ux [expr {$yE + 6.3}]
    stack $ux [tap_y $yC] 1 4
    cut 3 $ux [expr {$yB + 0.8}]
    if {$side < 0} {
        cut 3 $ux $yXN
        horizontal metal3 $ux 0 $yXN
        tag XN metal3 [expr {$ux + 2.0}] $yXN
    }

    # source of the X current source to its cascode
    vertical metal4 $us1 [tap_y $yB] [expr {$yA + 1.0}]
    stack $us1 [tap_y $yB] 1 4
    cut 3 $us1 [expr {$yA + 0.8}]

    # D node: follower drain, sink drain, copy gates
    vertical metal4 $ud [expr {[top MF${s}1] + 0.1}] [expr {$yC + 6.0}]
    cut 3 $ud [expr {[top MF${s}1] + 0.22}]
    cut 3 $ud [expr {$yDd + 0.2}]
    cut 3 $ud [expr {$yC + 0.8}]

    # compensation capacitor, top plate on D, bottom plate on X
    set cx [expr {$side * (41.5 + $size/2.0 + 0.6)}]
    set cy [expr {$yC + 4.0}]
    place CC$s [device cap_cmim w $size l $size] $cx $cy
    set inner [expr {$cx - $side * ($size/2.0 + 0.6)}]
    horizontal metal5 $ux $inner [expr {$cy - 2.0}] 0.6
    cut 4 $ux [expr {$cy - 2.0}]
    set via [expr {$inner - $side * 2.0}]
    set yt [expr {$cy + 1.0}]
    rect metal6 [expr {$cx - $side * ($size/2.0 - 0.2)}] [expr {$yt - 0.82}] [expr {$via - $side * 0.75}] [expr {$yt + 0.82}]
    rect via5 [expr {$via-0.31}] [expr {$yt-0.31}] [expr {$via+0.31}] [expr {$yt+0.31}]
    horizontal metal5 $ud $via $yt 0.62
    vertical metal4 $ud [expr {$yC + 5.0}] [expr {$yt + 0.3}]
    cut 4 $ud $yt
}

stage 1 $nfXP $ccXP
stage -1 $nfXN $ccXN

# ---------------------------------------------------------------- shared straps
# XP across to the XN stage, VCX over both cascode groups, VBN over row D,
# A over both followers, ENHB in metal5 over row D
horizontal metal5 [expr {-$uSide2}] $uX $yCross
cut 4 [expr {-$uSide2}] $yCross
cut 4 $uX $yCross
tag XP metal5 0.0 $yCross

set yG [expr {[top MEP1] + 0.075}]
rect metal3 [expr {-$u0-5.0}] $yG [expr {$u0+5.0}] [expr {$yG+0.29}]
rect metal3 [strip MI2N 0] [expr {[top MI2N]+0.075}] [strip MI2P 2] [expr {[top MI2N]+0.365}]
rect metal3 [strip MM1N 0] [expr {[top MM1N]+0.075}] [strip MM1P 1] [expr {[top MM1N]+0.365}]
tag VBN metal3 [strip MI2N 0] [gate_y MI2N]
horizontal metal5 -19.5 19.5 $yEnhb
tag ENHB metal5 -19.0 $yEnhb

# ---------------------------------------------------------------- centre, row D
# MS0 sinks the follower; MBD and MCLB set and clamp VCX
mos MS0  nmos 4 2 1 8.0 $yD
mos MBD  nmos 1 2 1 -12.5 $yD
mos MCLB nmos 1 0.5 1 -7.5 $yD
to_tap MS0 0
to_tap MCLB 1
set yDd [expr {$yD + 0.3}]
strap MS0 1 [expr {$yD + 1.0}] {} 9.7
gates MS0

set uVcx -9.5
strap MBD 1 $yDd {} -9.3
strap MCLB 0 $yDd -9.7 {}
gates MBD {} -9.3
gates MCLB {} -6.3
stack -6.5 [gate_y MCLB] 3 5

# RB from MBD to its resistor
set uRb [unit RB 0]
strap MBD 0 $yDd [expr {$uRb-0.2}] {}
vertical metal4 $uRb $yPad [expr {$yDd+0.4}]
cut 3 $uRb [expr {$yDd+0.2}]
stack $uRb $yPad 2 4

# ---------------------------------------------------------------- centre, rows C and D
# M0 in an isolated p-well: nBuLay under it, an AVDD n-well ring around it
# and its guard ring on A. The guard ring sits too close to a gate end that
# has no contact (pSD.j1), so M0 has gate contacts at both ends and its ring
# is joined to the source in M3.
set yM0 104.0
set y0M0 [expr {$yM0 - 5.0}]
place M0 [device sg13_hv_nmos w 10 l 1 nf 2 topc 1 botc 1 guard 1] 0 $yM0
rect dnwell -4.04 [expr {$yM0-7.74}] 4.04 [expr {$yM0+7.74}]
rect nwell -5.04 [expr {$yM0-8.74}] 5.04 [expr {$yM0-6.44}]
rect nwell -5.04 [expr {$yM0+6.44}] 5.04 [expr {$yM0+8.74}]
rect nwell -5.04 [expr {$yM0-8.74}] -2.74 [expr {$yM0+8.74}]
rect nwell 2.74 [expr {$yM0-8.74}] 5.04 [expr {$yM0+8.74}]
rect hvnsd -4.3 [expr {$yM0+7.14}] 4.3 [expr {$yM0+7.74}]
rect hvnsc -4.15 [expr {$yM0+7.29}] 4.15 [expr {$yM0+7.59}]
rect metal1 -4.2 [expr {$yM0+7.24}] 4.2 [expr {$yM0+7.64}]

# source and body on A
rect via2 -0.1 [expr {$y0M0+1.0}] 0.1 [expr {$y0M0+1.4}]
rect metal3 -0.1 [expr {$y0M0+1.0}] 2.6 [expr {$y0M0+1.4}]
stack 2.4 [expr {$y0M0+1.2}] 1 3
rect metal1 1.9 [expr {$y0M0+1.0}] 2.6 [expr {$y0M0+1.4}]
vertical metal4 0.0 [expr {$y0M0+1.0}] [gate_y MM1P]
cut 3 0.0 [expr {$y0M0+1.2}]
cut 3 0.0 [gate_y MM1P]

# drain on AVDD, with the ring's tap
foreach xs {-1.38 1.38} {
    rect via2 [expr {$xs-0.1}] [expr {$y0M0+2.4}] [expr {$xs+0.1}] [expr {$y0M0+2.8}]
}
rect metal3 -1.48 [expr {$y0M0+2.4}] 2.4 [expr {$y0M0+2.8}]
vertical metal4 2.2 [expr {$y0M0+2.4}] [tap_y $yA]
cut 3 2.2 [expr {$y0M0+2.6}]
stack 2.2 [expr {$yM0+7.44}] 1 4
stack 2.2 [tap_y $yA] 1 4

# gate on IN, taken to the top edge
foreach xs {-0.69 0.69} {
    rect via2 [expr {$xs-0.1}] [expr {$y0M0+10.075}] [expr {$xs+0.1}] [expr {$y0M0+10.365}]
}
rect metal3 -2.4 [expr {$y0M0+10.075}] 0.79 [expr {$y0M0+10.365}]
set yTop [expr {$yA + 10.0}]
vertical metal4 -2.2 [expr {$y0M0+10.0}] $yTop
cut 3 -2.2 [expr {$y0M0+10.22}]
tag IN metal4 -2.2 [expr {$yTop-0.3}]

# MS0 drain on A
vertical metal4 9.5 [expr {$yD+1.0}] [gate_y MM1P]
cut 3 9.5 [expr {$yD+1.2}]
cut 3 9.5 [gate_y MM1P]

# ---------------------------------------------------------------- centre, rows A and B
# Z source and cascode at +8, VCX bias branch at -8
mos MZ  pmos 8 2 $nfZ 8.0 $yA
mos MB  pmos 8 2 1 -8.0 $yA
mos MZC pmos 8 1 $nfZ 8.0 $yB
mos MBC pmos 8 1 1 -8.0 $yB
set even {}; set odd {}
for {set i 0} {$i <= $nfZ} {incr i} {
    if {$i % 2} {lappend odd $i} else {lappend even $i}
}
to_tap MZ $even
to_tap MB 0
to_tap MZC $even
to_tap MBC 0

rect nwell -41.2 [lindex $wellA 0] 45.4 [lindex $wellA 1]
tap n -40.4 44.5 $yA
tag AVDD metal1 -40.0 [tap_y $yA]
foreach {xc half} {8.0 3.7 -8.0 2.0} {
    rect nwell [expr {$xc-$half}] [lindex $wellB 0] [expr {$xc+$half}] [lindex $wellB 1]
    tap n [expr {$xc-$half+0.7}] [expr {$xc+$half-0.7}] $yB
}

# VBP and VCP over the rows
rect metal3 [strip MI1N 0] [expr {[top MI1N]+0.075}] [strip MI1P $nfXP] [expr {[top MI1N]+0.365}]
rect metal3 [strip MI1NC 0] [expr {[top MI1NC]+0.075}] [strip MI1PC $nfXP] [expr {[top MI1NC]+0.365}]
foreach name {MZ MB MZC MBC} {gates $name}
tag VBP metal3 [strip MI1N 0] [gate_y MI1N]
tag VCP metal3 [strip MI1NC 0] [gate_y MI1NC]

# SZ and SB
strap MZ $odd [expr {$yA + 0.6}] 5.8 {}
vertical metal4 6.0 [tap_y $yB] [expr {$yA + 1.0}]
stack 6.0 [tap_y $yB] 1 4
cut 3 6.0 [expr {$yA + 0.8}]
strap MB 1 [expr {$yA + 0.6}] {} -6.7
vertical metal4 -6.9 [tap_y $yB] [expr {$yA + 1.0}]
stack -6.9 [tap_y $yB] 1 4
cut 3 -6.9 [expr {$yA + 0.8}]

# Z from MZC down past the cascodes to R2D
strap MZC $odd [expr {$yB + 0.6}] {} 12.2
vertical metal4 12.0 [expr {$ySide-0.15}] [expr {$yB + 1.0}]
cut 3 12.0 [expr {$yB + 0.8}]
cut 3 12.0 $yZ
cut 3 12.0 $ySide
horizontal metal3 [unit RMAIN 5] 12.0 $ySide

# VCX from MBC down to row D and the cascode gates
strap MBC 1 [expr {$yB + 0.6}] -9.7 {}
vertical metal4 $uVcx [expr {$yG}] [expr {$yB + 1.0}]
cut 3 $uVcx [expr {$yB + 0.8}]
cut 3 $uVcx [expr {$yDd + 0.2}]
cut 3 $uVcx [gate_y MBD]
cut 3 $uVcx [expr {$yG + 0.15}]

# ---------------------------------------------------------------- VCX capacitor
# Under the XN degeneration pair: top plate on VCX, bottom plate on VSS
set xCvx [expr {-$u0}]
set yCvx 17.0
place CVX [device cap_cmim w $cVcx l $cVcx] $xCvx $yCvx
set uCvxTrack -10.8
set via [expr {$uCvxTrack - 1.2}]
rect metal6 [expr {$xCvx + $cVcx/2.0 - 0.2}] [expr {$yCvx - 0.82}] [expr {$via + 0.75}] [expr {$yCvx + 0.82}]
rect via5 [expr {$via-0.31}] [expr {$yCvx-0.31}] [expr {$via+0.31}] [expr {$yCvx+0.31}]
horizontal metal5 $via $uCvxTrack $yCvx 0.62
cut 4 $uCvxTrack $yCvx
vertical metal4 $uCvxTrack $yCvx [expr {$yG + 0.29}]
cut 3 $uCvxTrack [expr {$yG + 0.15}]

# ---------------------------------------------------------------- ties
# Resistor guard rings and the VCX bottom plate to the row D tap
foreach u {-20.72 20.72} {
    vertical metal4 $u [expr {[ring RDP 1]+0.15}] [tap_y $yD]
    stack $u [expr {[ring RDP 1]+0.15}] 1 4
    stack $u [tap_y $yD] 1 4
}
vertical metal4 -20.72 [expr {$yCvx + $cVcx/2.0}] [expr {[ring RDP 1]+0.15}]
cut 4 -20.72 [expr {$yCvx + $cVcx/2.0}]

# ENH has no load inside the core
horizontal metal3 -44.0 -42.0 [expr {$yD - 4.0}]
tag ENH metal3 -43.0 [expr {$yD - 4.0}]

# ---------------------------------------------------------------- output
# The drawing is flattened before the GDS is written, so that Magic derives
# the implants and the thick-oxide marker over the whole cell rather than
# device by device.
select top cell
flatten dccii
load dccii
select top cell
file mkdir build/gds
gds write build/gds/dccii.gds
quit -noprompt
