* harness.sp  source, pads, load, reference and trim drive of the macro

* ---------------------------------------------------------------- reference --
* The chip's bias generator is a kit PMOS mirror on the VDD net, so the IREF
* pin sees a real compliance. A deck can start the current at iref_start.
.param iref       = 10u
.param iref_start = {iref}
xmref    nref   nref   vdd    vdd    sg13_lv_pmos w=20u l=2u ng=4
xmiref   irefm  nref   vdd    vdd    sg13_lv_pmos w=20u l=2u ng=4
Iref     nref   0      dc {iref} pwl(0 {iref_start} 10u {iref})
Viref    irefm  iref   0

* ---------------------------------------------------------------- test pin --
Vitest   vdd33  itest  0

* --------------------------------------------------------------- trim drive --
* Each TRIM pin is driven as a register output would be: two kit inverters on
* the VDD net, then 1 kohm of routing. Decks set the code on vcode3..vcode0
* with trim_set.ctl, and trim_search.ctl picks it against the target.
.subckt trim_driver in out vdd vss
xmp1     mid    in     vdd    vdd    sg13_lv_pmos w=1.12u l=0.13u ng=1
xmn1     mid    in     vss    vss    sg13_lv_nmos w=0.74u l=0.13u ng=1
xmp2     drv    mid    vdd    vdd    sg13_lv_pmos w=1.12u l=0.13u ng=1
xmn2     drv    mid    vss    vss    sg13_lv_nmos w=0.74u l=0.13u ng=1
Rroute   drv    out    1k
.ends trim_driver

* The whole bench drives code3..code0 and codeg from nyala_ctrl instead. It
* sets trim_ctrl to 1 after this include, because the last definition is used.
* GSTEP takes the same driver. A deck picks the low-gain mode with gstep = 1,
* or in its control part with 'alter vcodeg dc = VDD'.
.param trim_ctrl = 0
.param gstep     = 0
.if (trim_ctrl == 0)
Vcode3   code3  0      dc {vdd}
Vcode2   code2  0      dc 0
Vcode1   code1  0      dc 0
Vcode0   code0  0      dc 0
Vcodeg   codeg  0      dc {gstep*vdd}
.endif
xtrim3   code3  trim3  vdd    0      trim_driver
xtrim2   code2  trim2  vdd    0      trim_driver
xtrim1   code1  trim1  vdd    0      trim_driver
xtrim0   code0  trim0  vdd    0      trim_driver
xgstep   codeg  gstep  vdd    0      trim_driver

.include $ROOT/benches/trim_target.sp

* ------------------------------------------------------------------- source --
* 100 ohm differential and floating, because the input pins bias themselves.
* The resistors are noiseless, and the noise bench adds 4kT0R at 290 K.
Rsp      sp     inp    50 noisy=0
Rsn      sn     inn    50 noisy=0
Cpadp    inp    0      100f
Cpadn    inn    0      100f

* --------------------------------------------------------------- mixer load --
xrlp     outp   0      0      rppd w=2e-6 l=7.46e-6 b=0 m=1
xrln     outn   0      0      rppd w=2e-6 l=7.46e-6 b=0 m=1
xclp     outp   0      cap_cmim w=11.5e-6 l=11.5e-6 m=1
xcln     outn   0      cap_cmim w=11.5e-6 l=11.5e-6 m=1
