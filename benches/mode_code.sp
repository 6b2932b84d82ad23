* mode_code.sp  nyala_front trim search ahead of the gain-step sequences
* CPU time at tt: 11 s, lna_core, lna_xcap and cm_sense extracted (one ngspice thread, run by benches/mode_run.tcl).
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      {vdd33}
Vvdd     vdd    0      {vdd}

* ------------------------------------------------------------------- source --
Vs       sp     sn     0

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 gstep itest nyala_front

.control
.include $ROOT/benches/trim_search.ctl
.endc
.end
