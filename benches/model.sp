* model.sp  nyala_front ac and low-power staircase for the model fit
* CPU time at tt: 49 s (96 s at ss_cold, which runs a second staircase at code 8) with trim search, lna_core, lna_xcap and cm_sense extracted (one ngspice thread)
* Run by benches/model_run.tcl, which fits the model to what it writes.
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp

* ------------------------------------------------------------- staircase --
* The reference level is held twice, so the difference between its two
* gains shows the numerical floor of the transient. Every level lasts a
* whole number of periods and its gain is read over the last window.
.param fin    = 1e9
.param tstep  = 8e-9
.param window = 5e-9
.param tmax   = 10e-12
.param level0 = -50
.param level1 = -50
.param level2 = -40
.param level3 = -37
.param level4 = -34
.param level5 = -31
.param level6 = -28
.param level7 = -25
.csparam fin    = {fin}
.csparam tstep  = {tstep}
.csparam window = {window}
.csparam tmax   = {tmax}

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      {vdd33}
Vvdd     vdd    0      {vdd}

* ------------------------------------------------------------------- source --
* The level steps at the end of a whole period, where the tone crosses zero.
Vlevel   level  0      pwl(0 {level0} {1*tstep} {level0} {1*tstep+1p} {level1}
+                          {2*tstep} {level1} {2*tstep+1p} {level2}
+                          {3*tstep} {level2} {3*tstep+1p} {level3}
+                          {4*tstep} {level3} {4*tstep+1p} {level4}
+                          {5*tstep} {level4} {5*tstep+1p} {level5}
+                          {6*tstep} {level5} {6*tstep+1p} {level6}
+                          {7*tstep} {level6} {7*tstep+1p} {level7})
Bs       sp     sm     v = {sqrt(0.8)}*pow(10, v(level)/20)*sin(2*pi*{fin}*time)
Vac      sm     sn     dc 0 ac 1

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 gstep itest nyala_front

.option method=gear reltol=1e-4

.control
.include $ROOT/benches/trim_search.ctl
set model_code = $trim_code
let tstop = 8*tstep
set tstop = "$&tstop"
set tmax = "$&tmax"
set wr_singlescale
set wr_vecnames
save outp outn sp sn

* ac at the trimmed code, code 8 and code 9, for the gain step
foreach model_try $model_code 8 9
  set trim_set = $model_try
  .include $ROOT/benches/trim_set.ctl
  ac dec 40 10meg 3g
  let gain = mag((v(outp)-v(outn))/0.5)
  wrdata model_ac_$model_try gain
end

* staircase at the trimmed code and at code 8, once when they are the same
set model_stairs = ( $model_code 8 )
if $model_code = 8
  set model_stairs = ( 8 )
end
foreach model_try $model_stairs
  set trim_set = $model_try
  .include $ROOT/benches/trim_set.ctl
  tran $tmax $tstop 0 $tmax
  let vod = v(outp)-v(outn)
  let vs = v(sp)-v(sn)
  wrdata model_stair_$model_try vod vs
end

echo "frequency $&fin" > model_plan.txt
echo "step $&tstep" >> model_plan.txt
echo "window $&window" >> model_plan.txt
echo "levels 8" >> model_plan.txt
.endc
.end
