* cmloop.sp  nyala_front common-mode loop gain and phase margin
* CPU time at tt: 1.51 s on the schematic netlists (signoff sim, one ngspice thread)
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
* Floating and quiet, because the input pins bias themselves.
Vs       sp     sn     0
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
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 itest vcmfbo vcmfbi
+ nyala_front_open

* -------------------------------------------------------------- tian probe --
* The series source closes the loop at DC. Its AC drive and the injected
* current take turns, one run each.
Vprobe   vcmfbo vcmfbi dc 0 ac 1
Iprobe   0      vcmfbo dc 0 ac 0

.control
save vcmfbo vcmfbi vprobe#branch

* voltage injection
ac dec 40 10 1g
let tv = -v(vcmfbo)/v(vcmfbi)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
let ti = (1 - vprobe#branch)/vprobe#branch

* return ratio, positive at DC for negative feedback
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_mag=1 fall=1
meas ac phase_ugf_deg find loop_deg when loop_mag=1 fall=1
let ugf_mhz = ugf_hz/1e6
let phase_margin_deg = 180 + phase_ugf_deg
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
