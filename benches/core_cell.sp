* core_cell.sp  lna_core alone: gain from the source to COP-CON at 1 GHz
* CPU time at tt: under 1 s (one operating point, two AC points)

* ---------------------------------------------------------------- supplies --
* The core rail at the corner's VDD (VDDC tracks VDD at DC) and VB1 at the
* macro's operating point (about 1.0 V at code 8).
.param vb1 = 1.0
Vvddc    vddc   0      {vdd}
Vvb1     vb1    0      {vb1}

* ------------------------------------------------------------------ source --
* 100 ohm differential and floating: the inputs bias themselves through M2
* and RT. The pads are 100 fF each, as in the macro's harness.
Vs       sp     sn     dc 0 ac 1
Rsp      sp     inp    50
Rsn      sn     inn    50
Cpadp    inp    0      100f
Cpadn    inn    0      100f

* ---------------------------------------------------------------------- dut --
xdut vddc 0 vb1 inp inn g1p g1n g2p g2n tp tn cop con lna_core

* ------------------------------------------------------------ boost network --
* The cross-coupled capacitors of lna_xcap at its sizes (CC 36 x 36 um into
* the M2 gates, CAC 20 x 20 um into the M1 gates), so the gain is the boosted
* one. Each core output carries 25 fF for the wiring, coupling capacitor and
* follower gate outside this cell (half of the 50 fF output budget).
xccp     g2n    inp    cap_cmim w=36e-6 l=36e-6 m=1
xccn     g2p    inn    cap_cmim w=36e-6 l=36e-6 m=1
xcacp    tp     g1n    cap_cmim w=20e-6 l=20e-6 m=1
xcacn    tn     g1p    cap_cmim w=20e-6 l=20e-6 m=1
Cloadp   cop    0      25f
Cloadn   con    0      25f
Iout     0      cop    dc 0 ac 0

.control
save inp inn cop con tp vvddc#branch
op
let core_ic_ma = -0.5e3*i(vvddc)
let core_x_v   = v(inp)
let core_t_v   = v(tp)
let core_out_v = v(cop)
echo "core_ic_ma = $&core_ic_ma"
echo "core_x_v = $&core_x_v"
echo "core_t_v = $&core_t_v"
echo "core_out_v = $&core_out_v"

ac lin 1 1g 1g
* gain over the source's available voltage (Vs/2), and the match: the source
* current is (Vs - vd)/100 ohm, and one half's conductance is 2/Zin
let vd = v(inp) - v(inn)
let core_gain_1g_db = db((v(cop) - v(con))/0.5)
let yin = (1 - vd)/(100*vd)
let core_gin_1g_ms = 2e3*real(yin)
let core_s11_1g_db = db((vd/(1 - vd)*100 - 100)/(vd/(1 - vd)*100 + 100))
echo "core_gain_1g_db = $&core_gain_1g_db"
echo "core_gin_1g_ms = $&core_gin_1g_ms"
echo "core_s11_1g_db = $&core_s11_1g_db"

* capacitance of the cell at COP, less the bench's own 25 fF
alter vs acmag = 0
alter iout acmag = 1
ac lin 1 1g 1g
let core_cout_ff = 1e15*imag(1/v(cop))/(2*pi*1e9) - 25
echo "core_cout_ff = $&core_cout_ff"
.endc
.end
