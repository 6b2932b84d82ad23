* p1db_low.sp  nyala_front input 1 dB compression of a 100 MHz tone
* CPU time at tt: 3.6 min for one staircase with its trim search, lna_core, lna_xcap and cm_sense extracted (one ngspice thread)
* Run by benches/p1db_run.tcl beside the 1 GHz staircase with its own trim search (code -1): in the
* low-gain mode to place the held 100 MHz tones, and in the high-gain mode as a record (records).
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp

* -------------------------------------------------------------- tone steps --
* The time step is ten times that of the 1 GHz staircase, still 40 points a
* period. Each level lasts 20 periods, so the slow bias follows the level
* closer than on the 1 GHz staircase.
.param fin    = 100e6
.param tstep  = 200e-9
.param settle = 100e-9
.param tmax   = 250e-12
.param pstart = -36
.param steps  = 24
.param code   = 8
.csparam fin    = {fin}
.csparam tstep  = {tstep}
.csparam settle = {settle}
.csparam tmax   = {tmax}
.csparam steps  = {steps}
.csparam code   = {code}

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
if code >= 0
  set trim_force = "$&code"
end
.include $ROOT/benches/trim_search.ctl

save outp outn sp sn
let tstop = steps*tstep
set tstop = "$&tstop"
set tmax = "$&tmax"
tran $tmax $tstop 0 $tmax

let vod = v(outp)-v(outn)
let vs = v(sp)-v(sn)
set wr_singlescale
set wr_vecnames
wrdata p1db_low.dat vod vs

echo "frequency $&fin" > p1db_low_plan.txt
echo "step $&tstep" >> p1db_low_plan.txt
echo "settle $&settle" >> p1db_low_plan.txt
echo "steps $&steps" >> p1db_low_plan.txt
.endc
.end
