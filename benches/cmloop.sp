* cmloop.sp  nyala_front common-mode loop gain and phase margin
* CPU time at tt: 11.0 s with trim search and code 8 run, lna_core, lna_xcap and cm_sense extracted (one ngspice thread)
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      {vdd33}
Vvdd     vdd    0      {vdd}

* ------------------------------------------------------------------- source --
Vs       sp     sn     0

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 gstep itest vcmfbo vcmfbi
+ servo servo nyala_front_open

* -------------------------------------------------------------- tian probe --
* The series source closes the loop at DC. Its AC drive and the injected
* current take turns, one run each.
Vprobe   vcmfbo vcmfbi dc 0 ac 1
Iprobe   0      vcmfbo dc 0 ac 0

.control
.include $ROOT/benches/trim_search.ctl

save vcmfbo vcmfbi vprobe#branch
set tian_out = vcmfbo
set tian_in = vcmfbi

set tian_tag = ""
.include $ROOT/benches/tian.ctl

* untrimmed, code 8
set trim_set = 8
.include $ROOT/benches/trim_set.ctl
set tian_tag = "_code8"
.include $ROOT/benches/tian.ctl
.endc
.end
