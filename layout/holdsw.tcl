# ============================================================================
# holdsw.tcl    drawn hold switch from the kit's device generators
# ============================================================================

# ---------------------------------------------------------------- sizes
# Finger width and counts from the schematic (MN 20u in 4, MP 40u in 8)
set wFinger 5.0
set lGate   0.45
set nfN     4
set nfP     8

source layout/lib/draw.tcl
open_cell holdsw_draw

# ---------------------------------------------------------------- straps
# every second strip from the first
proc every_other {nf first} {
    set strips {}
    for {set i $first} {$i <= $nf} {incr i 2} {
        lappend strips $i
    }
    return $strips
}

# via2 cuts at height y on the listed strips, under an M3 strap
proc cuts {name strips y} {
    foreach i $strips {
        set xi [strip $name $i]
        rect via2 [expr {$xi-0.1}] $y [expr {$xi+0.1}] [expr {$y+0.4}]
    }
}

# M3 strap over the gate pads, reaching from x0 to x1. Each pad's metal2 is
# kept to the generator's width and made taller for its area (M2.d), since
# a wider pad comes within 0.21 um of the strip corners at this pitch (M2.b).
proc gates {name x0 x1} {
    global mos
    set y [expr {[top $name] + 0.075}]
    set nf [dict get $mos $name nf]
    for {set j 0} {$j < $nf} {incr j} {
        set xj [expr {([strip $name $j] + [strip $name [expr {$j+1}]]) / 2.0}]
        rect via2 [expr {$xj-0.1}] $y [expr {$xj+0.1}] [expr {$y+0.29}]
        rect metal2 [expr {$xj-0.115}] $y [expr {$xj+0.115}] [expr {$y+0.66}]
    }
    rect metal3 $x0 $y $x1 [expr {$y+0.29}]
}

# ---------------------------------------------------------------- floorplan
# One row: MN over its substrate tap on the left, MP in its own well over
# the well tap on the right. The taps run along the bottom edge, which is
# the VSS side in the macro.
set y0    2.0
set xN    2.5
set xP    11.0
set wellP 4.2

# ---------------------------------------------------------------- devices
mos MN nmos $wFinger $lGate $nfN $xN $y0
mos MP pmos $wFinger $lGate $nfP $xP $y0

tap p [expr {$xN-2.0}] [expr {$xN+2.0}] $y0
rect nwell [expr {$xP-$wellP}] [expr {$y0-1.9}] [expr {$xP+$wellP}] [expr {$y0+$wFinger+0.62}]
tap n [expr {$xP-$wellP+0.7}] [expr {$xP+$wellP-0.7}] $y0
tag VSS  metal1 [expr {$xN-1.5}] [expr {$y0-0.9}]
tag AVDD metal1 [expr {$xP-3.0}] [expr {$y0-0.9}]

# ---------------------------------------------------------------- channel terminals
# CNODE takes the inner strips, each shared by two fingers, and CAP the
# outer ones, so the held node carries the least drain junction. CAP leaves
# at the left edge and CNODE at the right.
set yCap   [expr {$y0 + 1.0}]
set yCnode [expr {$y0 + 3.6}]
set xLeft  0.0
set xRight [expr {$xP + $wellP}]
cuts MN [every_other $nfN 0] $yCap
cuts MP [every_other $nfP 0] $yCap
cuts MN [every_other $nfN 1] $yCnode
cuts MP [every_other $nfP 1] $yCnode
rect metal3 $xLeft $yCap [expr {[strip MP $nfP]+0.1}] [expr {$yCap+0.4}]
rect metal3 [expr {[strip MN 1]-0.1}] $yCnode $xRight [expr {$yCnode+0.4}]
tag CAP   metal3 [expr {$xLeft+0.3}]  [expr {$yCap+0.2}]
tag CNODE metal3 [expr {$xRight-0.3}] [expr {$yCnode+0.2}]

# ---------------------------------------------------------------- gates
gates MN [expr {[strip MN 0]+0.1}] [expr {[strip MN $nfN]-0.1}]
gates MP [expr {[strip MP 0]+0.1}] [expr {[strip MP $nfP]-0.1}]
set yGate [expr {[top MN] + 0.22}]
tag ONH  metal3 $xN $yGate
tag ONHB metal3 $xP $yGate

# ---------------------------------------------------------------- output
# Flattened before writing, so that Magic derives the implants and the
# thick-oxide marker over the whole cell.
select top cell
flatten holdsw
load holdsw
select top cell
file mkdir build/gds
gds write build/gds/holdsw.gds
quit -noprompt
