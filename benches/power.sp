* power.sp  nyala_front idle power from both rails
* CPU time at tt: 24.5 s with trim search and code 8 run, lna_core, lna_xcap and cm_sense extracted (one ngspice thread)
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp

* ------------------------------------------------------------------ supplies --
.csparam rail33 = {vdd33}
.csparam rail12 = {vdd}
.csparam irefdc = {iref}
Vvdd33   vdd33  0      {vdd33}
Vvdd     vdd    0      {vdd}

* ------------------------------------------------------------------- source --
Vs       sp     sn     0

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 gstep itest nyala_front

.option method=gear reltol=1e-4

.control
.include $ROOT/benches/trim_search.ctl

save vvdd33#branch vvdd#branch viref#branch vitest#branch iref
tran 100p 200n

meas tran ivdd33_avg avg vvdd33#branch from=0 to=200n
meas tran ivdd_avg avg vvdd#branch from=0 to=200n
meas tran iref_avg avg viref#branch from=0 to=200n
meas tran itest_avg avg vitest#branch from=0 to=200n
meas tran iref_pin_v avg v(iref) from=0 to=200n

* VDD33 includes ITEST. VDD also feeds the reference mirror, whose diode
* current is the bench's own; the IREF pin's share counts as the macro's.
let ivdd33_ma = -1e3*ivdd33_avg
let ivdd_ma = -1e3*(ivdd_avg + irefdc)
let power_mw = 1e3*(-ivdd33_avg*rail33 + (-ivdd_avg - irefdc)*rail12)
echo "ivdd33_ma = $&ivdd33_ma"
echo "ivdd_ma = $&ivdd_ma"
echo "power_mw = $&power_mw"

* untrimmed, code 8
set trim_set = 8
.include $ROOT/benches/trim_set.ctl
tran 100p 200n
meas tran ivdd33_code8_avg avg vvdd33#branch from=0 to=200n
meas tran ivdd_code8_avg avg vvdd#branch from=0 to=200n
let power_code8_mw = 1e3*(-ivdd33_code8_avg*rail33 + (-ivdd_code8_avg - irefdc)*rail12)
echo "power_code8_mw = $&power_code8_mw"
.endc
.end
