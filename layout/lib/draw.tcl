# ============================================================================
# draw.tcl    painting and device procedures of the drawn cells
# ============================================================================

# empty top cell NAME at the origin, in microns, with DRC off while drawing
proc open_cell {name} {
    drc off
    units microns
    snap internal
    load $name
    select top cell
    box values 0 0 0 0
}

# ---------------------------------------------------------------- painting
proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
    paint $layer
}

# one cut of via1..via4, with metal pads on both sides
proc cut {level x y} {
    set via [lindex {- via1 via2 via3 via4} $level]
    set below [lindex {- metal1 metal2 metal3 metal4} $level]
    set above [lindex {- metal2 metal3 metal4 metal5} $level]
    rect $below [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect $above [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect $via [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}

# stacked cuts from metal lo up to metal hi
proc stack {x y lo hi} {
    for {set level $lo} {$level < $hi} {incr level} {
        cut $level $x $y
    }
}

proc horizontal {layer x0 x1 y {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y-$half}] $x1 [expr {$y+$half}]
}

proc vertical {layer x y0 y1 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x-$half}] $y0 [expr {$x+$half}] $y1
}

proc tag {text layer x y} {
    box values [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    label $text c $layer
}

# ---------------------------------------------------------------- devices
# Each generator cell is drawn once, then placed by its origin.
set made [dict create]

proc device {generator args} {
    global made
    set key [list $generator {*}$args]
    if {![dict exists $made $key]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$generator scratch {*}$args doports 0
        select cell scratch
        dict set made $key [instance list celldef]
        delete
    }
    return [dict get $made $key]
}

proc place {name def x y} {
    getcell $def child 0 0 parent $x $y
    identify $name
}

# MOS geometry (topc 1, botc 0): active from y0 to y0+w, strips at a pitch
# of l+0.38, gate pads above the active.
set mos [dict create]

proc mos {name type w l nf x y0 args} {
    global mos
    set def [device sg13_hv_$type w $w l $l nf $nf topc 1 botc 0 {*}$args]
    place $name $def $x [expr {$y0 + $w/2.0 + 0.095}]
    dict set mos $name [dict create x $x y0 $y0 w $w l $l nf $nf]
}

proc strip {name i} {
    global mos
    dict with mos $name {
        return [expr {$x + ($i - $nf/2.0) * ($l + 0.38)}]
    }
}

proc top {name} {
    global mos
    dict with mos $name {return [expr {$y0 + $w}]}
}

proc bottom {name} {
    global mos
    dict get $mos $name y0
}

# tap strip 0.6 um under a device row whose active starts at y0
proc tap {kind xa xb y0} {
    set x0 [expr {min($xa, $xb)}]
    set x1 [expr {max($xa, $xb)}]
    set diff [expr {$kind eq "n" ? "hvnsd" : "hvpsd"}]
    set cont [expr {$kind eq "n" ? "hvnsc" : "hvpsc"}]
    rect $diff $x0 [expr {$y0-1.2}] $x1 [expr {$y0-0.6}]
    rect $cont [expr {$x0+0.15}] [expr {$y0-1.05}] [expr {$x1-0.15}] [expr {$y0-0.75}]
    rect metal1 [expr {$x0+0.1}] [expr {$y0-1.1}] [expr {$x1-0.1}] [expr {$y0-0.7}]
}

proc tap_y {y0} {
    return [expr {$y0 - 0.9}]
}
