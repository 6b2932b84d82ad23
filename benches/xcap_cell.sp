* xcap_cell.sp  lna_xcap coupling into the core gates, both halves
* CPU time at tt: under 1 s (operating point and four AC points)

* ------------------------------------------------------------ bias points --
* Node voltages of the core at tt, code 8 (op testbench): X, T, core output
* and VB1. The ratios below hardly move with them.
.param vx   = 0.470
.param vt   = 0.223
.param vout = 0.844
.param vb1  = 1.003

Vinp     inp    0      dc {vx}   ac 0
Vinn     inn    0      dc {vx}   ac 0
Vtp      tp     0      dc {vt}   ac 0
Vtn      tn     0      dc {vt}   ac 0
Vcop     cop    0      dc {vout}
Vcon     con    0      dc {vout}
Vvb1     vb1    0      dc {vb1}

* ---------------------------------------------------------------------- dut --
xdut inp inn g2p g2n tp tn g1p g1n 0 lna_xcap

* ------------------------------------------------------------- gate loads --
* The core's own devices at its own sizes, so each plate sees the gate that
* it drives in lna_core.
xm1p     cop    g1p    inp    0      sg13_lv_nmos w=96u l=0.13u ng=48
xm1n     con    g1n    inn    0      sg13_lv_nmos w=96u l=0.13u ng=48
xm2p     tp     g2p    inp    inp    sg13_lv_pmos w=192u l=0.13u ng=96
xm2n     tn     g2n    inn    inn    sg13_lv_pmos w=192u l=0.13u ng=96
xrbp     vb1    g1p    0      rhigh  w=1e-6 l=21e-6 b=0 m=1
xrbn     vb1    g1n    0      rhigh  w=1e-6 l=21e-6 b=0 m=1
xrgp     g2p    0      0      rhigh  w=1e-6 l=21e-6 b=0 m=1
xrgn     g2n    0      0      rhigh  w=1e-6 l=21e-6 b=0 m=1

.control
save inp inn tp tn g1p g1n g2p g2n
op

* one plate driven at a time, 1 GHz
alter vinp acmag = 1
ac lin 1 1g 1g
let xcap_cc_p = mag(v(g2n)/v(inp))
alter vinp acmag = 0
alter vinn acmag = 1
ac lin 1 1g 1g
let xcap_cc_n = mag(v(g2p)/v(inn))
alter vinn acmag = 0
alter vtp acmag = 1
ac lin 1 1g 1g
let xcap_cac_p = mag(v(g1n)/v(tp))
alter vtp acmag = 0
alter vtn acmag = 1
ac lin 1 1g 1g
let xcap_cac_n = mag(v(g1p)/v(tn))

* mismatch between halves, worse of the two pairs
let cc_pct  = 200*abs(ac1.xcap_cc_p - ac2.xcap_cc_n)/(ac1.xcap_cc_p + ac2.xcap_cc_n)
let cac_pct = 200*abs(ac3.xcap_cac_p - ac4.xcap_cac_n)/(ac3.xcap_cac_p + ac4.xcap_cac_n)
let xcap_mismatch_pct = cc_pct
if cac_pct > xcap_mismatch_pct
  let xcap_mismatch_pct = cac_pct
end

let cc_p  = ac1.xcap_cc_p
let cc_n  = ac2.xcap_cc_n
let cac_p = ac3.xcap_cac_p
let cac_n = ac4.xcap_cac_n
echo "xcap_cc_p = $&cc_p"
echo "xcap_cc_n = $&cc_n"
echo "xcap_cac_p = $&cac_p"
echo "xcap_cac_n = $&cac_n"
echo "xcap_mismatch_pct = $&xcap_mismatch_pct"
.endc
.end
