# ============================================================================
# cm_sense.tcl  common-mode sense and reference divider array
# ============================================================================

# A run that stops early must not leave an older GDS behind
file delete -force cm_sense.gds

# Corners are rounded to the 5 nm grid, so that sums such as -3.92 - 0.1
# do not lose a grid step.
proc place_box {x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
}

proc rect {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ------------------------------------------------------------------ array --

# Eleven equal rppd units in one row, the outer two shorted dummies. R1 and
# R2 sit symmetric about the centre, and the two units above VREF share their
# centroid with the five below it, so a linear gradient cancels in both the
# average and the 5/7 ratio.
set order  {D R1 R5 R6 R3 R7 R4 R8 R9 R2 D}
set width  0.5
set length 46
set pitch  0.98
set head   [expr {$length / 2.0 + 0.28}]
set tip    [expr {$length / 2.0 + 0.43}]

load cm_sense
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] \
    [list w $width l $length nx [llength $order] m 1 guard 0 bar 0 vias 0 doports 0]]

proc column {unit} {
    global order pitch
    set index [lsearch -exact $order $unit]
    return [expr {($index - ([llength $order] - 1) / 2.0) * $pitch}]
}

# Magic writes rppd without EXTBlock, so the block is given as a mask hint,
# 0.18 um beyond the poly of every unit.
set reach [expr {[column R2] + $pitch + $width / 2.0 + 0.18}]
units microns
property MASKHINTS_EXTBLOCK [format "%.3f %.3f %.3f %.3f" \
    -$reach [expr {-$tip - 0.18}] $reach [expr {$tip + 0.18}]]

# ----------------------------------------------------------------- routes --

# Units hang from metal1 stubs that meet metal2 tracks above and below the
# array. Top heads: OUTP R1, VREF R5 R4, VB2 R6 R7, VDD R3, VB4 R8 R9, OUTN R2.
# Bottom heads: VCM R1 R2, VB1 R5 R6, VT1 R3 R4, VB3 R7 R8, VSS R9.
set rail(1) 24.2
set rail(2) 24.9
set rail(3) 25.6
set ring     26.6
set edge     27.6

proc stub {unit side level} {
    global head rail
    set x [column $unit]
    set y [expr {$side * $rail($level)}]
    rect m1 [expr {$x - 0.1}] [expr {min($side * $head, $y)}] \
        [expr {$x + 0.1}] [expr {max($side * $head, $y)}]
    place_box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    # the kit's via procedure reads the box in internal units
    units internal
    sg13g2::via1_draw
    units microns
}

proc track {side level from to} {
    global rail
    set y [expr {$side * $rail($level)}]
    rect m2 [expr {[column $from] - 0.15}] [expr {$y - 0.15}] \
        [expr {[column $to] + 0.15}] [expr {$y + 0.15}]
}

proc net {side level units} {
    foreach unit $units {
        stub $unit $side $level
    }
    track $side $level [lindex $units 0] [lindex $units end]
}

net  1 1 {R6 R7}
net  1 1 {R8 R9}
net  1 2 {R5 R4}
net  1 3 {R1}
net  1 3 {R3}
net  1 3 {R2}
net -1 1 {R5 R6}
net -1 1 {R3 R4}
net -1 2 {R7 R8}
net -1 3 {R1 R2}

# ------------------------------------------------------------- substrate --

# Substrate ring tied to VSS, with the dummies and the foot of R9 on it
set side 6.6
foreach {x1 y1 x2 y2} [list \
        [expr {-$side - 0.15}] [expr {-$ring - 0.15}] [expr {$side + 0.15}] [expr {-$ring + 0.15}] \
        [expr {-$side - 0.15}] [expr {$ring - 0.15}]  [expr {$side + 0.15}] [expr {$ring + 0.15}] \
        [expr {-$side - 0.15}] [expr {-$ring - 0.15}] [expr {-$side + 0.15}] [expr {$ring + 0.15}] \
        [expr {$side - 0.15}]  [expr {-$ring - 0.15}] [expr {$side + 0.15}]  [expr {$ring + 0.15}]] {
    place_box $x1 $y1 $x2 $y2
    sg13g2::subconn_draw
}
foreach x [list [expr {[column R1] - $pitch}] [expr {[column R2] + $pitch}]] {
    rect m1 [expr {$x - 0.1}] [expr {-$ring}] [expr {$x + 0.1}] [expr {-$head}]
    rect m1 [expr {$x - 0.1}] $head [expr {$x + 0.1}] $ring
}
set x [column R9]
rect m1 [expr {$x - 0.1}] [expr {-$ring}] [expr {$x + 0.1}] [expr {-$head}]

# ------------------------------------------------------------------ ports --

# Metal2 risers carry the ports across the ring to the cell edge.
foreach {name unit level} {OUTP R1 3 VDD R3 3 OUTN R2 3 VREF R4 2} {
    set x [column $unit]
    rect m2 [expr {$x - 0.15}] [expr {$rail($level) - 0.15}] [expr {$x + 0.15}] $edge
    pin $name m2 [expr {$x - 0.15}] [expr {$edge - 0.6}] [expr {$x + 0.15}] $edge
}
set x [column R7]
rect m2 [expr {$x - 0.15}] [expr {-$edge}] [expr {$x + 0.15}] [expr {-$rail(3) + 0.15}]
pin VCM m2 [expr {$x - 0.15}] [expr {-$edge}] [expr {$x + 0.15}] [expr {-$edge + 0.6}]
pin VSS m1 [expr {-$side - 0.15}] [expr {-$ring - 0.15}] [expr {-$side + 0.15}] [expr {-$ring + 0.15}]

# ----------------------------------------------------------------- output --

gds write cm_sense.gds
quit -noprompt
