* p1db_held.sp  nyala_front held 1 GHz tones on both sides of compression
* Run by benches/p1db_run.tcl after the staircase, which sets the level and the code. The low-gain
* run also holds 100 MHz tones, with the reference, window and step made ten times longer.
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp

* ------------------------------------------------------------------- tones --
* A small tone gives the reference gain. The lower level is then held for
* 2 us, five of the slowest bias time constants, and the level rise dB above
* it for 0.5 us. Each gain is read over the last 10 ns of its level.
.param fin    = 1e9
.param pref   = -35
.param tref   = 16e-9
.param tlow   = 2e-6
.param thigh  = 0.5e-6
.param window = 10e-9
.param tmax   = 25e-12
.param code   = 8
.param low    = -22
.param rise   = 2
.csparam fin    = {fin}
.csparam tref   = {tref}
.csparam tlow   = {tlow}
.csparam thigh  = {thigh}
.csparam window = {window}
.csparam tmax   = {tmax}
.csparam code   = {code}
.csparam low    = {low}

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      {vdd33}
Vvdd     vdd    0      {vdd}

* ------------------------------------------------------------------- source --
* The held level is a bench node, so each record sets it without a reset.
Vlevel   level  0      dc -22
Bs       sp     sn     v = {sqrt(0.8)}*pow(10, ((time < {tref}) ? {pref}
+                          : ((time < {tref + tlow}) ? v(level) : v(level) + {rise}))/20)
+                          * sin(2*pi*{fin}*time)

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 gstep itest nyala_front

.option method=gear reltol=1e-4

.control
set trim_force = "$&code"
.include $ROOT/benches/trim_search.ctl

save outp outn sp sn
let tstop = tref + tlow + thigh
let low_stop = tref + tlow
let reference_start = tref - window
set tstop = "$&tstop"
set low_stop = "$&low_stop"
set reference_start = "$&reference_start"
set tmax = "$&tmax"

alter vlevel dc = $&low
tran $tmax $tstop 0 $tmax
let vod = v(outp)-v(outn)
let vs = v(sp)-v(sn)
set wr_singlescale
set wr_vecnames
set held_name = p1db_held
if fin < 5e8
  set held_name = p1db_held_100m
end
wrdata {$held_name}.dat vod vs

echo "frequency $&fin" > {$held_name}_plan.txt
echo "reference_start $reference_start" >> {$held_name}_plan.txt
echo "reference_stop $&tref" >> {$held_name}_plan.txt
echo "low_stop $low_stop" >> {$held_name}_plan.txt
echo "high_stop $tstop" >> {$held_name}_plan.txt
echo "window $&window" >> {$held_name}_plan.txt
.endc
.end
