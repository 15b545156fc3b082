# ============================================================================
# lvshift.tcl    drawn level shifter from the kit's device generators
# ============================================================================

source layout/lib/draw.tcl
open_cell lvshift_draw

# ---------------------------------------------------------------- thin-oxide devices
# The generators place like the thick ones, with the same strip pitch. Their
# gate pads are left on M1, since at 0.13 um the pad's M2 comes within
# 0.12 um of the strips' M2 (M2.b).
proc thin {name type w l x y0} {
    global mos
    set def [device sg13_lv_$type w $w l $l nf 1 topc 1 botc 0 viagate 0]
    place $name $def $x [expr {$y0 + $w/2.0 + 0.095}]
    dict set mos $name [dict create x $x y0 $y0 w $w l $l nf 1]
}

# thin-oxide tap strip, as tap
proc thin_tap {kind xa xb y0} {
    set x0 [expr {min($xa, $xb)}]
    set x1 [expr {max($xa, $xb)}]
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x0 [expr {$y0-1.2}] $x1 [expr {$y0-0.6}]
    rect $cont [expr {$x0+0.15}] [expr {$y0-1.05}] [expr {$x1-0.15}] [expr {$y0-0.75}]
    rect metal1 [expr {$x0+0.1}] [expr {$y0-1.1}] [expr {$x1-0.1}] [expr {$y0-0.7}]
}

# thin-oxide gate: M1 up from the pad to a via1, then M2 to the net's track
proc thin_gate {name channel net} {
    set xj [expr {([strip $name 0] + [strip $name 1]) / 2.0}]
    set y [track_y $channel $net]
    set yVia [expr {[top $name] + 0.9}]
    vertical metal1 $xj [expr {[top $name]+0.2}] $yVia 0.2
    cut 1 $xj $yVia
    rect metal2 [expr {$xj-0.1}] $yVia [expr {$xj+0.1}] [expr {$y+0.2}]
    rect via2 [expr {$xj-0.1}] [expr {$y-0.2}] [expr {$xj+0.1}] [expr {$y+0.2}]
    reach $channel $net $xj
}

# ---------------------------------------------------------------- wiring
# Every net runs on one M3 track in each channel it reaches. Drains and
# sources leave their strips on M2 towards the channel under the row, gates
# leave their pads on M2 towards the channel over it, and M4 trunks join a
# net's tracks.
set tracks [dict create]

proc track {channel net y} {
    global tracks
    dict set tracks $channel $net [dict create y $y xs {}]
}

proc track_y {channel net} {
    global tracks
    dict get $tracks $channel $net y
}

proc reach {channel net x} {
    global tracks
    dict with tracks $channel $net {lappend xs $x}
}

# M2 from strip i down to the net's track. The strip's M1 is lengthened
# too, for its area on the narrow devices (M1.d).
proc drain {name i channel net} {
    set xi [strip $name $i]
    set y [track_y $channel $net]
    set y0 [bottom $name]
    rect metal1 [expr {$xi-0.15}] [expr {$y0-0.45}] [expr {$xi+0.15}] [expr {$y0+0.15}]
    rect metal2 [expr {$xi-0.1}] [expr {$y-0.2}] [expr {$xi+0.1}] [expr {[bottom $name]+0.3}]
    rect via2 [expr {$xi-0.1}] [expr {$y-0.2}] [expr {$xi+0.1}] [expr {$y+0.2}]
    reach $channel $net $xi
}

# M1 from the listed strips down into the tap strip under the device. The
# strip's M2 is lengthened for its area on the narrow devices (M2.d).
proc to_tap {name strips} {
    set y0 [bottom $name]
    foreach i $strips {
        set xi [strip $name $i]
        rect metal1 [expr {$xi-0.15}] [expr {$y0-0.9}] [expr {$xi+0.15}] [expr {$y0+0.2}]
        rect metal2 [expr {$xi-0.1}] [expr {$y0-0.6}] [expr {$xi+0.1}] [expr {$y0+0.3}]
    }
}

# M2 from every gate pad up to the net's track
proc gate {name channel net} {
    global mos
    set y [track_y $channel $net]
    set nf [dict get $mos $name nf]
    for {set j 0} {$j < $nf} {incr j} {
        set xj [expr {([strip $name $j] + [strip $name [expr {$j+1}]]) / 2.0}]
        rect metal2 [expr {$xj-0.1}] [expr {[top $name]+0.075}] [expr {$xj+0.1}] [expr {$y+0.2}]
        rect via2 [expr {$xj-0.1}] [expr {$y-0.2}] [expr {$xj+0.1}] [expr {$y+0.2}]
        reach $channel $net $xj
    }
}

# M3 tracks over their reach, and M4 trunks at the given x through them
proc route {trunks} {
    global tracks
    dict for {channel nets} $tracks {
        dict for {net line} $nets {
            set xs [dict get $line xs]
            if {[dict exists $trunks $net]} {
                lappend xs [dict get $trunks $net]
            }
            if {[llength $xs] == 0} continue
            set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            horizontal metal3 $lo $hi [dict get $line y]
        }
    }
    dict for {net x} $trunks {
        set ys {}
        dict for {channel nets} $tracks {
            if {[dict exists $nets $net]} {
                set y [dict get $nets $net y]
                lappend ys $y
                cut 3 $x $y
            }
        }
        vertical metal4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] 0.3
    }
}

# ---------------------------------------------------------------- floorplan
# NMOS row over its substrate tap, PMOS row over its well tap in the AVDD
# well, and the four channels under, between and over them. The thin-oxide
# inverter stands apart at the left in its own DVDD well, far enough from
# the thick devices that the derived thick-oxide marker stays clear of it.
set yN       8.0
set yP      24.2
set pitch    0.8
set gap      1.2
set xThin    1.5
set xThick   7.5

set channels {
    bottom    {INB XB X OUT OUTB XBDLY XDLY}
    gates_n   {IN INB XB X OUT OUTB}
    drains_p  {INB XB X OUT OUTB XBDLY XDLY BXB BX}
    gates_p   {IN XB X OUT OUTB XBDLY XDLY}
}
set yStart [dict create \
    bottom    [expr {$yN - 2.0}] \
    gates_n   [expr {$yN + 2.0 + 1.0}] \
    drains_p  [expr {$yN + 2.0 + 1.0 + 6*$pitch + 0.2}] \
    gates_p   [expr {$yP + 3.0 + 1.0}]]
dict for {channel nets} $channels {
    set y [dict get $yStart $channel]
    set step [expr {$channel eq "bottom" ? -$pitch : $pitch}]
    foreach net $nets {
        track $channel $net $y
        set y [expr {$y + $step}]
    }
}

# ---------------------------------------------------------------- thick rows
# Each row is mirrored about the axis: MP1 against MP2, MN1 against MN2,
# the XB boost pair against the X boost pair, and the inverters likewise.
# MK takes the axis itself.
set rowN {
    MN5 nmos 0.3  2.0  1
    MN3 nmos 1.5  0.45 1
    MN1 nmos 2.0  0.45 2
    MK  nmos 0.5  1.0  1
    MN2 nmos 2.0  0.45 2
    MN4 nmos 2.0  0.45 1
    MN6 nmos 0.3  2.0  1
}
set rowP {
    MP5 pmos 0.3  2.0  1
    MP3 pmos 1.0  0.45 1
    MB1 pmos 2.0  0.45 1
    MB2 pmos 2.0  0.45 1
    MP1 pmos 0.5  2.0  1
    MP2 pmos 0.5  2.0  1
    MB4 pmos 3.0  0.45 1
    MB3 pmos 3.0  0.45 1
    MP4 pmos 1.5  0.45 1
    MP6 pmos 0.3  2.0  1
}

proc row_width {row gap} {
    set width [expr {-$gap}]
    foreach {name type w l nf} $row {
        set width [expr {$width + $nf*($l + 0.38) + 0.3 + $gap}]
    }
    return $width
}

set widthN [row_width $rowN $gap]
set widthP [row_width $rowP $gap]
set axis [expr {$xThick + max($widthN, $widthP) / 2.0}]

proc place_row {row gap left y0} {
    set x $left
    foreach {name type w l nf} $row {
        set half [expr {$nf*($l + 0.38)/2.0 + 0.15}]
        mos $name $type $w $l $nf [expr {$x + $half}] $y0
        set x [expr {$x + 2*$half + $gap}]
    }
}

place_row $rowN $gap [expr {$axis - $widthN/2.0}] $yN
place_row $rowP $gap [expr {$axis - $widthP/2.0}] $yP
set xLeft  [expr {$axis - max($widthN, $widthP)/2.0}]
set xRight [expr {$axis + max($widthN, $widthP)/2.0}]

# ---------------------------------------------------------------- ties
tap p [expr {$xLeft-0.5}] [expr {$xRight+0.5}] $yN
rect nwell [expr {$xLeft-1.2}] [expr {$yP-1.9}] [expr {$xRight+1.2}] [expr {$yP+3.62}]
tap n [expr {$xLeft-0.5}] [expr {$xRight+0.5}] $yP
tag VSS  metal1 [expr {$xRight}] [tap_y $yN]
tag AVDD metal1 [expr {$xRight}] [tap_y $yP]

# ---------------------------------------------------------------- inverter on DVDD
thin MI2 nmos 0.5 0.13 $xThin $yN
thin MI1 pmos 1.0 0.13 $xThin $yP
thin_tap p [expr {$xThin-1.0}] [expr {$xThin+1.0}] $yN
rect nwell [expr {$xThin-1.7}] [expr {$yP-1.9}] [expr {$xThin+1.7}] [expr {$yP+1.62}]
thin_tap n [expr {$xThin-1.0}] [expr {$xThin+1.0}] $yP
rect metal1 [expr {$xThin+0.9}] [expr {[tap_y $yN]-0.2}] [expr {$xLeft}] [expr {[tap_y $yN]+0.2}]
tag DVDD metal1 [expr {$xThin-0.6}] [tap_y $yP]

to_tap MI2 0
drain MI2 1 bottom INB
thin_gate MI2 gates_n IN
to_tap MI1 0
drain MI1 1 drains_p INB
thin_gate MI1 gates_p IN

# ---------------------------------------------------------------- latch
to_tap MN1 {0 2}
drain MN1 1 bottom XB
gate  MN1 gates_n IN
to_tap MN2 {0 2}
drain MN2 1 bottom X
gate  MN2 gates_n INB

to_tap MP1 0
drain MP1 1 drains_p XB
gate  MP1 gates_p X
to_tap MP2 1
drain MP2 0 drains_p X
gate  MP2 gates_p XB

to_tap MK 1
drain MK 0 bottom X
gate  MK gates_n XB

# ---------------------------------------------------------------- boost pairs
to_tap MB1 0
drain MB1 1 drains_p BXB
gate  MB1 gates_p X
drain MB2 0 drains_p BXB
drain MB2 1 drains_p XB
gate  MB2 gates_p XBDLY

to_tap MB3 1
drain MB3 0 drains_p BX
gate  MB3 gates_p XB
drain MB4 1 drains_p BX
drain MB4 0 drains_p X
gate  MB4 gates_p XDLY

# ---------------------------------------------------------------- output inverters and delay copies
to_tap MN3 0
drain MN3 1 bottom OUT
gate  MN3 gates_n XB
to_tap MP3 0
drain MP3 1 drains_p OUT
gate  MP3 gates_p XB

to_tap MN4 1
drain MN4 0 bottom OUTB
gate  MN4 gates_n X
to_tap MP4 1
drain MP4 0 drains_p OUTB
gate  MP4 gates_p X

to_tap MN5 0
drain MN5 1 bottom XBDLY
gate  MN5 gates_n OUT
to_tap MP5 0
drain MP5 1 drains_p XBDLY
gate  MP5 gates_p OUT

to_tap MN6 1
drain MN6 0 bottom XDLY
gate  MN6 gates_n OUTB
to_tap MP6 1
drain MP6 0 drains_p XDLY
gate  MP6 gates_p OUTB

# ---------------------------------------------------------------- trunks and pins
# The latch trunks sit on the pull-downs, mirrored, and the input trunks in
# the gap beside the inverter.
set xGap [expr {($xThin + $xLeft) / 2.0}]
route [dict create \
    IN    [expr {$xGap - 0.8}] \
    INB   [expr {$xGap + 0.8}] \
    XB    [dict get $mos MN1 x] \
    X     [dict get $mos MN2 x] \
    OUT   [dict get $mos MN3 x] \
    OUTB  [dict get $mos MN4 x] \
    XBDLY [dict get $mos MN5 x] \
    XDLY  [dict get $mos MN6 x]]

tag IN   metal3 [expr {$xGap - 0.8}] [track_y gates_n IN]
tag OUT  metal3 [dict get $mos MN3 x] [track_y gates_p OUT]
tag OUTB metal3 [dict get $mos MN4 x] [track_y gates_p OUTB]

# ---------------------------------------------------------------- output
# Flattened before writing, so that Magic derives the implants and the
# thick-oxide marker over the whole cell.
select top cell
flatten lvshift
load lvshift
select top cell
file mkdir build/gds
gds write build/gds/lvshift.gds
quit -noprompt
