* filter.sp  supply_filter loaded by the core, trimmed
* CPU time at tt: 63 s with four trim searches and the 150 us start-up, lna_core and lna_xcap extracted (one ngspice thread, signoff sim)
.include $ROOT/benches/harness.sp

* ---------------------------------------------------------------- supplies --
* Both rails ramp from zero in 10 us for the start-up run; the operating
* point and the AC runs see the final values.
Vvdd     vdd    0      dc {vdd}   ac 0 pwl(0 0 10u {vdd})
Vvdd33   vdd33  0      dc {vdd33} ac 0 pwl(0 0 10u {vdd33})

* ------------------------------------------------------------------- source --
Vs       sp     sn     0

* -------------------------------------------------------- filter and load --
* The core, its replica and the DAC load VDDC as in the macro, so the rail
* current follows the trimmed code and its temperature term. The output
* stage is left out, because it hangs on VDD behind coupling caps.
xfilt    vdd33  vdd    0      vddcf  ifr    itest  supply_filter
Vcore    vddcf  vddc   0
xdac     vdd    vdd33  0      iref   trim3  trim2  trim1  trim0  vb1  vbn  ifr  trim_dac
xrep     vb1    0      vdd    vbn    servo  servo  cg_replica
xcore    vddc   0      vb1    inp    inn    g1p    g1n    g2p    g2n  tp   tn   cop  con  lna_core
xxcap    inp    inn    g2p    g2n    tp     tn     g1p    g1n    0    lna_xcap

.option method=gear reltol=1e-4

.control
.include $ROOT/benches/trim_search.ctl
save v(vddc) v(vdd) v(ifr) v(xfilt.pg) i(vitest) i(vcore)

* tracking at DC, trimmed
op
let vddc = v(vddc)
let offset = 1000*(v(vddc) - v(vdd))
let itest = 1e6*i(vitest)
let icore = 1e6*i(vcore)
let ratio = i(vcore)/i(vitest)
set vddcfinal = "$&vddc"
echo "vddc_v = $&vddc"
echo "vddc_minus_vdd_mv = $&offset"
echo "icore_ua = $&icore"
echo "itest_ua = $&itest"
echo "icore_over_itest = $&ratio"

* IREF at both ends of its range, each trimmed again at 27 C
* The search prints its code each time, so the end codes are read from the
* log rather than as figures.
alter iref dc = 8.5u
.include $ROOT/benches/trim_search.ctl
op
let offset = 1000*(v(vddc) - v(vdd))
echo "vddc_minus_vdd_iref_low_mv = $&offset"
alter iref dc = 11.5u
.include $ROOT/benches/trim_search.ctl
op
let offset = 1000*(v(vddc) - v(vdd))
echo "vddc_minus_vdd_iref_high_mv = $&offset"
alter iref dc = 10u
.include $ROOT/benches/trim_search.ctl

* replica gate to pass gate, driven from VDD
alter @vvdd[acmag] = 1
ac dec 40 100 10meg
let filt = db(v(xfilt.pg)/v(ifr))
meas ac corner_hz when filt=-3.0103
let corner_khz = corner_hz/1000
echo "rc_corner_khz = $&corner_khz"

* rejection from the 3.3 V rail
alter @vvdd[acmag] = 0
alter @vvdd33[acmag] = 1
ac dec 40 1meg 500meg
let gain = db(v(vddc))
meas ac gain_worst_db max gain
let psrr = -gain_worst_db
echo "psrr_vddc_db = $&psrr"

* start-up from both rails at zero
tran 0.1u 150u 0 0.2u
let err = abs(v(vddc) - $vddcfinal)
meas tran settle_s when err=0.01 cross=last
let settle_us = settle_s*1e6
echo "settle_us = $&settle_us"
.endc

.end
