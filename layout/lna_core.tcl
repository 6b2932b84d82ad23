# ----------------------------------------------------------------------------
# lna_core.tcl        layout of the Gm-boosted common-gate core
# ----------------------------------------------------------------------------
# Run by `make layout` in build/layout; writes lna_core.mag and lna_core.gds.
#
# Cross-coupled quad: each half has two columns, P at top left and bottom
# right, N at top right and bottom left, so the halves share one centroid and
# every wire of one half is the mirror image of its partner's about x = 0.
# A column, from the cell's middle line outwards:
#   INP bus 2 | M2 row 2 (24) | TP bus | M2 row 1 (24) | INP bus 1 |
#   M1 row (nf1 - 2) | COP bus | R1 stripe between dummies
# (M2 units of nf 26, M1 units of nf1, one dummy finger each end). The M2
# rows face each other on one drain bus, so T needs no strap and never runs
# over an INP bus. RT sits beside the M2 rows and the half's own RB/RG rhigh
# array beyond it, top half only. The two columns of a half meet through the spine at x = 0, one
# lane of Metal5 risers and one Metal4 crossing for each net.

file delete -force lna_core.mag
load lna_core -silent

# -------------------------------------------------------------- drawing --
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc R {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um \
               [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}
# A via of Metal n to n+1 at (x, y), with pads on both metals.
# lower = 0 leaves the lower pad out, where the wire below already encloses it.
proc via {n x y {lower 1}} {
    R via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    foreach m [expr {$lower ? [list $n [expr {$n+1}]] : [expr {$n+1}]}] {
        R m$m [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    }
}
proc stack {x y from to {lower 1}} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y [expr {$n > $from || $lower}] }
}
proc vline {layer x y1 y2 {half 0.19}} {
    R $layer [expr {$x-$half}] [expr {min($y1,$y2)-$half}] [expr {$x+$half}] [expr {max($y1,$y2)+$half}]
}
proc hline {layer y x1 x2 {half 0.15}} {
    R $layer [expr {min($x1,$x2)-$half}] [expr {$y-$half}] [expr {max($x1,$x2)+$half}] [expr {$y+$half}]
}
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [g $x]um [g $y]um
    identify $name
}
proc label_at {text layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $text c $layer
    port make
}
# Substrate (p) or well (n) tie strip: diffusion 0.3 wide, contacts, Metal1.
proc tie {kind x1 y1 x2 y2} {
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    R $d $x1 $y1 $x2 $y2
    R $c [expr {$x1+0.07}] [expr {$y1+0.07}] [expr {$x2-0.07}] [expr {$y2-0.07}]
    R m1 [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
}

# ---------------------------------------------------------------- cells --
set P 0.51                    ;# finger pitch of a 0.13 um, 2 um finger
set nf 26                     ;# M2 rows
set nf1 18                    ;# M1 rows, 16 fingers
set r1 6.65                   ;# R1 stripe length, two stripes a side
set mos {w 2 l 0.13 guard 0 conn_gates 0 viagate 0 viasrc 0 diffcov 50}
foreach {key type top n} [list nU sg13_lv_nmos 1 $nf1  nD sg13_lv_nmos 0 $nf1 \
                                pU sg13_lv_pmos 1 $nf   pD sg13_lv_pmos 0 $nf] {
    set cell($key) [magic::gencell_makecell sg13g2::$type {*}$mos nf $n \
                        topc $top botc [expr {1 - $top}] viadrn [lindex {+40 -40} $top]]
}
set res {w 1 guard 0 bar 0}
set cell(r1) [magic::gencell_makecell sg13g2::rppd {*}$res l $r1]
set cell(rt) [magic::gencell_makecell sg13g2::rppd {*}$res l 4.35]
set cell(rh) [magic::gencell_makecell sg13g2::rhigh {*}$res l 10.5]
load lna_core
select top cell

# ------------------------------------------------------- transistor unit --
# nf fingers, the first and last dummies tied to the end source. Contact k
# sits at xk(k); even k carry Via1 and Metal2 (drains, and the dummies' outer
# ends), odd k are sources. s = 1: gate contacts on top.
proc xk {cx nf k} { return [expr {$cx + ($k - $nf / 2.0) * $::P}] }
proc unit {key name cx cy nf s drain_to source_to} {
    place $::cell($key) $name $cx $cy
    # heights from the generator's drawing: gate contacts at 1.125, contacted
    # stripes from -0.56 to 0.37, drain vias from 0 to 0.73 (mirrored for s = -1)
    foreach {var v} {yg 1.125 ysd 0.5 ygt 1.205 ygb 1.045 ypb 1.015 ypt 1.265 ydr 0.6 ysr -0.5} {
        set $var [expr {$cy + $s * $v}]
    }
    R m1 [expr {[xk $cx $nf 1] + $::P/2 - 0.13}] $ygb [expr {[xk $cx $nf [expr {$nf-2}]] + $::P/2 + 0.13}] $ygt
    R m1 [expr {$cx - 0.25}] $ypb [expr {$cx + 0.25}] $ypt
    stack $cx $yg 1 3 0
    foreach {k dir} [list 0 1 $nf -1] {
        set xc [xk $cx $nf $k]
        R m1 [expr {$xc - 0.15}] $ysd [expr {$xc + 0.15}] $ygt
        R m1 [expr {$xc - 0.15 * $dir}] $ygb [expr {$xc + ($::P/2 + 0.13) * $dir}] $ygt
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [xk $cx $nf $k]
        if {$k % 2 == 1 || $k == 0 || $k == $nf} {
            R m1 [expr {$xc - 0.13}] $ysr [expr {$xc + 0.13}] $source_to
        } elseif {$k >= 2 && $k <= $nf - 2} {
            R m2 [expr {$xc - 0.1}] $ydr [expr {$xc + 0.1}] $drain_to
        }
    }
}

# ------------------------------------------------------------ floor plan --
# Heights (v) are taken from the middle line outwards and widths (u) from the
# spine outwards; a quadrant maps them to x = sx u, y = sy v.
set uc   13.08                ;# column centre
set uRT  23.34                ;# RT stripe, dummies at +-1.48
set uH   27.3                 ;# rhigh array, first dummy
set uV   35.9                 ;# VDDC risers
set ring 36.7
set vM1  10.595               ;# M1 row
set vM2a 7.1                  ;# M2 row 1, gates inwards
set vM2b 3.6                  ;# M2 row 2, gates outwards
set vCOP 12.345
set vG1  11.145
set vS1  8.745
set vG2  7.1
set vT   5.35
set vS2  1.75
set vR1  17.25                ;# R1 stripe centre
set rc   [expr {$r1 / 2 + 0.24}]   ;# R1 contact centres from vR1
set vRT  2.935                ;# RT stripe centre, contacts at +-2.415
set vH   6.6                  ;# rhigh centre, contacts at +-5.49
set vTop 23.0

# Spine lanes, one per net: the P risers at d1, the N risers at d2, the P
# crossing at +e and the N crossing at -e. The lightest nets sit innermost.
#        net  bus  h      d1    d2    e
set lanes {
         T    2    5.35   0.36  1.08  0.3
         G2   4    7.1    1.80  2.52  1.0
         G1   4    11.145 3.24  3.96  1.7
         CO   2    12.345 4.68  5.40  2.4
         IN   1    8.745  6.45  7.17  3.1
}

proc X {u} { return [expr {$::sx * $u}] }
proc Y {v} { return [expr {$::sy * $v}] }
proc Rq {layer u1 v1 u2 v2} { R $layer [X $u1] [Y $v1] [X $u2] [Y $v2] }

# ------------------------------------------------------------- quadrant --
proc quadrant {name sx sy rhigh} {
    set ::sx $sx
    set ::sy $sy
    set nf $::nf
    set cx [X $::uc]
    set ul [expr {$::uc - $nf * $::P / 2 - 0.15}]
    set ur [expr {$::uc + $nf * $::P / 2 + 0.15}]
    set kn [expr {$sx > 0 ? 0 : $nf}]            ;# contact nearest the spine

    # rows and buses
    set n [expr {$sy > 0 ? "nU" : "nD"}]
    set pout [expr {$sy > 0 ? "pD" : "pU"}]
    set pin [expr {$sy > 0 ? "pU" : "pD"}]
    unit $n xm1_$name $cx [Y $::vM1] $::nf1 $sy [Y [expr {$::vM1 + 1.95}]] [Y [expr {$::vS1 + 0.2}]]
    unit $pout xm2a_$name $cx [Y $::vM2a] $nf [expr {-$sy}] [Y [expr {$::vM2a - 1.95}]] [Y [expr {$::vS1 - 0.2}]]
    unit $pin xm2b_$name $cx [Y $::vM2b] $nf $sy [Y [expr {$::vM2b + 1.95}]] [Y [expr {$::vS2 + 0.2}]]
    set ud [expr {$::uc - ($nf / 2 - 2) * $::P - 0.1}]
    set ud1 [expr {$::uc - ($::nf1 / 2 - 2) * $::P - 0.1}]
    foreach {v u} [list $::vCOP $ud1 $::vT $ud] {
        Rq m2 $u [expr {$v - 0.2}] [expr {2 * $::uc - $u}] [expr {$v + 0.2}]
    }
    foreach v [list $::vS1 $::vS2] {
        Rq m1 $ul [expr {$v - 0.2}] $ur [expr {$v + 0.2}]
        tie n [expr {min([X $ul],[X $ur])}] [expr {min([Y [expr {$v-0.15}]],[Y [expr {$v+0.15}]])}] \
              [expr {max([X $ul],[X $ur])}] [expr {max([Y [expr {$v-0.15}]],[Y [expr {$v+0.15}]])}]
    }
    Rq nwell [expr {$ul - 0.4}] [expr {$::vS2 - 0.55}] [expr {$ur + 0.4}] [expr {$::vS1 + 0.4}]

    # INP buses joined at the spine end only; the outer end stays clear for T
    set x [xk $cx $nf $kn]
    stack $x [Y $::vS1] 1 3
    stack $x [Y $::vS2] 1 3
    vline m3 $x [Y $::vS1] [Y $::vS2]

    # gates: both M2 rows to the G2 wire, M1 to the G1 wire
    vline m3 $cx [Y [expr {$::vM2b + 1.125}]] [Y $::vG2]
    via 3 $cx [Y $::vG2]
    vline m3 $cx [Y [expr {$::vM1 + 1.125}]] [Y $::vG1]
    via 3 $cx [Y $::vG1]

    # R1 over the column, dummies tied to VDDC
    set vb [expr {$::vR1 - $::rc}]
    foreach {i du} {0 -1.48 1 0 2 1.48} {
        place $::cell(r1) xr1_${name}_$i [X [expr {$::uc + $du}]] [Y $::vR1]
    }
    Rq m2 [expr {$::uc - 0.43}] $::vCOP [expr {$::uc + 0.43}] $vb
    foreach du {-1.48 1.48} {
        set u [expr {$::uc + $du}]
        Rq m1 [expr {$u - 0.3}] [expr {$vb - 0.2}] [expr {$u + 0.3}] [expr {$::vR1 + $::rc + 0.2}]
    }

    # RT beside the M2 rows, its outer end and dummies to VSS on the middle line
    foreach {i du} {0 -1.48 1 0 2 1.48} {
        place $::cell(rt) xrt_${name}_$i [X [expr {$::uRT + $du}]] [Y $::vRT]
    }
    foreach du {-1.48 1.48} {
        set u [expr {$::uRT + $du}]
        Rq m1 [expr {$u - 0.3}] [expr {$::vRT - 2.45}] [expr {$u + 0.3}] [expr {$::vRT + 2.45}]
    }
    Rq m2 [expr {$::uRT - 1.91}] 0 [expr {$::uRT + 1.91}] [expr {$::vRT - 2.23}]
    set ut [expr {2 * $::uc - $ud}]
    via 2 [X $ut] [Y $::vT]
    via 2 [X $::uRT] [Y $::vT] 0
    hline m3 [Y $::vT] [X $ut] [X $::uRT]

    # the gate wires, from the rhigh array where the quadrant has one
    set g1 [expr {$rhigh ? $::uH + 3 * 1.48 : $::uc}]
    set g2 [expr {$rhigh ? $::uH + 1.48 : $::uc}]

    # spine: bus stubs, risers and crossings
    foreach {net bus h d1 d2 e} $::lanes {
        set d [expr {$sx * $sy < 0 ? $d1 : $d2}]
        set vc [expr {$sx * $sy < 0 ? $e : -$e}]
        switch $net {
            T  { Rq m2 $d [expr {$h - 0.15}] $ud [expr {$h + 0.15}] }
            CO { Rq m2 $d [expr {$h - 0.15}] $ud1 [expr {$h + 0.15}] }
            IN { Rq m1 $d [expr {$h - 0.2}] $ul [expr {$h + 0.2}] }
            G1 { hline m4 [Y $h] [X $d] [X $g1] }
            G2 { hline m4 [Y $h] [X $d] [X $g2] }
        }
        if {$bus < 5} { stack [X $d] [Y $h] $bus 5 }
        vline m5 [X $d] [Y $h] $vc 0.1
        via 4 [X $d] $vc
        if {$sy > 0} { hline m4 $vc [X $d] [X [expr {-$d}]] 0.1 }
    }
}

# ------------------------------------------------------------ quadrants --
quadrant tl -1  1 1           ;# P
quadrant tr  1  1 1           ;# N
quadrant bl -1 -1 0           ;# N
quadrant br  1 -1 0           ;# P

# ----------------------------------------------------------- rhigh arrays --
# Per side: D RG(G2) RG(VSS) RB(G1) RB(VB1) D outwards, each resistor two
# 10.5 um stripes in series joined at the bottom.
set ht [expr {$vH + 5.49}]
set hb [expr {$vH - 5.49}]
foreach sx {-1 1} {
    set ::sx $sx
    set ::sy 1
    set side [expr {$sx < 0 ? "p" : "n"}]
    for {set i 0} {$i < 6} {incr i} {
        place $cell(rh) xrh_${side}_$i [X [expr {$uH + $i * 1.48}]] $vH
    }
    foreach i {0 5} {
        set u [expr {$uH + $i * 1.48}]
        Rq m1 [expr {$u - 0.3}] [expr {$hb - 0.1}] [expr {$u + 0.3}] $vTop
    }
    foreach {a b} {1 2 3 4} {
        Rq m2 [expr {$uH + $a * 1.48}] [expr {$hb - 0.185}] [expr {$uH + $b * 1.48}] [expr {$hb + 0.185}]
    }
    set u [expr {$uH + 2 * 1.48}]
    Rq m1 [expr {$u - 0.3}] $ht [expr {$u + 0.3}] $vTop
    foreach {i v} [list 1 $vG2 3 $vG1 4 [expr {$vTop - 0.7}]] {
        set x [X [expr {$uH + $i * 1.48}]]
        via 2 $x $ht 0
        vline m3 $x $ht $v
        via 3 $x $v
    }
}
hline m4 [expr {$vTop - 0.7}] [expr {-($uH + 4 * 1.48)}] [expr {$uH + 4 * 1.48}]

# ------------------------------------------------------- VDDC and VSS --
set vd [expr {$vR1 + $rc}]
foreach sy {-1 1} {
    R m2 [expr {-$uV - 0.19}] [expr {$sy * $vd - 0.185}] [expr {$uV + 0.19}] [expr {$sy * $vd + 0.185}]
    foreach x [list -$uV $uV] { via 2 $x [expr {$sy * $vd}] 0 }
}
foreach x [list -$uV $uV] { vline m3 $x -$vd $vd }
R m2 [expr {-$ring}] -0.2 [expr {-$uRT + 1.91}] 0.2
R m2 [expr {$uRT - 1.91}] -0.2 $ring 0.2
foreach x [list [expr {-$ring + 0.15}] [expr {$ring - 0.15}]] { via 1 $x 0 }
tie p -$ring -$vTop $ring [expr {-$vTop + 0.3}]
tie p -$ring [expr {$vTop - 0.3}] $ring $vTop
tie p -$ring -$vTop [expr {-$ring + 0.3}] $vTop
tie p [expr {$ring - 0.3}] -$vTop $ring $vTop

# ---------------------------------------------------------------- ports --
label_at VDDC m2 0 $vd
label_at VSS m2 [expr {-$uH - 2}] 0
label_at VB1 m4 0 [expr {$vTop - 0.7}]
label_at INP m3 [xk -$uc $nf $nf] 4.0
label_at INN m3 [xk $uc $nf 0] 4.0
label_at G1P m4 [expr {-$uc - 3}] $vG1
label_at G1N m4 [expr {$uc + 3}] $vG1
label_at G2P m4 [expr {-$uc - 3}] $vG2
label_at G2N m4 [expr {$uc + 3}] $vG2
label_at TP m2 -$uc $vT
label_at TN m2 $uc $vT
label_at COP m2 -$uc $vCOP
label_at CON m2 $uc $vCOP

# --------------------------------------------------------------- output --
select top cell
writeall force lna_core {*}[lmap key [array names cell] {set cell($key)}]
gds write lna_core.gds

# Magic leaves EXTBlock (111/0) off rppd and rhigh, and nSD (7/0) off rhigh:
# KLayout adds them, over each resistor's poly and over rhigh's pSD.
set fix [open lna_core_marks.py w]
puts $fix {
import klayout.db as db
ly = db.Layout()
ly.read(gds)
top = ly.top_cell()
L = lambda l, d: ly.layer(l, d)
res = db.Region(top.begin_shapes_rec(L(128, 0)))
poly = (db.Region(top.begin_shapes_rec(L(5, 0))) + res).merged().interacting(res)
top.shapes(L(111, 0)).insert(poly.sized(180).sized(160).sized(-160))
rh = db.Region()
for inst in top.each_inst():
    if inst.cell.name.startswith("rhigh"):
        rh.insert(db.Region(inst.cell.begin_shapes_rec(L(128, 0))).transformed(inst.cplx_trans))
nsd = db.Region(top.begin_shapes_rec(L(14, 0))).merged().interacting(rh)
for array in rh.sized(500).merged().each():
    near = nsd.interacting(db.Region(array))
    if not near.bbox().inside(array.bbox().enlarged(1000, 1000)):
        raise SystemExit("the pSD over rhigh has merged with other pSD")
top.shapes(L(7, 0)).insert(nsd)
ly.write(gds)
}
close $fix
# A failed run leaves no GDS, so make stops; its warnings are only printed.
if {[catch {exec klayout -b -r lna_core_marks.py -rd gds=lna_core.gds 2>@1} out opts]} {
    puts "lna_core_marks.py: $out"
    if {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} { file delete lna_core.gds }
}
quit -noprompt
