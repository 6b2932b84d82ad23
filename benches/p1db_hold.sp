* p1db_hold.sp  nyala_front compression of a 1 GHz tone held for 2 us
* CPU time at ss_cold: about 250 s on the schematic netlists (signoff sim, one ngspice thread)
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp

* -------------------------------------------------------------------- tone --
* A small tone first gives the reference gain, then the tone at phold is held
* for 2 us, five of the slowest bias time constants, before its window.
.param fin    = 1e9
.param psmall = -35
.param phold  = -21
.param tsmall = 20e-9
.param thold  = 2e-6
.param window = 5e-9
.csparam fin    = {fin}
.csparam tsmall = {tsmall}
.csparam thold  = {thold}
.csparam window = {window}
.csparam phold  = {phold}

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      {vdd33}
Vvdd     vdd    0      {vdd}

* ------------------------------------------------------------------- source --
Bs       sp     sn     v = {sqrt(0.8)}*pow(10, ((time < {tsmall}) ? {psmall} : {phold})/20)
+                          * sin(2*pi*{fin}*time)

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 itest nyala_front

.option method=gear reltol=1e-4

.control
save outp outn sp sn
let tstop = tsmall + thold
tran 10p $&tstop 0 10p

let vod = v(outp)-v(outn)
let vs = v(sp)-v(sn)
set wr_singlescale
set wr_vecnames
wrdata p1db_hold.dat vod vs
let small_start = tsmall - 3*window
let held_start = tstop - window
echo "frequency $&fin" > p1db_hold_plan.txt
echo "level $&phold" >> p1db_hold_plan.txt
echo "small_start $&small_start" >> p1db_hold_plan.txt
echo "small_stop $&tsmall" >> p1db_hold_plan.txt
echo "held_start $&held_start" >> p1db_hold_plan.txt
echo "held_stop $&tstop" >> p1db_hold_plan.txt
.endc
.end
