* p1db.sp  nyala_front input 1 dB compression at 1 GHz
* CPU time at tt: 150 s for the trimmed and code 8 staircases with the trim search, lna_core, lna_xcap and cm_sense extracted (one ngspice thread); benches/p1db_run.tcl then runs the held tones, about 11 min, and gives the times of the low-gain decks
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp

* -------------------------------------------------------------- tone steps --
.param fin    = 1e9
.param tstep  = 8e-9
.param settle = 3e-9
.param pstart = -35
.param steps  = 24
.param code8  = 1
.csparam code8  = {code8}
.csparam fin    = {fin}
.csparam tstep  = {tstep}
.csparam settle = {settle}
.csparam steps  = {steps}

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      {vdd33}
Vvdd     vdd    0      {vdd}

* ------------------------------------------------------------------- source --
Bs       sp     sn     v = {sqrt(0.8)}*pow(10, ({pstart} + floor(time/{tstep}))/20)
+                          * sin(2*pi*{fin}*time)

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 gstep itest nyala_front

.option method=gear reltol=1e-4

.control
.include $ROOT/benches/trim_search.ctl

save outp outn sp sn
let tstop = steps*tstep
set tstop = "$&tstop"
tran 25p $tstop 0 25p

let vod = v(outp)-v(outn)
let vs = v(sp)-v(sn)
set wr_singlescale
set wr_vecnames
wrdata p1db.dat vod vs

* untrimmed, code 8, unless the low-gain run leaves it out
if code8 > 0
  set trim_set = 8
  .include $ROOT/benches/trim_set.ctl
  tran 25p $tstop 0 25p
  let vod = v(outp)-v(outn)
  let vs = v(sp)-v(sn)
  wrdata p1db_code8.dat vod vs
end

echo "frequency $&fin" > p1db_plan.txt
echo "step $&tstep" >> p1db_plan.txt
echo "settle $&settle" >> p1db_plan.txt
echo "steps $&steps" >> p1db_plan.txt
.endc
.end
