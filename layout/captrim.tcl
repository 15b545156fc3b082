# ============================================================================
# captrim.tcl    drawn trim capacitor from the kit's device generators
# ============================================================================

# ---------------------------------------------------------------- sizes
# Capacitor sides from the schematic, and every switch finger 3 um by 1 um
set sideMain  53.49     ;# CM1 to CM4
set sideUnit  23.04     ;# CU1 to CU7
set wFinger   3.0
set lFinger   1.0

source layout/lib/draw.tcl
open_cell captrim_draw

# ---------------------------------------------------------------- straps
proc gate {name j} {
    return [expr {([strip $name $j] + [strip $name [expr {$j+1}]]) / 2.0}]
}

# M3 strap at height y over the listed strips of one or more devices
proc strap {pieces y} {
    set xs {}
    foreach {name strips} $pieces {
        foreach i $strips {
            set xi [strip $name $i]
            lappend xs $xi
            rect via2 [expr {$xi-0.1}] $y [expr {$xi+0.1}] [expr {$y+0.4}]
        }
    }
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs]-0.15}] $y [expr {[tcl::mathfunc::max {*}$xs]+0.15}] [expr {$y+0.4}]
}

# ---------------------------------------------------------------- floorplan
# Switch row at the bottom over its substrate tie, then the bottom-plate
# channel, the unit row and the main row. x = 0 is the centre of the units.
set ySwitch   3.0
set yTrunk2   8.5
set yTrunk1  10.0
set yUnit    12.0
set gapUnit   1.26
set gapRows   2.0
set gapMain   2.0

set plateUnit [expr {$sideUnit + 1.2}]
set plateMain [expr {$sideMain + 1.2}]
set pitchUnit [expr {$plateUnit + $gapUnit}]
set pitchMain [expr {$plateMain + $gapMain}]
set yUnitMid  [expr {$yUnit + $plateUnit/2.0}]
set yMain     [expr {$yUnit + $plateUnit + $gapRows}]
set yMainMid  [expr {$yMain + $plateMain/2.0}]

proc unit_x {k} {
    global pitchUnit
    return [expr {($k - 3) * $pitchUnit}]
}

proc main_x {k} {
    global pitchMain
    return [expr {($k - 1.5) * $pitchMain}]
}

# ---------------------------------------------------------------- main capacitor
# Top plates on CNODE, bottom plates on VSS and joined across the gaps. The
# generator stops at 30 um sides by default, which is its own limit and no
# rule of the kit, so the main squares raise it.
for {set k 0} {$k < 4} {incr k} {
    place CM[expr {$k+1}] [device cap_cmim w $sideMain l $sideMain wmax 60 lmax 60] [main_x $k] $yMainMid
}
for {set k 0} {$k < 3} {incr k} {
    set x [expr {([main_x $k] + [main_x [expr {$k+1}]]) / 2.0}]
    set half [expr {$gapMain/2.0 + 0.1}]
    rect metal5 [expr {$x-$half}] $yMain [expr {$x+$half}] [expr {$yMain+$plateMain}]
}

# ---------------------------------------------------------------- trim units
# Order 2 2 1 0 1 2 2 from the left, so every group is centred on x = 0.
# CU1 is bit 0, CU2 and CU3 bit 1, CU4 to CU7 bit 2.
set order {CU4 CU5 CU2 CU1 CU3 CU6 CU7}
for {set k 0} {$k < 7} {incr k} {
    place [lindex $order $k] [device cap_cmim w $sideUnit l $sideUnit] [unit_x $k] $yUnitMid
}

# ---------------------------------------------------------------- bottom plates
# The plates float at code 0, and their wiring counts at CNODE almost one for
# one, so the trunks stay short and narrow on metal5 and the risers on metal4.
set edgeUnit [expr {$plateUnit/2.0}]
set yInto [expr {$yUnit + 0.3}]

# B2: outer pairs bridged at the plates, trunk between the pairs
foreach side {-1 1} {
    set x [expr {$side * ([unit_x 5] + $pitchUnit/2.0)}]
    set half [expr {$gapUnit/2.0 + 0.1}]
    rect metal5 [expr {$x-$half}] [expr {$yUnitMid-1.0}] [expr {$x+$half}] [expr {$yUnitMid+1.0}]
}
set xStub2 [expr {[unit_x 5] - $edgeUnit + 0.62}]
horizontal metal5 [expr {-$xStub2-0.2}] [expr {$xStub2+0.2}] $yTrunk2
foreach side {-1 1} {
    vertical metal5 [expr {$side*$xStub2}] [expr {$yTrunk2-0.2}] $yInto
}

# B1: trunk between the inner edges of its two units
set xStub1 [expr {[unit_x 4] - $edgeUnit + 0.62}]
horizontal metal5 [expr {-$xStub1-0.2}] [expr {$xStub1+0.2}] $yTrunk1
foreach side {-1 1} {
    vertical metal5 [expr {$side*$xStub1}] [expr {$yTrunk1-0.2}] $yInto
}

# ---------------------------------------------------------------- switches
# Each pair: MS with the plate on its odd strips, so every plate-side drain is
# shared by two fingers, and MSB from the middle node to VSS. Entries are
# bit, fingers, x of MS, x of MSB, x of the gate riser, and the strips of the
# middle node and of VSS on MSB.
set pairs {
    2 4 -22.0 -14.0 -27.0 {1 3} {0 2 4}
    0 1   0.0   4.0  -4.0 {0}   {1}
    1 2  11.0  16.5   7.5 {1}   {0 2}
}
set yPlate  [expr {$ySwitch + 0.6}]
set yMiddle [expr {$ySwitch + 1.8}]
set yGate   [expr {$ySwitch + $wFinger + 0.075}]
set yTap    [expr {$ySwitch - 0.9}]
set riser [dict create]

foreach {bit nf xa xb xGate middle grounded} $pairs {
    set a MS$bit
    set b MS${bit}B
    mos $a nmos $wFinger $lFinger $nf $xa $ySwitch
    mos $b nmos $wFinger $lFinger $nf $xb $ySwitch

    set even {}; set odd {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2} {lappend odd $i} else {lappend even $i}
    }

    # plate node and middle node
    strap [list $a $odd] $yPlate
    strap [list $a $even $b $middle] $yMiddle
    set xRiser [strip $a [lindex $odd 0]]
    cut 3 $xRiser [expr {$yPlate+0.2}]
    dict set riser $bit $xRiser

    # sources to the tie
    foreach i $grounded {
        set xi [strip $b $i]
        rect metal1 [expr {$xi-0.15}] [expr {$yTap}] [expr {$xi+0.15}] [expr {$ySwitch+0.2}]
    }

    # gates of both devices to the riser, riser down to the cell edge
    set xs {}
    foreach name [list $a $b] {
        for {set j 0} {$j < $nf} {incr j} {
            set xj [gate $name $j]
            lappend xs $xj
            rect via2 [expr {$xj-0.1}] $yGate [expr {$xj+0.1}] [expr {$yGate+0.29}]
        }
    }
    set lo [expr {min([tcl::mathfunc::min {*}$xs]-0.15, $xGate-0.2)}]
    set hi [expr {max([tcl::mathfunc::max {*}$xs]+0.15, $xGate+0.2)}]
    rect metal3 $lo $yGate $hi [expr {$yGate+0.29}]
    vertical metal3 $xGate 0 [expr {$yGate+0.29}]
    tag T$bit metal3 $xGate 0.3
}

# plate risers on metal4 under the trunks
set x0 [dict get $riser 0]
vertical metal4 $x0 $yPlate [expr {$yUnit-0.4}]
cut 4 $x0 [expr {$yUnit-0.6}]
vertical metal5 $x0 [expr {$yUnit-1.0}] $yInto 0.6
foreach {bit y} [list 1 $yTrunk1 2 $yTrunk2] {
    set x [dict get $riser $bit]
    vertical metal4 $x $yPlate [expr {$y+0.2}]
    cut 4 $x $y
}

# ---------------------------------------------------------------- substrate tie
# One tie across the cell under the switch row, taken up to the main bottom
# plates at both ends
set xTie [expr {[main_x 3] + $plateMain/2.0 + 0.8}]
rect hvpsd [expr {-$xTie-1.0}] [expr {$ySwitch-1.2}] [expr {$xTie+1.0}] [expr {$ySwitch-0.6}]
rect hvpsc [expr {-$xTie-0.85}] [expr {$ySwitch-1.05}] [expr {$xTie+0.85}] [expr {$ySwitch-0.75}]
rect metal1 [expr {-$xTie-0.9}] [expr {$ySwitch-1.1}] [expr {$xTie+0.9}] [expr {$ySwitch-0.7}]
tag VSS metal1 [expr {-$xTie+2.0}] $yTap
foreach side {-1 1} {
    set x [expr {$side * $xTie}]
    stack $x $yTap 1 5
    rect metal5 [expr {$x-1.0}] [expr {$yTap-0.2}] [expr {$x+1.0}] [expr {$yMain+2.0}]
}

# ---------------------------------------------------------------- top plates
# CNODE on TopMetal1, bridged across every gap between top plates
set topUnit [expr {$plateUnit/2.0 - 0.8}]
set topMain [expr {$plateMain/2.0 - 0.8}]
for {set k 0} {$k < 6} {incr k} {
    rect metal6 [expr {[unit_x $k]+$topUnit-0.5}] [expr {$yUnitMid-1.0}] \
                [expr {[unit_x [expr {$k+1}]]-$topUnit+0.5}] [expr {$yUnitMid+1.0}]
}
for {set k 0} {$k < 3} {incr k} {
    rect metal6 [expr {[main_x $k]+$topMain-0.5}] [expr {$yMainMid-1.0}] \
                [expr {[main_x [expr {$k+1}]]-$topMain+0.5}] [expr {$yMainMid+1.0}]
}
foreach k {0 2 4 6} {
    set x [unit_x $k]
    rect metal6 [expr {$x-1.0}] [expr {$yUnitMid+$topUnit-0.5}] [expr {$x+1.0}] [expr {$yMain+0.8+0.5}]
}
tag CNODE metal6 0.0 $yMainMid

# ---------------------------------------------------------------- output
# Flattened before writing, so that Magic derives the implants and the
# thick-oxide marker over the whole cell
select top cell
flatten captrim
load captrim
select top cell
file mkdir build/gds
gds write build/gds/captrim.gds
quit -noprompt
