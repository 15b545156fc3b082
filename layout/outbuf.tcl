# ============================================================================
# outbuf.tcl    drawn output buffer from the kit's device generators
# ============================================================================

source layout/lib/draw.tcl
open_cell outbuf_draw

# ---------------------------------------------------------------- wiring
# Every net runs on one M3 track in each channel it reaches. Drains leave
# their strips on M2 towards the channel under the row, gates leave their
# pads on M2 towards the channel over it, and M4 trunks join a net's tracks.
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

# M2 from strip i down to the net's track
proc drain {name i channel net} {
    set xi [strip $name $i]
    set y [track_y $channel $net]
    set y0 [bottom $name]
    rect metal1 [expr {$xi-0.15}] [expr {$y0-0.45}] [expr {$xi+0.15}] [expr {$y0+0.15}]
    rect metal2 [expr {$xi-0.1}] [expr {$y-0.2}] [expr {$xi+0.1}] [expr {$y0+0.3}]
    rect via2 [expr {$xi-0.1}] [expr {$y-0.2}] [expr {$xi+0.1}] [expr {$y+0.2}]
    reach $channel $net $xi
}

# M1 from the listed strips down into the tap strip under the device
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

# even strips to one list, odd strips to the other
proc strips {name parity} {
    global mos
    set list {}
    for {set i $parity} {$i <= [dict get $mos $name nf]} {incr i 2} {
        lappend list $i
    }
    return $list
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
# NMOS row over its substrate tap, PMOS row over its well taps, and four
# channels under, between and over them. The follower stands in its own
# well at the right, beside the shunt and over RBREAK, to keep the shunt
# loop short.
set yN       6.5
set yP      18.5
set pitch    0.8
set gap      1.2
set xStart   4.0
set wellGap  3.0

set channels {
    bottom    {TOPBIAS FEEDFOOT SINKFOOT MIRROR OUT}
    gates_n   {RELH VBN RELHB MIRROR}
    drains_p  {TOPBIAS OUT SENSE}
    gates_p   {RELH TOPBIAS Z}
}
set yStart [dict create \
    bottom    [expr {$yN - 2.0}] \
    gates_n   [expr {$yN + 4.0 + 1.0}] \
    drains_p  [expr {$yN + 4.0 + 1.0 + 4*$pitch + 0.2}] \
    gates_p   [expr {$yP + 5.0 + 1.0}]]
dict for {channel nets} $channels {
    set y [dict get $yStart $channel]
    set step [expr {$channel eq "bottom" ? -$pitch : $pitch}]
    foreach net $nets {
        track $channel $net $y
        set y [expr {$y + $step}]
    }
}

# ---------------------------------------------------------------- rows
set rowN {
    MFEEDSW  nmos 1.0  0.5  1
    MFEED    nmos 1.0  2.0  1
    MSINKSW  nmos 4.0  0.5  1
    MSINK    nmos 4.0  2.0  4
    MCLAMPM  nmos 1.0  0.5  1
    MPULL    nmos 2.0  0.5  1
    MDIODE   nmos 2.0  0.5  1
    MSHUNT   nmos 2.0  0.5  4
}
set rowP {
    MCLAMPT     pmos 1.0  0.5  1
    MTOPDIODE   pmos 5.0  0.5  1
    MTOP        pmos 5.0  0.5  23
}

proc place_row {row gap left y0} {
    set x $left
    foreach {name type w l nf} $row {
        set half [expr {$nf*($l + 0.38)/2.0 + 0.15}]
        mos $name $type $w $l $nf [expr {$x + $half}] $y0
        set x [expr {$x + 2*$half + $gap}]
    }
    return [expr {$x - $gap}]
}

set xEndN [place_row $rowN $gap $xStart $yN]
set xEndP [place_row $rowP $gap $xStart $yP]

# RBREAK beside the shunt. It stands 3.2 um clear of the row, because at
# 2.2 um its ring came 0.27 um from the thick-oxide marker that Magic
# derives over the tie strip (TGO.b).
set xRes  [expr {$xEndN + 3.2}]
set ycRes [expr {$yN + 2.1}]
place RBREAK [device rppd w 1.0 l 4.0 nx 1 bar 0] $xRes $ycRes
set yHeadTop    [expr {$ycRes + 2.24}]
set yHeadBottom [expr {$ycRes - 2.24}]
foreach y [list $yHeadTop $yHeadBottom] {
    rect metal2 [expr {$xRes-0.15}] [expr {$y-0.3}] [expr {$xRes+0.15}] [expr {$y+0.3}]
}

# follower over RBREAK, clear of the AVDD well
set widthFollow [expr {8*(0.45 + 0.38) + 0.3}]
set xFollow [expr {max(([dict get $mos MSHUNT x] + $xRes)/2.0, \
    $xEndP + 1.2 + $wellGap + 1.2 + $widthFollow/2.0)}]
mos MFOLLOW pmos 5.0 0.45 8 $xFollow $yP
set xFollowLeft  [expr {$xFollow - $widthFollow/2.0}]
set xFollowRight [expr {$xFollow + $widthFollow/2.0}]
set xRight [expr {max($xRes + 1.6, $xFollowRight + 1.2)}]

# ---------------------------------------------------------------- ties
tap p [expr {$xStart-0.5}] [expr {$xEndN+0.5}] $yN
rect nwell [expr {$xStart-1.2}] [expr {$yP-1.9}] [expr {$xEndP+1.2}] [expr {$yP+5.62}]
tap n [expr {$xStart-0.5}] [expr {$xEndP+0.5}] $yP
rect nwell [expr {$xFollowLeft-1.2}] [expr {$yP-1.9}] [expr {$xFollowRight+1.2}] [expr {$yP+5.62}]
tap n [expr {$xFollowLeft-0.5}] [expr {$xFollowRight+0.5}] $yP
tag VSS  metal1 [expr {$xStart}] [tap_y $yN]
tag AVDD metal1 [expr {$xStart}] [tap_y $yP]

# ---------------------------------------------------------------- top source
to_tap MCLAMPT 0
drain MCLAMPT 1 drains_p TOPBIAS
gate  MCLAMPT gates_p RELH

to_tap MTOPDIODE 0
drain MTOPDIODE 1 drains_p TOPBIAS
gate  MTOPDIODE gates_p TOPBIAS

to_tap MTOP [strips MTOP 0]
foreach i [strips MTOP 1] {
    drain MTOP $i drains_p OUT
}
gate MTOP gates_p TOPBIAS

# ---------------------------------------------------------------- feed
to_tap MFEEDSW 0
drain MFEEDSW 1 bottom FEEDFOOT
gate  MFEEDSW gates_n RELH

drain MFEED 0 bottom FEEDFOOT
drain MFEED 1 bottom TOPBIAS
gate  MFEED gates_n VBN

# ---------------------------------------------------------------- sink
to_tap MSINKSW 0
drain MSINKSW 1 bottom SINKFOOT
gate  MSINKSW gates_n RELH

foreach i [strips MSINK 0] {
    drain MSINK $i bottom SINKFOOT
}
foreach i [strips MSINK 1] {
    drain MSINK $i bottom MIRROR
}
gate MSINK gates_n VBN

# ---------------------------------------------------------------- clamp and pull-down
to_tap MCLAMPM 0
drain MCLAMPM 1 bottom MIRROR
gate  MCLAMPM gates_n RELHB

to_tap MPULL 0
drain MPULL 1 bottom OUT
gate  MPULL gates_n RELHB

# ---------------------------------------------------------------- follower and shunt loop
to_tap MFOLLOW [strips MFOLLOW 0]
drain MFOLLOW 0 drains_p OUT
foreach i [strips MFOLLOW 1] {
    drain MFOLLOW $i drains_p SENSE
}
gate MFOLLOW gates_p Z

to_tap MDIODE 0
drain MDIODE 1 bottom MIRROR
gate  MDIODE gates_n MIRROR

to_tap MSHUNT [strips MSHUNT 0]
foreach i [strips MSHUNT 1] {
    drain MSHUNT $i bottom OUT
}
gate MSHUNT gates_n MIRROR

set ySense [track_y drains_p SENSE]
rect metal2 [expr {$xRes-0.1}] $yHeadTop [expr {$xRes+0.1}] [expr {$ySense+0.2}]
rect via2 [expr {$xRes-0.1}] [expr {$ySense-0.2}] [expr {$xRes+0.1}] [expr {$ySense+0.2}]
reach drains_p SENSE $xRes

set yMirror [track_y bottom MIRROR]
rect metal2 [expr {$xRes-0.1}] [expr {$yMirror-0.2}] [expr {$xRes+0.1}] $yHeadBottom
rect via2 [expr {$xRes-0.1}] [expr {$yMirror-0.2}] [expr {$xRes+0.1}] [expr {$yMirror+0.2}]
reach bottom MIRROR $xRes

# ---------------------------------------------------------------- trunks and pins
# The OUT and MIRROR trunks stand on the shunt and its diode, under the
# follower.
route [dict create \
    TOPBIAS [dict get $mos MFEED x] \
    RELH    [expr {[dict get $mos MCLAMPT x] - 1.0}] \
    MIRROR  [dict get $mos MDIODE x] \
    OUT     [dict get $mos MSHUNT x]]

tag Z     metal3 [expr {$xFollow}] [track_y gates_p Z]
tag OUT   metal3 [dict get $mos MSHUNT x] [track_y drains_p OUT]
tag VBN   metal3 [dict get $mos MFEED x] [track_y gates_n VBN]
tag RELH  metal3 [dict get $mos MFEEDSW x] [track_y gates_n RELH]
tag RELHB metal3 [dict get $mos MCLAMPM x] [track_y gates_n RELHB]

# unused bias pins on stubs
set yStub [expr {$yN - 2.0}]
foreach net {VCN VBP VCP} {
    horizontal metal3 0.5 1.5 $yStub
    tag $net metal3 1.0 $yStub
    set yStub [expr {$yStub - $pitch}]
}

# ---------------------------------------------------------------- output
# Flattened before writing, so that Magic derives the implants and the
# thick-oxide marker over the whole cell.
select top cell
flatten outbuf
load outbuf
select top cell
file mkdir build/gds
gds write build/gds/outbuf.gds
quit -noprompt
