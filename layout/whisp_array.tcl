# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/whisp_array.tcl
# Coordinates are in nm. Boxes are given in Magic's 5 nm internal units with the i suffix, because this
# kit's Magic reads plain box values as microns.

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out

set N 16
set cols [expr {$N + 2}]
set rows [expr {$N + 2}]

# cell pitch, set by the well gap between the NMOS and PMOS and by the two gate contacts side by side in the middle
set W 4000
set H 1690

load whisp_array -silent
select top cell
erase *

proc rect {type x0 y0 x1 y1} {
    global ox oy fx fy W H
    if {$fx} { lassign [list [expr {$W - $x1}] [expr {$W - $x0}]] x0 x1 }
    if {$fy} { lassign [list [expr {$H - $y1}] [expr {$H - $y0}]] y0 y1 }
    box values [expr {($ox + $x0) / 5}]i [expr {($oy + $y0) / 5}]i [expr {($ox + $x1) / 5}]i [expr {($oy + $y1) / 5}]i
    paint $type
}

# a shape of the cell's left half, or its mirror image about the cell's centre line when mx is set
proc shape {type x0 y0 x1 y1} {
    global W mx
    if {$mx} { lassign [list [expr {$W - $x1}] [expr {$W - $x0}]] x0 x1 }
    rect $type $x0 $y0 $x1 $y1
}

proc half {} {
    # pull-down, 0.30 wide, from the VSS contact shared with the row below to the storage contact
    shape ndiff 270 -150 570 1270
    # access device, 0.15 wide
    shape ndiff 270 1270 420 1540
    # bitline contact, shared with the row above
    shape ndiff 270 1540 570 1840
    shape ndc 340 -80 500 80
    shape ndc 340 1040 500 1200
    shape ndc 340 1610 500 1770
    # pull-up, 0.15 wide between its rail and storage contacts
    shape pdiff 1190 190 1490 490
    shape pdiff 1265 490 1415 970
    shape pdiff 1190 970 1490 1270
    shape pdc 1260 260 1420 420
    shape pdc 1260 1040 1420 1200

    # gate of this half's inverter and its contact near the centre line
    shape poly 90 560 1900 690
    shape poly 1600 530 1900 830
    shape pc 1670 600 1830 760
    # reaches left for the Metal1 minimum area
    shape m1 1440 600 1895 810

    # storage node, bitline pad and via
    shape m1 340 990 1420 1250
    shape m1 315 1430 525 1950
    shape v1 320 1590 520 1790
}

# One storage node reaches the far gate on Metal1 and the other hops over it on Metal2, since no mirror-image
# layout can avoid that one crossing. The hop adds about 0.06 fF to its node, so the array alternates which node
# hops in a checkerboard and the imbalance cancels over every bitline and over the array.
proc crossing {} {
    shape m1 1420 990 2395 1250
    shape m1 2105 600 2395 1250
    shape v1 1650 605 1850 805
    shape m2 1650 555 1850 1220
    shape m2 1650 1020 2870 1220
    shape v1 2625 1020 2825 1220
}

# one 6T cell, BL on the left and VSS at the bottom before flipping
proc cell {col row dummy} {
    global ox oy fx fy mx W H
    set ox [expr {$col * $W}]
    set oy [expr {$row * $H}]
    set fx [expr {$col % 2}]
    set fy [expr {$row % 2}]
    set mx 0
    half
    set mx 1
    half
    set mx [expr {($col + $row) % 2}]
    crossing

    # A dummy's storage nodes are strapped to VSS over its rail segment, which is VSS too. Left floating behind off
    # devices they had no path but leakage, and at -40 C the simulator's Newton steps ran away on them.
    if {$dummy} {
        foreach mx {0 1} {
            shape m1 340 80 500 990
        }
    }

    # wordline poly, continuous along the row
    rect poly 0 1340 $W 1470
    # n-well strip, continuous along the column
    rect nwell 880 0 [expr {$W - 880}] $H
    # VSS line on the shared bottom edge
    rect m1 0 -80 $W 80
    # rail segment over both pull-up sources
    rect m1 90 260 [expr {$W - 90}] 420
}

# cells, with the dummy ring
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        cell $col $row [expr {$row == 0 || $row == $rows - 1 || $col == 0 || $col == $cols - 1}]
    }
}

set fx 0
set fy 0
set ox 0
set oy 0
set right [expr {$cols * $W}]
set top [expr {$rows * $H}]

proc rowy {row y} {
    global H
    if {$row % 2} { return [expr {($row + 1) * $H - $y}] }
    return [expr {$row * $H + $y}]
}

proc label_at {name type x y} {
    box values [expr {$x / 5}]i [expr {$y / 5}]i [expr {$x / 5}]i [expr {$y / 5}]i
    label $name c $type
}

# rails: real rows join their cells' segments, dummy rows tie to VSS
for {set row 0} {$row < $rows} {incr row} {
    set y0 [rowy $row 260]
    set y1 [rowy $row 420]
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    if {$row == 0 || $row == $rows - 1} {
        rect m1 -750 $y0 $right $y1
    } else {
        rect m1 [expr {$W + 90}] $y0 [expr {($cols - 1) * $W - 90}] $y1
        label_at VDDR[expr {$row - 1}] m1 [expr {$W + 300}] [expr {($y0 + $y1) / 2}]
    }
}

# wordline ends: poly contact and a Metal1 pad at the left edge, the dummy rows' pads joined to VSS
for {set row 0} {$row < $rows} {incr row} {
    set y0 [rowy $row 1340]
    set y1 [rowy $row 1470]
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    set yc [expr {($y0 + $y1) / 2}]
    rect poly -520 $y0 0 $y1
    rect poly -520 [expr {$yc - 150}] -220 [expr {$yc + 150}]
    rect pc -450 [expr {$yc - 80}] -290 [expr {$yc + 80}]
    # pad widened to the Metal1 minimum area
    rect m1 -750 [expr {$yc - 105}] -240 [expr {$yc + 105}]
    if {$row == 0 || $row == $rows - 1} {
        set edge [expr {$row == 0 ? 0 : $top}]
        if {$edge < $yc} { rect m1 -750 $edge -240 $yc } else { rect m1 -750 $yc -240 $edge }
    } else {
        label_at WL[expr {$row - 1}] m1 -500 $yc
    }
}

# bitlines on Metal2, the dummy columns' carried into the tie rows to VSS
for {set col 0} {$col < $cols} {incr col} {
    foreach x [list 420 [expr {$W - 420}]] name {BL BLB} {
        if {$col % 2} { set x [expr {$W - $x}] }
        set x [expr {$col * $W + $x}]
        if {$col == 0 || $col == $cols - 1} {
            rect m2 [expr {$x - 100}] -550 [expr {$x + 100}] [expr {$top + 550}]
            rect v1 [expr {$x - 100}] -500 [expr {$x + 100}] -300
            rect v1 [expr {$x - 100}] [expr {$top + 300}] [expr {$x + 100}] [expr {$top + 500}]
        } else {
            rect m2 [expr {$x - 100}] 0 [expr {$x + 100}] $top
            label_at $name[expr {$col - 1}] m2 $x [expr {$top - 300}]
        }
    }
}

# substrate and well ties above and below the ring
proc ties {edge sign} {
    global W cols
    set right [expr {$cols * $W}]
    for {set col 0} {$col <= $cols} {incr col} {
        set b [expr {$col * $W}]
        # substrate tie between two well strips, 0.24 um clear of both
        tie_rect psd [expr {$b - 640}] 420 [expr {$b + 640}] 720 $edge $sign
        foreach x [list [expr {$b - 380}] [expr {$b + 220}]] {
            tie_rect psc $x 490 [expr {$x + 160}] 650 $edge $sign
        }
        tie_rect m1 [expr {$b - 600}] 0 [expr {$b + 600}] 650 $edge $sign
    }
    for {set col 0} {$col < $cols} {incr col} {
        set b [expr {$col * $W}]
        tie_rect nwell [expr {$b + 880}] 0 [expr {$b + $W - 880}] 1360 $edge $sign
        tie_rect nsd [expr {$b + 1120}] 820 [expr {$b + $W - 1120}] 1120 $edge $sign
        for {set x [expr {$b + 1190}]} {$x + 160 <= $b + $W - 1190} {incr x 400} {
            tie_rect nsc $x 890 [expr {$x + 160}] 1050 $edge $sign
        }
    }
    # kept 0.22 um from the wide VSS pads above it (M1.e)
    tie_rect m1 -600 890 [expr {$right + 600}] 1050 $edge $sign
}

proc tie_rect {type x0 y0 x1 y1 edge sign} {
    set ya [expr {$edge - $sign * $y0}]
    set yb [expr {$edge - $sign * $y1}]
    if {$ya > $yb} { lassign [list $yb $ya] ya yb }
    rect $type $x0 $ya $x1 $yb
}

ties 0 1
ties $top -1
label_at VNW m1 0 -970

# VSS straps on Metal2 at both sides, one via on each VSS line
foreach x0 [list -1350 [expr {$right + 950}]] {
    rect m2 $x0 -680 [expr {$x0 + 400}] [expr {$top + 680}]
    for {set row 0} {$row <= $rows} {incr row 2} {
        set y [expr {$row * $H}]
        rect m1 $x0 [expr {$y - 105}] [expr {$x0 + 400}] [expr {$y + 105}]
        rect m1 [expr {$x0 < 0 ? $x0 : $right}] [expr {$y - 80}] [expr {$x0 < 0 ? 0 : $x0 + 400}] [expr {$y + 80}]
        rect v1 [expr {$x0 + 100}] [expr {$y - 100}] [expr {$x0 + 300}] [expr {$y + 100}]
    }
}
label_at VSS m2 -1150 [expr {$top / 2}]

select top cell
port makeall
save whisp_array
gds write whisp_array.gds
quit -noprompt
