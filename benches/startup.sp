* startup.sp  nyala_front start-up from both rails ramping
* CPU time at tt: 22.9 s with trim search and code 8 run, lna_core, lna_xcap and cm_sense extracted (one ngspice thread)
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp

* ------------------------------------------------------------------ supplies --
* The reference current comes up with its supply, as from the chip's own
* bias generator. A full sink at 0 V would pull the mirror below ground.
.param iref_start = 0
Vvdd33   vdd33  0      dc {vdd33} pwl(0 0 10u {vdd33})
Vvdd     vdd    0      dc {vdd} pwl(0 0 10u {vdd})

* ------------------------------------------------------------------- source --
Vs       sp     sn     0

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 gstep itest nyala_front

.option method=gear reltol=1e-4

.control
.include $ROOT/benches/trim_search.ctl

save outp outn xdut.xloop.vddc vitest#branch
tran 10n 150u 0 100n

let vddc = v(xdut.xloop.vddc)
let vcm = (v(outp)+v(outn))/2
let itest = i(vitest)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vddc vcm itest

* untrimmed, code 8
set trim_set = 8
.include $ROOT/benches/trim_set.ctl
tran 10n 150u 0 100n
let vddc = v(xdut.xloop.vddc)
let vcm = (v(outp)+v(outn))/2
let itest = i(vitest)
wrdata startup_code8.dat vddc vcm itest
.endc
.end
