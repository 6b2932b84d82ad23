* model.sp  nyala_front ac and low-power staircase for the model fit
* CPU time at tt: 109 s for both modes side by side, 57 s of wall time, with trim search, lna_core, lna_xcap and cm_sense extracted (one ngspice thread a deck)
* 190 to 205 s at ss_hot, ss_cold and ff_cold, where the high-gain deck runs a second staircase at code 8
* Run by benches/model_run.tcl once in each mode (param gstep), side by side,
* which fits the model to what it writes.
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
.param level8 = -22
.csparam fin         = {fin}
.csparam tstep       = {tstep}
.csparam window      = {window}
.csparam tmax        = {tmax}
.csparam model_gstep = {gstep}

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
+                          {7*tstep} {level6} {7*tstep+1p} {level7}
+                          {8*tstep} {level7} {8*tstep+1p} {level8})
Bs       sp     sm     v = {sqrt(0.8)}*pow(10, v(level)/20)*sin(2*pi*{fin}*time)
Vac      sm     sn     dc 0 ac 1

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 gstep itest nyala_front

.option method=gear reltol=1e-4

.control
.include $ROOT/benches/trim_search.ctl
set model_code = $trim_code

* mode, and the GSTEP pin as driven
* Both modes write into one folder, so every file name carries the mode.
set model_mode = high
if model_gstep > 0.5
  set model_mode = low
end
let model_pin = v(gstep)
echo "gain_step = $&model_gstep"
echo "gstep_pin = $&model_pin"
echo "gstep_rail = $trim_rail"
* The low-gain mode is more linear and runs a ninth level, -22 dBm, so that
* at ff_cold three levels still compress by the fit's least amount.
set model_levels = 8
if model_gstep > 0.5
  set model_levels = 9
end
let tstop = $model_levels*tstep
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
  wrdata model_{$model_mode}_ac_$model_try gain
end

* staircase at the trimmed code, and in high gain at code 8 too
set model_stairs = ( $model_code 8 )
if $model_code = 8
  set model_stairs = ( 8 )
end
if model_gstep > 0.5
  set model_stairs = ( $model_code )
end
foreach model_try $model_stairs
  set trim_set = $model_try
  .include $ROOT/benches/trim_set.ctl
  tran $tmax $tstop 0 $tmax
  let vod = v(outp)-v(outn)
  let vs = v(sp)-v(sn)
  wrdata model_{$model_mode}_stair_$model_try vod vs
end

echo "frequency $&fin" > model_{$model_mode}_plan.txt
echo "step $&tstep" >> model_{$model_mode}_plan.txt
echo "window $&window" >> model_{$model_mode}_plan.txt
echo "levels $model_levels" >> model_{$model_mode}_plan.txt
.endc
.end
