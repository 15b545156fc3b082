# ============================================================================
# vcmref.tcl    drawn mid-supply reference from the kit's device generators
# ============================================================================

# ---------------------------------------------------------------- sizes
# rhigh units of 32 um: two for each string half and 45 for the tap filter
# (4 x 360 um). The filter's inner nodes have no other load, so its units
# run as one serpentine.
set wRes    0.5
set lRes    32.0
set nString 4
set nFilter 45
set cDecap  36.0    ;# CD side
set cFilter 20.0    ;# CF side

source layout/lib/draw.tcl
open_cell vcmref_draw

# ---------------------------------------------------------------- straps
# M3 over the gate pads, reaching from x0 to x1. Short gates keep a narrow
# pad metal2 (M2.b against the strip corners), long gates need none.
proc gates {name {x0 {}} {x1 {}}} {
    global mos
    set y [expr {[top $name] + 0.075}]
    set nf [dict get $mos $name nf]
    set l [dict get $mos $name l]
    set xs {}
    for {set j 0} {$j < $nf} {incr j} {
        set xj [expr {([strip $name $j] + [strip $name [expr {$j+1}]]) / 2.0}]
        lappend xs $xj
        rect via2 [expr {$xj-0.1}] $y [expr {$xj+0.1}] [expr {$y+0.29}]
        if {$l < 0.5} {
            rect metal2 [expr {$xj-0.115}] $y [expr {$xj+0.115}] [expr {$y+0.66}]
        } elseif {$l < 1.0} {
            rect metal2 [expr {$xj-0.14}] $y [expr {$xj+0.14}] [expr {$y+0.55}]
        }
    }
    set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.1}]
    set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.1}]
    if {$x0 ne {}} {set lo [expr {min($lo, $x0)}]}
    if {$x1 ne {}} {set hi [expr {max($hi, $x1)}]}
    rect metal3 $lo $y $hi [expr {$y+0.29}]
}

proc gate_y {name} {
    return [expr {[top $name] + 0.22}]
}

# via2 on strip i at height y, M3 from there to x, cut to M4 at (x, y+0.2)
proc drop {name i y x} {
    set xi [strip $name $i]
    rect via2 [expr {$xi-0.1}] $y [expr {$xi+0.1}] [expr {$y+0.4}]
    rect metal3 [expr {min($xi,$x)-0.2}] $y [expr {max($xi,$x)+0.2}] [expr {$y+0.4}]
    cut 3 $x [expr {$y+0.2}]
}

# M1 from the listed strips down into the tap strip under the device
proc to_tap {name strips} {
    set y0 [bottom $name]
    foreach i $strips {
        set xi [strip $name $i]
        rect metal1 [expr {$xi-0.15}] [expr {$y0-0.9}] [expr {$xi+0.15}] [expr {$y0+0.2}]
    }
}

# ---------------------------------------------------------------- resistors
set res [dict create]

proc resistors {name w l nx x yc} {
    global res
    place $name [device rhigh w $w l $l nx $nx bar 0] $x $yc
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

proc to_ring {name k side} {
    global res
    set xk [unit $name $k]
    set half 0.1
    rect metal1 [expr {$xk-$half}] [pad $name $side] [expr {$xk+$half}] [expr {[ring $name $side] + $side*0.16}]
}

proc bridge {name j k side} {
    set y [pad $name $side]
    rect metal1 [unit $name $j] [expr {$y-0.14}] [unit $name $k] [expr {$y+0.14}]
}

# ---------------------------------------------------------------- isolated devices
# NMOS in its own p-well: the generator's guard ring is the body, nBuLay
# under it, an AVDD n-well ring around it with its tap along the bottom.
# Gate contacts at both ends keep the ring clear of a bare gate end
# (pSD.j1). The source strip (1) is joined to the ring in M1.
proc isolated {name w l x yc} {
    global mos
    place $name [device sg13_hv_nmos w $w l $l nf 1 topc 1 botc 1 guard 1] $x $yc
    dict set mos $name [dict create x $x y0 [expr {$yc - $w/2.0}] w $w l $l nf 1]
    set gx 1.85
    set gy [expr {$w/2.0 + 0.74}]
    rect dnwell [expr {$x-$gx-2.0}] [expr {$yc-$gy-2.0}] [expr {$x+$gx+2.0}] [expr {$yc+$gy+2.0}]
    rect nwell [expr {$x-$gx-3.0}] [expr {$yc-$gy-3.0}] [expr {$x+$gx+3.0}] [expr {$yc-$gy-0.7}]
    rect nwell [expr {$x-$gx-3.0}] [expr {$yc+$gy+0.7}] [expr {$x+$gx+3.0}] [expr {$yc+$gy+3.0}]
    rect nwell [expr {$x-$gx-3.0}] [expr {$yc-$gy-3.0}] [expr {$x-$gx-0.7}] [expr {$yc+$gy+3.0}]
    rect nwell [expr {$x+$gx+0.7}] [expr {$yc-$gy-3.0}] [expr {$x+$gx+3.0}] [expr {$yc+$gy+3.0}]
    set yt [expr {$yc - $gy - 2.0}]
    rect hvnsd [expr {$x-$gx-2.26}] $yt [expr {$x+$gx+2.26}] [expr {$yt+0.6}]
    rect hvnsc [expr {$x-$gx-2.11}] [expr {$yt+0.15}] [expr {$x+$gx+2.11}] [expr {$yt+0.45}]
    rect metal1 [expr {$x-$gx-2.16}] [expr {$yt+0.1}] [expr {$x+$gx+2.16}] [expr {$yt+0.5}]
    rect metal1 [expr {$x+1.1}] [expr {$yc-1.0}] [expr {$x+$gx}] [expr {$yc+1.0}]
    return [expr {$yt+0.3}]
}

# ---------------------------------------------------------------- floorplan
# Devices along the bottom over one tap strip: the PMOS in one AVDD well on
# the left, then MCLF, the mirror MD1 and MS side by side, and the isolated
# MD2 and MF. The M3 channel over them carries one net per track, the
# resistor row sits above it and the two MIM capacitors on the right.
set y0      4.0
set yRes    45.0
set xRes0   1.5
set yAvdd   0.7
set yEnhb   23.6
set yVcm    24.4
set yD1     25.2
set yD2     26.0
set yTapf   26.8
set xCap    58.0

# ---------------------------------------------------------------- resistor row
# dummy, RT RT RB RB, dummy, 45 filter units, dummy
set nx [expr {$nString + $nFilter + 3}]
set xRes [expr {$xRes0 + ($nx-1)/2.0 * ($wRes + 0.48)}]
resistors R $wRes $lRes $nx $xRes $yRes
set kFilter [expr {$nString + 2}]
set kLast   [expr {$kFilter + $nFilter - 1}]

# Every head's metal2 is made taller for its area (M2.d).
for {set k 0} {$k < $nx} {incr k} {
    foreach side {1 -1} {
        set xk [unit R $k]
        set yk [pad R $side]
        rect metal2 [expr {$xk-0.15}] [expr {$yk-0.3}] [expr {$xk+0.15}] [expr {$yk+0.3}]
    }
}

foreach k [list 0 [expr {$nString + 1}] [expr {$nx - 1}]] {
    to_ring R $k 1
    to_ring R $k -1
}
bridge R 1 2 -1
bridge R 2 3 1
bridge R 3 4 -1
for {set k $kFilter} {$k < $kLast} {incr k} {
    bridge R $k [expr {$k+1}] [expr {($k - $kFilter) % 2 ? 1 : -1}]
}

set yPad [pad R 1]
set yFoot [pad R -1]
set xNtop [unit R 1]
set xTap  [unit R 3]
set xD2   [unit R 4]
set xTapf [unit R $kLast]

# TAP from the string's middle to the filter's first unit, over RB's head
set yTapRes [expr {$yPad + 0.8}]
foreach k [list 3 $kFilter] {
    set xk [unit R $k]
    vertical metal2 $xk $yPad [expr {$yTapRes + 0.2}] 0.3
    rect via2 [expr {$xk-0.15}] [expr {$yTapRes-0.15}] [expr {$xk+0.15}] [expr {$yTapRes+0.15}]
}
horizontal metal3 [expr {$xTap-0.25}] [expr {[unit R $kFilter]+0.25}] $yTapRes
stack $xNtop $yPad 2 4
stack $xD2 $yPad 2 4
stack $xTapf $yFoot 2 4
vertical metal4 $xTapf $yTapf $yFoot

# ---------------------------------------------------------------- PMOS well
mos MSW pmos 8.0 0.45 1 2.5 $y0
mos MFS pmos 0.3 0.45 1 6.5 $y0
rect nwell 0.0 [expr {$y0-1.9}] 9.0 [expr {$y0+8.62}]
tap n 0.7 8.3 $y0
to_tap MSW 0
tag AVDD metal1 1.2 [tap_y $y0]

# NTOP straight up to RT's head
drop MSW 1 [expr {$y0+1.0}] $xNtop
vertical metal4 $xNtop [expr {$y0+1.2}] $yPad

# MSW gate on ENHB
gates MSW 0.8 {}
cut 3 1.0 [gate_y MSW]
vertical metal4 1.0 [gate_y MSW] $yEnhb

# MFS leaves its strips in M1 sideways: TAP to the left, TAPF to the right
set yFs [expr {$y0 - 0.1}]
rect metal1 $xTap [expr {$yFs-0.15}] [expr {[strip MFS 0]+0.15}] [expr {$yFs+0.2}]
rect metal1 [expr {[strip MFS 1]-0.15}] [expr {$yFs-0.15}] 7.8 [expr {$yFs+0.2}]
stack $xTap $yFs 1 4
stack 7.8 $yFs 1 4
vertical metal4 $xTap $yFs $yTapRes
cut 3 $xTap $yTapRes
vertical metal4 7.8 $yFs $yTapf
gates MFS 6.2 6.8
foreach i {0 1} {
    set xi [strip MFS $i]
    rect metal2 [expr {$xi-0.1}] [expr {$y0-0.5}] [expr {$xi+0.1}] [expr {$y0+0.295}]
}
tag RELH metal3 6.5 [gate_y MFS]

# ---------------------------------------------------------------- substrate row
mos MCLF nmos 1.0 0.5 1 12.0 $y0
mos MD1  nmos 7.0 2.0 1 16.0 $y0
mos MS   nmos 14.0 2.0 1 21.0 $y0
tap p 10.3 24.0 $y0
to_tap MCLF 0
to_tap MD1 0
to_tap MS 0
tag VSS metal1 11.0 [tap_y $y0]

# MCLF: drain on TAPF, gate on ENHB
drop MCLF 1 [expr {$y0+0.3}] 13.3
vertical metal4 13.3 [expr {$y0+0.5}] $yTapf
gates MCLF 10.6 {}
cut 3 10.8 [gate_y MCLF]
vertical metal4 10.8 [gate_y MCLF] $yEnhb

# MD1 diode and MS gate on D1, MS drain on VCM
drop MD1 1 [expr {$y0+1.0}] 16.0
gates MD1
cut 3 16.0 [gate_y MD1]
vertical metal4 16.0 [expr {$y0+1.2}] $yD1
gates MS
cut 3 21.0 [gate_y MS]
vertical metal4 21.0 [gate_y MS] $yD1
drop MS 1 [expr {$y0+1.0}] [strip MS 1]
vertical metal4 [strip MS 1] [expr {$y0+1.2}] $yVcm

# ---------------------------------------------------------------- isolated wells
set xMd2 31.5
set xMf  42.0
set yMd2 8.74
set yMf  12.24
set yTapMd2 [isolated MD2 7.0 2.0 $xMd2 $yMd2]
set yTapMf  [isolated MF 14.0 2.0 $xMf $yMf]
rect nwell [expr {$xMd2+4.85}] [expr {$yMd2-7.24}] [expr {$xMf-4.85}] [expr {$yMd2+7.24}]

# MD2: gate and drain on D2, source and well on D1
set yG [gate_y MD2]
set xS0 [strip MD2 0]
rect via2 [expr {$xS0-0.1}] [expr {$yG-1.2}] [expr {$xS0+0.1}] [expr {$yG-0.8}]
rect via2 [expr {$xMd2-0.1}] [expr {$yG-0.145}] [expr {$xMd2+0.1}] [expr {$yG+0.145}]
rect metal3 [expr {$xS0-0.2}] [expr {$yG-1.2}] [expr {$xMd2+0.2}] [expr {$yG+0.2}]
cut 3 $xS0 [expr {$yG-1.0}]
vertical metal4 $xS0 [expr {$yG-1.0}] $yD2
drop MD2 1 [expr {$yMd2-3.0}] [strip MD2 1]
vertical metal4 [strip MD2 1] [expr {$yMd2-2.8}] $yD1

# MF: drain on AVDD, source and well on VCM, gate on TAPF
drop MF 0 [expr {$yMf-6.0}] [strip MF 0]
vertical metal4 [strip MF 0] $yAvdd [expr {$yMf-5.8}]
cut 3 [strip MF 0] $yAvdd
drop MF 1 [expr {$yMf-6.0}] [strip MF 1]
vertical metal4 [strip MF 1] [expr {$yMf-5.8}] $yVcm
set yG [gate_y MF]
rect via2 [expr {$xMf-0.1}] [expr {$yG-0.145}] [expr {$xMf+0.1}] [expr {$yG+0.145}]
cut 3 $xMf $yG
vertical metal4 $xMf $yG $yTapf

# ---------------------------------------------------------------- capacitors
# Top plates are reached in TopMetal1 from the left, bottom plates in M5
# from the resistor ring.
proc capacitor {name side cy xVia xDrop yTrack} {
    global xCap
    set cx [expr {$xCap + 0.6 + $side/2.0}]
    place $name [device cap_cmim w $side l $side wmax 60 lmax 60] $cx $cy
    set yt [expr {$cy + 1.0}]
    rect metal6 [expr {$cx - $side/2.0 + 0.2}] [expr {$yt - 0.82}] [expr {$xVia - 0.75}] [expr {$yt + 0.82}]
    rect via5 [expr {$xVia-0.31}] [expr {$yt-0.31}] [expr {$xVia+0.31}] [expr {$yt+0.31}]
    horizontal metal5 $xDrop $xVia $yt 0.62
    cut 4 $xDrop $yt
    vertical metal4 $xDrop $yTrack $yt
    cut 3 $xDrop $yTrack
}

capacitor CD $cDecap 20.0 56.0 55.0 $yVcm
capacitor CF $cFilter 52.0 56.0 54.0 $yTapf

set xRing [expr {[ring_x R 1] + 0.15}]
foreach y {30.0 47.0} {
    stack $xRing $y 1 5
    horizontal metal5 $xRing [expr {$xCap + 1.0}] $y 0.6
}

# ---------------------------------------------------------------- channel
# One M3 track for each net between the rows
horizontal metal3 0.8 11.0 $yEnhb
horizontal metal3 [strip MS 1] 55.2 $yVcm
horizontal metal3 15.8 [strip MD2 1] $yD1
horizontal metal3 $xD2 $xS0 $yD2
horizontal metal3 7.6 $xTapf $yTapf
horizontal metal3 $xTapf 54.2 $yTapf
foreach {x y} [list 1.0 $yEnhb 10.8 $yEnhb 16.0 $yD1 21.0 $yD1 [strip MD2 1] $yD1 \
                    [strip MS 1] $yVcm [strip MF 1] $yVcm $xS0 $yD2 \
                    7.8 $yTapf 13.3 $yTapf $xMf $yTapf $xTapf $yTapf] {
    cut 3 $x $y
}
vertical metal4 $xD2 $yD2 $yPad
cut 3 $xD2 $yD2
tag ENHB metal3 5.0 $yEnhb
tag VCM  metal3 50.0 $yVcm

# ---------------------------------------------------------------- supply ties
# AVDD bus in M3 along the bottom edge to the PMOS well tap and both rings
horizontal metal3 7.8 [strip MF 0] $yAvdd
foreach {x y} [list 8.0 [tap_y $y0] 28.0 $yTapMd2 38.5 $yTapMf] {
    stack $x $y 1 3
    vertical metal3 $x $yAvdd $y
}

# substrate tap to the resistor ring
vertical metal4 23.6 [tap_y $y0] [expr {[ring R -1] - 0.15}]
stack 23.6 [tap_y $y0] 1 4
stack 23.6 [expr {[ring R -1] - 0.15}] 1 4

# VBN and VCN have no load inside
horizontal metal3 0.2 1.6 15.0
horizontal metal3 0.2 1.6 16.0
tag VBN metal3 0.6 15.0
tag VCN metal3 0.6 16.0

# ---------------------------------------------------------------- output
# Flattened before writing, so that Magic derives the implants and the
# thick-oxide marker over the whole cell.
select top cell
flatten vcmref
load vcmref

# The generator's strip metal1 of a 0.3 um PMOS comes within 0.168 um of
# its own gate pad (M1.b). The top 0.03 um above the contacts is cut away.
set yMfs [expr {$y0 + 0.3/2.0 + 0.095}]
foreach side {-1 1} {
    set xa [expr {6.5 + $side*0.265}]
    set xb [expr {6.5 + $side*0.565}]
    box values [expr {min($xa,$xb)}] [expr {$yMfs-0.01}] [expr {max($xa,$xb)}] [expr {$yMfs+0.01}]
    erase metal1
}
select top cell
file mkdir build/gds
gds write build/gds/vcmref.gds
quit -noprompt
