# ============================================================================
# lna_xcap.tcl  cross-coupled boost capacitor quad
# ============================================================================

# A run that stops early must not leave an older GDS behind
file delete -force lna_xcap.gds

# The quad is point-symmetric about the origin: CCN is CCP turned by 180
# degrees and CACN is CACP turned likewise, routes included, so both halves
# carry the same wiring at INP/INN, G1P/G1N, G2P/G2N and TP/TN.

# Corners are rounded to the 5 nm grid, so that sums of decimals do not lose
# a grid step.
proc place_box {x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
}

proc rect {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    paint $layer
}

# A rectangle and its turn about the origin.
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]
}

proc pin {name layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- devices --

# The generator is called directly because its parameter check stops
# cap_cmim at 30 um, while the kit's model and rules take 36 um.
proc capacitor {cell size} {
    load $cell
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
        [list w $size l $size doports 0]]
}

capacitor lna_xcap_cc  36
capacitor lna_xcap_cac 24

load lna_xcap
box values 0 0 0 0

# Metal5 plates: CC 37.2 um, CAC 25.2 um, TopMetal1 0.8 um inside them.
set cc      37.2
set cac     25.2
set gap     2.0
set half    [expr {($cc + $gap + $cac) / 2.0}]
set rowgap  4.0
set inset   0.8

proc place {cell x y} {
    place_box $x $y $x $y
    getcell $cell
}

# CCP and CACP in the upper row, CACN and CCN below
place lna_xcap_cc  [expr {-$half}]        $rowgap
place lna_xcap_cac [expr {$half - $cac}]  $rowgap
place lna_xcap_cac [expr {-$half}]        [expr {-$rowgap - $cac}]
place lna_xcap_cc  [expr {$half - $cc}]   [expr {-$rowgap - $cc}]

# ----------------------------------------------------------------- routes --

set edge [expr {$half + 3.0}]

# TP under the upper row to the left edge, TN mirrored to the right
set tpx [expr {$half - $cac + $inset}]
pair m6 [expr {-$edge}] 1.0 [expr {$tpx + 2.0}] 3.0
pair m6 $tpx 1.0 [expr {$tpx + 2.0}] [expr {$rowgap + $inset + 0.5}]

# G2N from the right side of CCP over CACP to the right edge, G2P mirrored.
# The band runs midway between CACP and the top of CCP to keep it off TP.
set g2y [expr {$rowgap + ($cac + $cc) / 2.0 - 1.0}]
pair m6 [expr {-$half + $cc - $inset - 0.5}] $g2y $edge [expr {$g2y + 2.0}]

# bottom-plate tabs: INP and G1P on the left edge, INN and G1N mirrored
set ccy [expr {$rowgap + $cc / 2.0}]
set cacy [expr {$rowgap + $cac / 2.0}]
pair m5 [expr {-$edge}] [expr {$ccy - 2.0}] [expr {-$half + 0.5}] [expr {$ccy + 2.0}]
pair m5 [expr {$half - 0.5}] [expr {$cacy - 2.0}] $edge [expr {$cacy + 2.0}]

# ------------------------------------------------------------- substrate --

# substrate ring, tied to VSS
set ring [expr {$half + 1.5}]
set ringy [expr {$rowgap + $cc + 1.5}]
foreach {x1 y1 x2 y2} [list \
        [expr {-$ring - 0.15}] [expr {-$ringy - 0.15}] [expr {$ring + 0.15}] [expr {-$ringy + 0.15}] \
        [expr {-$ring - 0.15}] [expr {$ringy - 0.15}]  [expr {$ring + 0.15}] [expr {$ringy + 0.15}] \
        [expr {-$ring - 0.15}] [expr {-$ringy - 0.15}] [expr {-$ring + 0.15}] [expr {$ringy + 0.15}] \
        [expr {$ring - 0.15}]  [expr {-$ringy - 0.15}] [expr {$ring + 0.15}]  [expr {$ringy + 0.15}]] {
    place_box $x1 $y1 $x2 $y2
    sg13g2::subconn_draw
}

# ------------------------------------------------------------------ ports --

set tip [expr {$edge - 1.0}]
pin INP  m5 [expr {-$edge}] [expr {$ccy - 2.0}]  [expr {-$tip}] [expr {$ccy + 2.0}]
pin INN  m5 $tip [expr {-$ccy - 2.0}] $edge [expr {-$ccy + 2.0}]
pin G1N  m5 $tip [expr {$cacy - 2.0}] $edge [expr {$cacy + 2.0}]
pin G1P  m5 [expr {-$edge}] [expr {-$cacy - 2.0}] [expr {-$tip}] [expr {-$cacy + 2.0}]
pin TP   m6 [expr {-$edge}] 1.0 [expr {-$tip}] 3.0
pin TN   m6 $tip -3.0 $edge -1.0
pin G2N  m6 $tip $g2y $edge [expr {$g2y + 2.0}]
pin G2P  m6 [expr {-$edge}] [expr {-$g2y - 2.0}] [expr {-$tip}] [expr {-$g2y}]
pin VSS  m1 [expr {-$ring - 0.15}] [expr {-$ringy - 0.15}] [expr {-$ring + 0.15}] [expr {-$ringy + 0.15}]

# ----------------------------------------------------------------- output --

gds write lna_xcap.gds
quit -noprompt
