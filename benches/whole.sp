* whole.sp  nyala_front gain of a small 1 GHz tone in transient
* CPU time at tt: 6.10 s on the schematic netlists (signoff sim, one ngspice thread)
.include $ROOT/spice/nyala_front.spice

* -------------------------------------------------------------------- tone --
.param fin    = 1e9
.param pin    = -40
.param tstop  = 50e-9
.param window = 30e-9
.csparam fin    = {fin}
.csparam tstop  = {tstop}
.csparam window = {window}

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      {vdd33}
Vvdd     vdd    0      {vdd}
Vitest   vdd33  itest  0

* ---------------------------------------------------------------- reference --
xmref    nref   nref   vdd    vdd    sg13_lv_pmos w=20u l=2u ng=4
xmiref   iref   nref   vdd    vdd    sg13_lv_pmos w=20u l=2u ng=4
Iref     nref   0      10u

* ---------------------------------------------------------------- trim code --
* Code 8 is held from the operating point on, so the bias is settled before
* any measurement. The sources keep 100 ps edges for any later code change.
Vtrim3   t3     0      pulse({vdd} 0 1 100p 100p 1 2)
Vtrim2   t2     0      pulse(0 {vdd} 1 100p 100p 1 2)
Vtrim1   t1     0      pulse(0 {vdd} 1 100p 100p 1 2)
Vtrim0   t0     0      pulse(0 {vdd} 1 100p 100p 1 2)
Rtrim3   t3     trim3  1k
Rtrim2   t2     trim2  1k
Rtrim1   t1     trim1  1k
Rtrim0   t0     trim0  1k

* ------------------------------------------------------------------- source --
* Floating, because the input pins bias themselves.
Vs       sp     sn     sin(0 {sqrt(0.8)*pow(10, pin/20)} {fin})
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

.option method=gear reltol=1e-4

.control
save outp outn sp sn
tran 10p $&tstop 0 10p

let vod = v(outp)-v(outn)
let vs = v(sp)-v(sn)
set wr_singlescale
set wr_vecnames
wrdata whole.dat vod vs
let start = tstop-window
echo "frequency $&fin" > whole_plan.txt
echo "start $&start" >> whole_plan.txt
echo "stop $&tstop" >> whole_plan.txt
.endc
.end
