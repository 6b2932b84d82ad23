* op.sp  nyala_front core operating point and boost ratio
* CPU time at tt: 2.3 s with trim search and code 8 run, on the schematic netlists (signoff sim --schematic, one ngspice thread)
* The device probes name schematic instances, so the bench runs with --schematic.
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      {vdd33}
Vvdd     vdd    0      {vdd}

* ------------------------------------------------------------------- source --
Vs       sp     sn     dc 0 ac 1

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 gstep itest nyala_front

.control
.include $ROOT/benches/trim_search.ctl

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

* untrimmed, code 8
set trim_set = 8
.include $ROOT/benches/trim_set.ctl
op
let core_x_code8_v   = v(inp)
let core_out_code8_v = v(xdut.xloop.cop)
let vdd33_code8_ma   = -1e3*i(vvdd33)
echo "core_x_code8_v = $&core_x_code8_v"
echo "core_out_code8_v = $&core_out_code8_v"
echo "vdd33_code8_ma = $&vdd33_code8_ma"
.endc
.end
