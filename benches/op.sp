* op.sp  nyala_front core operating point and boost ratio
* CPU time at tt: about 1 s on the schematic netlists (signoff sim, one ngspice thread)
.include $ROOT/spice/nyala_front.spice

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      {vdd33}
Vvdd     vdd    0      {vdd}
Vitest   vdd33  itest  0

* ---------------------------------------------------------------- reference --
xmref    nref   nref   vdd    vdd    sg13_lv_pmos w=20u l=2u ng=4
xmiref   iref   nref   vdd    vdd    sg13_lv_pmos w=20u l=2u ng=4
Iref     nref   0      10u

* ---------------------------------------------------------------- trim code --
Vtrim3   t3     0      {vdd}
Vtrim2   t2     0      0
Vtrim1   t1     0      0
Vtrim0   t0     0      0
Rtrim3   t3     trim3  1k
Rtrim2   t2     trim2  1k
Rtrim1   t1     trim1  1k
Rtrim0   t0     trim0  1k

* ------------------------------------------------------------------- source --
* Floating, because the input pins bias themselves.
Vs       sp     sn     dc 0 ac 1
Rsp      sp     inp    50
Rsn      sn     inn    50
Cpadp    inp    0      100f
Cpadn    inn    0      100f

* --------------------------------------------------------------- mixer load --
xrlp     outp   0      0      rppd w=2e-6 l=7.46e-6 b=0 m=1
xrln     outn   0      0      rppd w=2e-6 l=7.46e-6 b=0 m=1
xclp     outp   0      cap_cmim w=11.5e-6 l=11.5e-6 m=1
xcln     outn   0      cap_cmim w=11.5e-6 l=11.5e-6 m=1

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 itest nyala_front

.control
op
let core_vddc_v  = v(xdut.xloop.vddc)
let core_x_v     = v(inp)
let core_t_v     = v(xdut.xloop.tp)
let core_out_v   = v(xdut.xloop.cop)
let core_vb1_v   = v(xdut.xloop.vb1)
let core_gm1_ms  = 1e3*@n.xdut.xloop.xcore.xm1p.nsg13_lv_nmos[gm]
let core_gmb1_ms = 1e3*@n.xdut.xloop.xcore.xm1p.nsg13_lv_nmos[gmb]
let core_gm2_ms  = 1e3*@n.xdut.xloop.xcore.xm2p.nsg13_lv_pmos[gm]
let vdd33_ma     = -1e3*i(vvdd33)
let vcmfb_v      = v(xdut.vcmfb)
let vref_v       = v(xdut.xloop.vref)
let out_cm_v     = 0.5*(v(outp)+v(outn))
echo "core_vddc_v = $&core_vddc_v"
echo "core_x_v = $&core_x_v"
echo "core_t_v = $&core_t_v"
echo "core_out_v = $&core_out_v"
echo "core_vb1_v = $&core_vb1_v"
echo "core_gm1_ms = $&core_gm1_ms"
echo "core_gmb1_ms = $&core_gmb1_ms"
echo "core_gm2_ms = $&core_gm2_ms"
echo "vdd33_ma = $&vdd33_ma"
echo "vcmfb_v = $&vcmfb_v"
echo "vref_v = $&vref_v"
echo "out_cm_v = $&out_cm_v"

* boost at the T nodes, (B - 1) against the differential input
ac lin 1 100meg 100meg
let boost = mag((v(xdut.xloop.tp)-v(xdut.xloop.tn))/(v(inp)-v(inn)))
echo "t_over_x_100m = $&boost"
.endc
.end
