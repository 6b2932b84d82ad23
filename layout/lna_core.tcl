# ----------------------------------------------------------------------------
# lna_core.tcl        layout of the Gm-boosted common-gate core, both halves
# ----------------------------------------------------------------------------
# Run by `make layout` in build/layout; writes lna_core.mag and lna_core.gds.
#
# Floor plan (um, x across, y up; half P = "A", half N = "B"):
#   y  10.4  VDDC bar over the R1 array  D R1P R1N R1N R1P D  (rppd, w = 1 each)
#   y   2.9  COP link (Metal4) and CON bar (Metal2) under the R1 array
#   y   0    M1 row     A(24) | B(48) | A(24)   nmos, one dummy finger each end
#   y  -1.9  INP | INN | INP Metal1 buses on the n-well ties
#   y  -3.5  M2 row 1   A(24) | B(48) | A(24)   pmos, each column its own n-well
#   y  -6.9  M2 row 2   A(24) | B(48) | A(24)
#   y -11.8  RT array   D RTP RTN RTN RTP D     (rppd, w = 1 each)
#   left     RB/RG array  D RBP RBN RGP RGN RGN RGP RBN RBP D  (rhigh, two
#            series halves each); a VSS substrate ring around everything.
# Each 2 um finger is a kit generator finger. Every half is split ABBA about
# the centre line, so both halves share one centroid. Metal3 runs vertically,
# Metal4 horizontally. The outer end contacts of each finger row are the
# sources, so COP and CON take the inner contacts only. The contacts cover half
# of each finger and the drain vias the 40 % next to the gate, so drain and
# source metal face each other over half a finger: that keeps about 10 fF of
# drain-to-source fringe off each core output.

file delete -force lna_core.mag
load lna_core -silent

# -------------------------------------------------------------- helpers --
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
# Vertical Metal3 (as wide as the via pads) and horizontal Metal4 (0.3 um) wires.
proc m3v {x y1 y2} { R m3 [expr {$x-0.19}] [expr {min($y1,$y2)-0.19}] [expr {$x+0.19}] [expr {max($y1,$y2)+0.19}] }
proc m4h {y x1 x2} { R m4 [expr {min($x1,$x2)-0.15}] [expr {$y-0.15}] [expr {max($x1,$x2)+0.15}] [expr {$y+0.15}] }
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
set mos {w 2 l 0.13 guard 0 conn_gates 0 viagate 0 viasrc 0 diffcov 50}
foreach {key type nf top} {nA sg13_lv_nmos 26 1  nB sg13_lv_nmos 50 1
                           pA sg13_lv_pmos 26 0  pB sg13_lv_pmos 50 0} {
    set cell($key) [magic::gencell_makecell sg13g2::$type {*}$mos nf $nf \
                        topc $top botc [expr {1 - $top}] viadrn [lindex {+40 -40} $top]]
}
set res {w 1 guard 0 bar 0}
set cell(r1) [magic::gencell_makecell sg13g2::rppd {*}$res l 7.04]
set cell(rt) [magic::gencell_makecell sg13g2::rppd {*}$res l 4.35]
set cell(rh) [magic::gencell_makecell sg13g2::rhigh {*}$res l 10.5]
load lna_core
select top cell

# ------------------------------------------------------- transistor rows --
# One unit: nf fingers, the first and last dummies tied to the end source.
# Contact k sits at xk(k); even k carry Via1 and Metal2 (drains, and the
# dummies' outer ends), odd k are sources. s = 1: gate contacts on top.
proc xk {cx nf k} { return [expr {$cx + ($k - $nf / 2.0) * $::P}] }
proc unit {key name cx cy nf s drain_to source_to} {
    place $::cell($key) $name $cx $cy
    # heights from the generator's drawing: gate contacts at 1.125, contacted
    # stripes from -0.56 to 0.37, drain vias from 0 to 0.73 (mirrored for s = -1)
    foreach {var v} {yg 1.125 ysd 0.5 ygt 1.205 ygb 1.045 ypb 1.015 ypt 1.265 ydr 0.6 ysr -0.5} {
        set $var [expr {$cy + $s * $v}]
    }
    # gate bar over the real fingers, and a via stack at the centre
    R m1 [expr {[xk $cx $nf 1] + $::P/2 - 0.13}] $ygb [expr {[xk $cx $nf [expr {$nf-2}]] + $::P/2 + 0.13}] $ygt
    R m1 [expr {$cx - 0.25}] $ypb [expr {$cx + 0.25}] $ypt
    stack $cx $yg 1 3 0
    # dummy gates to their outer contacts
    foreach {k dir} [list 0 1 $nf -1] {
        set xc [xk $cx $nf $k]
        R m1 [expr {$xc - 0.15}] $ysd [expr {$xc + 0.15}] $ygt
        R m1 [expr {$xc - 0.15 * $dir}] $ygb [expr {$xc + ($::P/2 + 0.13) * $dir}] $ygt
    }
    # sources (odd k and both ends) to the source bus, drains to the drain bus
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [xk $cx $nf $k]
        if {$k % 2 == 1 || $k == 0 || $k == $nf} {
            R m1 [expr {$xc - 0.13}] $ysr [expr {$xc + 0.13}] $source_to
        } elseif {$k >= 2 && $k <= $nf - 2} {
            R m2 [expr {$xc - 0.1}] $ydr [expr {$xc + 0.1}] $drain_to
        }
    }
}
# Buses: Metal1 source bus over an n-tie (pmos columns) and Metal2 drain bus.
proc sbus {cx nf yc} { R m1 [expr {[xk $cx $nf 0] - 0.15}] [expr {$yc-0.2}] [expr {[xk $cx $nf $nf] + 0.15}] [expr {$yc+0.2}] }
proc dbus {cx nf yc} { R m2 [expr {[xk $cx $nf 2] - 0.1}] [expr {$yc-0.2}] [expr {[xk $cx $nf [expr {$nf-2}]] + 0.1}] [expr {$yc+0.2}] }

set xA 22.48                  ;# centres of the outer (half P) columns
set cols [list nA pA -$xA 26 P  nB pB 0 50 N  nA pA $xA 26 P]
set y1 0.0                    ;# M1 row
set y2 -3.495                 ;# M2 row 1
set y3 -6.945                 ;# M2 row 2
set ysb1 -1.85                ;# INP/INN bus under M1, over M2 row 1
set ysb2 -5.3                 ;# INP/INN bus of M2 row 2
# heights of the horizontal Metal4 wires, the two halves' gates kept apart
set yG1P 0.55; set yG1N -0.85; set yINP -3.5; set yTP -5.7; set yG2P -6.75; set yG2N -7.85
set i 0
foreach {nkey pkey cx nf half} $cols {
    incr i
    unit $nkey xm1_$i $cx $y1 $nf 1 1.95 [expr {$ysb1 + 0.2}]
    unit $pkey xm2a_$i $cx $y2 $nf -1 [expr {$y2 - 1.95}] [expr {$ysb1 - 0.2}]
    unit $pkey xm2b_$i $cx $y3 $nf -1 [expr {$y3 - 1.95}] [expr {$ysb2 - 0.2}]
    dbus $cx $nf 1.75
    dbus $cx $nf [expr {$y2 - 1.75}]
    dbus $cx $nf [expr {$y3 - 1.75}]
    sbus $cx $nf $ysb1
    sbus $cx $nf $ysb2
    # the column's n-well, tied to its source under both source buses
    set xl [expr {[xk $cx $nf 0] - 0.15}]
    set xr [expr {[xk $cx $nf $nf] + 0.15}]
    R nwell [expr {$xl - 0.4}] -8.35 [expr {$xr + 0.4}] -1.45
    tie n $xl [expr {$ysb1 - 0.15}] $xr [expr {$ysb1 + 0.15}]
    tie n $xl [expr {$ysb2 - 0.15}] $xr [expr {$ysb2 + 0.15}]
    # source straps from the upper bus to row 2's bus, at both column ends
    foreach k [list 0 $nf] {
        set x [xk $cx $nf $k]
        stack $x $ysb1 1 3
        stack $x $ysb2 1 3
        m3v $x $ysb1 $ysb2
        if {$half eq "P" && ($x - $cx) * $cx < 0} { via 3 $x $::yINP }
    }
    # drain straps joining the two M2 rows' drain buses
    set dx [expr {$half eq "P" ? 3.06 : 6.12}]
    foreach x [list [expr {$cx - $dx}] [expr {$cx + $dx}]] {
        via 2 $x [expr {$y2 - 1.75}]
        via 2 $x [expr {$y3 - 1.75}]
        m3v $x [expr {$y2 - 1.75}] [expr {$y3 - 1.75}]
        if {$half eq "P" && ($x - $cx) * $cx < 0} { via 3 $x $::yTP }
    }
    # M2 gates: row 1 to row 2, then to the G2 wire
    m3v $cx [expr {$y2 - 1.125}] [expr {$y3 - 1.125}]
    via 3 $cx [expr {$half eq "P" ? $::yG2P : $::yG2N}]
    # M1 gate down to the G1 wire
    m3v $cx 1.125 [expr {$half eq "P" ? $::yG1P : $::yG1N}]
    via 3 $cx [expr {$half eq "P" ? $::yG1P : $::yG1N}]
    # COP: the outer columns' drain buses up to the COP link
    if {$half eq "P"} {
        set x [expr {$cx - 5.1 * ($cx > 0 ? 1 : -1)}]
        via 2 $x 1.75
        m3v $x 1.75 2.9
        via 3 $x 2.9
    }
}

# --------------------------------------------------------- rppd arrays --
# Six stripes at 1.48 um: dummy, P, N, N, P, dummy. A dummy's ends are joined
# over its body and go to VSS.
set rp 1.48
proc rx {i} { return [expr {($i - 2.5) * $::rp}] }
set yR1 6.66
set yRT -11.8
for {set i 0} {$i < 6} {incr i} {
    place $cell(r1) xr1_$i [rx $i] $yR1
    place $cell(rt) xrt_$i [rx $i] $yRT
}
foreach i {0 5} {
    R m1 [expr {[rx $i]-0.3}] [expr {$yR1-3.8}] [expr {[rx $i]+0.3}] 11.3
    R m1 [expr {[rx $i]-0.3}] [expr {$yRT-2.45}] [expr {[rx $i]+0.3}] [expr {$yRT+2.45}]
}
# R1: tops on VDDC, P bottoms to the COP link, N bottoms down to CON's bus
set yb [expr {$yR1 - 3.76}]
R m2 [expr {[rx 1]-0.43}] [expr {$yR1+3.575}] [expr {[rx 4]+0.43}] [expr {$yR1+3.945}]
R m2 [expr {[rx 2]-0.43}] [expr {$yR1-3.945}] [expr {[rx 3]+0.43}] [expr {$yR1-3.575}]
R m2 -0.15 1.9 0.15 [expr {$yR1-3.7}]
foreach i {1 4} { stack [rx $i] $yb 2 4 }
m4h 2.9 [expr {-$xA + 5.1}] [expr {$xA - 5.1}]
# RT: P tops up to the TP link, N tops to TN's bus, bottoms on VSS
set yt [expr {$yRT + 2.415}]
R m2 [expr {[rx 2]-0.43}] [expr {$yRT+2.23}] [expr {[rx 3]+0.43}] [expr {$yRT+2.6}]
R m2 -0.15 [expr {$yRT+2.5}] 0.15 [expr {$y3 - 1.75}]
foreach i {1 4} {
    via 2 [rx $i] $yt
    m3v [rx $i] $yt $yTP
    via 3 [rx $i] $yTP
}
R m2 [expr {[rx 0]-0.43}] [expr {$yRT-2.6}] [expr {[rx 5]+0.43}] [expr {$yRT-2.23}]
foreach x {-2.96 0 2.96} { R m2 [expr {$x-0.2}] -15.65 [expr {$x+0.2}] [expr {$yRT-2.3}]; via 1 $x -15.45 }

# ----------------------------------------------------------- rhigh array --
# D RBP RBN RGP RGN RGN RGP RBN RBP D; each resistor is two 10.5 um halves in
# series, joined at the bottom by nested Metal2 links.
proc hx {i} { return [expr {-45.02 + $i * $::rp}] }
for {set i 0} {$i < 10} {incr i} { place $cell(rh) xrh_$i [hx $i] 0 }
set ht 5.49
set hb -5.49
foreach i {0 9} {
    R m1 [expr {[hx $i]-0.3}] [expr {$hb-0.1}] [expr {[hx $i]+0.3}] 11.3
}
R m2 [hx 4] [expr {$hb-0.185}] [hx 5] [expr {$hb+0.185}]
foreach {a b y} {3 6 -6.3  2 7 -7.1  1 8 -7.9} {
    R m2 [expr {[hx $a]-0.15}] [expr {$y-0.15}] [expr {[hx $b]+0.15}] [expr {$y+0.15}]
    foreach i [list $a $b] { R m2 [expr {[hx $i]-0.15}] [expr {$y-0.15}] [expr {[hx $i]+0.15}] $hb }
}
R m2 [hx 1] [expr {$ht-0.185}] [hx 2] [expr {$ht+0.185}]
R m2 [hx 5] [expr {$ht-0.185}] [hx 6] [expr {$ht+0.185}]
set xv [expr {([hx 5] + [hx 6]) / 2.0}]
R m2 [expr {$xv-0.2}] $ht [expr {$xv+0.2}] 11.65
via 1 $xv 11.45
foreach {i y} [list 8 $yG1P 7 $yG1N 3 $yG2P 4 $yG2N] {
    via 2 [hx $i] $ht
    m3v [hx $i] $ht $y
    via 3 [hx $i] $y
}

# --------------------------------------------------------- Metal4 wires --
m4h $yG1P [hx 8] $xA                               ;# G1P
m4h $yG1N [hx 7] 0                                ;# G1N
m4h $yINP [xk -$xA 26 26] [xk $xA 26 0]           ;# INP, inner straps
m4h $yTP [expr {-$xA + 3.06}] [expr {$xA - 3.06}] ;# TP, inner straps
m4h $yG2P [hx 3] $xA                              ;# G2P
m4h $yG2N [hx 4] 0                                ;# G2N

# ------------------------------------------------------- substrate ring --
set rl -46.9; set rr 30.5; set rb -15.6; set rtop 11.6
tie p $rl $rb $rr [expr {$rb + 0.3}]
tie p $rl [expr {$rtop - 0.3}] $rr $rtop
tie p $rl $rb [expr {$rl + 0.3}] $rtop
tie p [expr {$rr - 0.3}] $rb $rr $rtop

# ---------------------------------------------------------------- ports --
label_at VDDC m2 0 [expr {$yR1 + 3.76}]
label_at VSS m2 0 [expr {$yRT - 2.415}]
label_at VB1 m2 [expr {([hx 1] + [hx 2]) / 2.0}] $ht
label_at INP m4 0 $yINP
label_at INN m3 [xk 0 50 50] -3.0
label_at G1P m4 -10 $yG1P
label_at G1N m4 -10 $yG1N
label_at G2P m4 -10 $yG2P
label_at G2N m4 -10 $yG2N
label_at TP m4 -10 $yTP
label_at TN m2 0 [expr {$y3 - 1.75}]
label_at COP m4 -10 2.9
label_at CON m2 0 2.5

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
if not nsd.bbox().inside(rh.bbox().enlarged(1000, 1000)):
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
