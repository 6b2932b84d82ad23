* p1db.sp  nyala_front input 1 dB compression at 1 GHz
* CPU time at tt: 20.01 s on the schematic netlists (signoff sim, one ngspice thread)
.include $ROOT/spice/nyala_front.spice

* -------------------------------------------------------------- tone steps --
.param fin    = 1e9
.param tstep  = 8e-9
.param settle = 3e-9
.param pstart = -35
.param steps  = 24
.csparam fin    = {fin}
.csparam tstep  = {tstep}
.csparam settle = {settle}
.csparam steps  = {steps}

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
* Floating, because the input pins bias themselves. The available power
* rises 1 dB a step, and each step starts on a zero crossing of the tone.
Bs       sp     sn     v = {sqrt(0.8)}*pow(10, ({pstart} + floor(time/{tstep}))/20)
+                          * sin(2*pi*{fin}*time)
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
let tstop = steps*tstep
tran 10p $&tstop 0 10p

let vod = v(outp)-v(outn)
let vs = v(sp)-v(sn)
set wr_singlescale
set wr_vecnames
wrdata p1db.dat vod vs
echo "frequency $&fin" > p1db_plan.txt
echo "step $&tstep" >> p1db_plan.txt
echo "settle $&settle" >> p1db_plan.txt
echo "steps $&steps" >> p1db_plan.txt
.endc
.end
