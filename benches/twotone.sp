* twotone.sp  nyala_front two tones at 1.00 and 1.02 GHz
* CPU time at tt: 48 s with trim search, lna_core, lna_xcap and cm_sense extracted (one ngspice thread)
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp

* ------------------------------------------------------------------- tones --
* The record is one period of the 20 MHz spacing, after the bias has
* settled from the operating point.
.param f1     = 1.00e9
.param f2     = 1.02e9
.param pin    = -35
.param settle = 20e-9
.param record = 50e-9
.param tmax   = 10e-12
.csparam f1     = {f1}
.csparam f2     = {f2}
.csparam pin    = {pin}
.csparam settle = {settle}
.csparam record = {record}
.csparam tmax   = {tmax}

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      {vdd33}
Vvdd     vdd    0      {vdd}

* ------------------------------------------------------------------- source --
Bs       sp     sn     v = {sqrt(0.8)*pow(10, pin/20)}*(sin(2*pi*{f1}*time) + sin(2*pi*{f2}*time))

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 gstep itest nyala_front

.option method=gear reltol=1e-4

.control
.include $ROOT/benches/trim_search.ctl

save outp outn sp sn
let tstop = settle + record
set tstop = "$&tstop"
set tmax = "$&tmax"
tran $tmax $tstop 0 $tmax

let vod = v(outp)-v(outn)
let vs = v(sp)-v(sn)
set wr_singlescale
set wr_vecnames
wrdata twotone.dat vod vs

echo "lower $&f1" > twotone_plan.txt
echo "upper $&f2" >> twotone_plan.txt
echo "power $&pin" >> twotone_plan.txt
echo "start $&settle" >> twotone_plan.txt
echo "stop $tstop" >> twotone_plan.txt
.endc
.end
