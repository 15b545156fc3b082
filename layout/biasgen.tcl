# ============================================================================
# biasgen.tcl    drawn bias distribution from the kit's device generators
# ============================================================================

# ---------------------------------------------------------------- sizes
# One finger per device. The NMOS mirror is built from 2u/2u units (M0 and
# M1 two each, M3 one) and the PMOS mirror from 4u/2u units (M2 two, M4 one).
set wUnitN  2.0
set wUnitP  4.0
set lMirror 2.0
set lClamp  0.5
set pitch   3.5

source layout/lib/draw.tcl
open_cell biasgen_draw

# ---------------------------------------------------------------- straps
# via2 from the strip's metal2 to a metal3 pad, then via3 to metal4
proc drop {name i y} {
    set xi [strip $name $i]
    rect via2 [expr {$xi-0.1}] [expr {$y-0.2}] [expr {$xi+0.1}] [expr {$y+0.2}]
    cut 3 $xi $y
    return $xi
}

# M3 strap over the gate pad of a one-finger device, reaching from x0 to x1
proc gate {name x0 x1} {
    global mos
    set x [dict get $mos $name x]
    set y [expr {[top $name] + 0.075}]
    rect via2 [expr {$x-0.1}] $y [expr {$x+0.1}] [expr {$y+0.29}]
    if {[dict get $mos $name l] < 1.0} {
        rect metal2 [expr {$x-0.14}] $y [expr {$x+0.14}] [expr {$y+0.55}]
    }
    rect metal3 [expr {min($x0, $x-0.1)}] $y [expr {max($x1, $x+0.1)}] [expr {$y+0.29}]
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

# dummy MOS: gate, source and drain shorted in M1 and taken down to its tap
proc dummy {name} {
    global mos
    dict with mos $name {
        set half [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
        rect metal1 [expr {$x-$half}] [tap_y $y0] [expr {$x+$half}] [expr {$y0+$w+0.325}]
    }
}

# ---------------------------------------------------------------- floorplan
# NMOS row over the substrate tap at the bottom, PMOS row in one n-well over
# its tap at the top, and the five bias buses in metal3 between them. Every
# drain goes up or down to its bus in metal4.
set yN  2.0
set yP  10.5
set busY [dict create VBN 4.8 VCN 5.7 VCP 6.6 VBP 7.5 ENH 8.4]

proc bus {net} {
    global busY
    return [expr {[dict get $busY $net] + 0.2}]
}

# metal4 from y to the bus of net, with the via at the bus
proc riser {x y net} {
    vertical metal4 $x $y [bus $net]
    cut 3 $x [bus $net]
}

# ---------------------------------------------------------------- NMOS row
# Clamps and the IREF switch on the left, then the mirror D M0 M1 M3 M1 M0 D
# with every drain on the right-hand strip, then the VCN diode.
mos MCL1 nmos 1 $lClamp 1 2.5 $yN
mos MCL2 nmos 1 $lClamp 1 4.5 $yN
mos MSW  nmos 2 $lClamp 1 7.0 $yN

set xMirrorN 11.0
set orderN {DN0 M0A M1A M3 M1B M0B DN1}
for {set k 0} {$k < 7} {incr k} {
    mos [lindex $orderN $k] nmos $wUnitN $lMirror 1 [expr {$xMirrorN + $k*$pitch}] $yN
}
mos M5 nmos 0.5 $lMirror 1 35.5 $yN

tap p 0.8 37.2 $yN
tag VSS metal1 1.2 [tap_y $yN]

foreach name {MCL1 MCL2 M0A M1A M3 M1B M0B M5} {
    to_tap $name 0
}
dummy DN0
dummy DN1

# clamps: ENHB on their shared gate strap
riser [drop MCL1 1 [expr {$yN+0.5}]] [expr {$yN+0.5}] VBN
riser [drop MCL2 1 [expr {$yN+0.5}]] [expr {$yN+0.5}] VCN
gate MCL1 0.8 [dict get $mos MCL2 x]
gate MCL2 0.8 [dict get $mos MCL2 x]
tag ENHB metal3 1.0 [gate_y MCL1]

# IREF switch: source on VBN, drain down to the IREF pin, gate on ENH
set xEnh 5.75
riser [drop MSW 0 [expr {$yN+0.5}]] [expr {$yN+0.5}] VBN
set xIref [drop MSW 1 [expr {$yN+0.5}]]
vertical metal4 $xIref 0.0 [expr {$yN+0.5}]
tag IREF metal4 $xIref 0.3
gate MSW [expr {$xEnh-0.2}] [dict get $mos MSW x]
cut 3 $xEnh [gate_y MSW]
riser $xEnh [gate_y MSW] ENH

# mirror: one VBN gate strap, joined to the M0 drains where they cross it
gate M0A [expr {[strip M0A 0]+0.1}] [expr {[strip M0B 1]-0.1}]
foreach name {M1A M3 M1B M0B} {
    gate $name [dict get $mos $name x] [dict get $mos $name x]
}
foreach {name net} {M0A VBN M1A VBP M3 VCP M1B VBP M0B VBN} {
    riser [drop $name 1 [expr {$yN+0.5}]] [expr {$yN+0.5}] $net
}
foreach name {M0A M0B} {
    cut 3 [strip $name 1] [gate_y $name]
}

# VCN diode: the drain's strip is too short for a pad of its own, so the
# drain via and the gate via share one metal3 plate. Both strips' metal2 is
# run 0.35 um below the active to reach the metal2 area (M2.d).
set xD [strip M5 1]
set yM5 [expr {$yN + 0.05}]
foreach i {0 1} {
    set xi [strip M5 $i]
    rect metal2 [expr {$xi-0.1}] [expr {$yN-0.35}] [expr {$xi+0.1}] [expr {$yN+0.47}]
}
rect via2 [expr {$xD-0.1}] $yM5 [expr {$xD+0.1}] [expr {$yM5+0.4}]
rect via2 [expr {[dict get $mos M5 x]-0.1}] [expr {[top M5]+0.075}] [expr {[dict get $mos M5 x]+0.1}] [expr {[top M5]+0.365}]
rect metal3 [expr {[dict get $mos M5 x]-0.2}] $yM5 [expr {$xD+0.2}] [expr {[top M5]+0.365}]
cut 3 $xD [expr {$yM5+0.4}]
riser $xD [expr {$yM5+0.4}] VCN

# ---------------------------------------------------------------- PMOS row
# Clamps and the VCP diode on the left, then the mirror D M2 M4 M2 D, set
# half a pitch off the NMOS mirror so that no two risers share a column.
mos MCL3 pmos 1 $lClamp 1 2.5 $yP
mos MCL4 pmos 1 $lClamp 1 4.5 $yP
mos M6   pmos 1.5 $lMirror 1 9.5 $yP

set xMirrorP [expr {$xMirrorN + 5.25}]
set orderP {DP0 M2A M4 M2B DP1}
for {set k 0} {$k < 5} {incr k} {
    mos [lindex $orderP $k] pmos $wUnitP $lMirror 1 [expr {$xMirrorP + $k*$pitch}] $yP
}

rect nwell 0.6 [expr {$yP-1.9}] 32.6 [expr {$yP+$wUnitP+0.62}]
tap n 1.3 31.9 $yP
tag AVDD metal1 1.7 [tap_y $yP]

foreach name {MCL3 MCL4 M6 M2A M4 M2B} {
    to_tap $name 0
}
dummy DP0
dummy DP1

# clamps: ENH on their shared gate strap, down to its bus at the left edge
set xEnhP 1.0
riser [drop MCL3 1 [expr {$yP+0.5}]] [expr {$yP+0.5}] VBP
riser [drop MCL4 1 [expr {$yP+0.5}]] [expr {$yP+0.5}] VCP
gate MCL3 [expr {$xEnhP-0.2}] [dict get $mos MCL4 x]
gate MCL4 [expr {$xEnhP-0.2}] [dict get $mos MCL4 x]
cut 3 $xEnhP [gate_y MCL3]
riser $xEnhP [gate_y MCL3] ENH

# VCP diode
riser [drop M6 1 [expr {$yP+0.5}]] [expr {$yP+0.5}] VCP
gate M6 [dict get $mos M6 x] [dict get $mos M6 x]
cut 3 [dict get $mos M6 x] [gate_y M6]
riser [dict get $mos M6 x] [gate_y M6] VCP

# mirror: one VBP gate strap, joined to the first M2 drain's riser
gate M2A [expr {[strip M2A 0]+0.1}] [expr {[strip M2B 1]-0.1}]
foreach name {M4 M2B} {
    gate $name [dict get $mos $name x] [dict get $mos $name x]
}
foreach {name net} {M2A VBP M4 VCN M2B VBP} {
    riser [drop $name 1 [expr {$yP+0.5}]] [expr {$yP+0.5}] $net
}
vertical metal4 [strip M2A 1] [expr {$yP+0.5}] [gate_y M2A]
cut 3 [strip M2A 1] [gate_y M2A]

# ---------------------------------------------------------------- buses
# Each bus spans its risers, and its pin sits at the left end.
set reach [dict create \
    VBN [list [strip MCL1 1] [strip M0B 1]] \
    VCN [list [strip MCL2 1] [strip M5 1]] \
    VCP [list [strip MCL4 1] [strip M3 1]] \
    VBP [list [strip MCL3 1] [strip M2B 1]] \
    ENH [list $xEnhP $xEnh]]
dict for {net span} $reach {
    lassign $span x0 x1
    horizontal metal3 [expr {$x0-0.2}] [expr {$x1+0.2}] [bus $net]
    tag $net metal3 $x0 [bus $net]
}

# ---------------------------------------------------------------- output
# Flattened before writing, so that Magic derives the implants and the
# thick-oxide marker over the whole cell.
select top cell
flatten biasgen
load biasgen
select top cell
file mkdir build/gds
gds write build/gds/biasgen.gds
quit -noprompt
