* whole_code8.sp  nyala_front trim search and 1 GHz tone gain at code 8
* Run by benches/whole_run.tcl ahead of whole.sp, which takes its code.
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp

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

* ------------------------------------------------------------------- source --
Vs       sp     sn     sin(0 {sqrt(0.8)*pow(10, pin/20)} {fin})

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 gstep itest nyala_front

.option method=gear reltol=1e-4

.control
.include $ROOT/benches/trim_search.ctl

* untrimmed, code 8
set trim_set = 8
.include $ROOT/benches/trim_set.ctl
save outp outn sp sn
tran 10p $&tstop 0 10p

let vod = v(outp)-v(outn)
let vs = v(sp)-v(sn)
set wr_singlescale
set wr_vecnames
wrdata whole_code8.dat vod vs

let start = tstop-window
echo "frequency $&fin" > whole_code8_plan.txt
echo "start $&start" >> whole_code8_plan.txt
echo "stop $&tstop" >> whole_code8_plan.txt
.endc
.end
