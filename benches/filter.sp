* supply_filter testbench
* CPU time: about 2 s at tt
* ============================================================================
* filter.sp           core rail tracking, RC corner, rejection and start-up
* ============================================================================

* ---------------------------------------------------------------- supplies --
* Both rails ramp from zero in 10 us for the start-up run; the operating
* point and the AC runs see the final values.
VDD   vdd   0 dc {vdd}   ac 0 pwl(0 0 10u {vdd})
VDD33 vdd33 0 dc {vdd33} ac 0 pwl(0 0 10u {vdd33})

* ------------------------------------------------------ reference current --
ISINK  ref 0 dc 10u pwl(0 0 10u 10u)
XREFD  ref  ref vdd vdd sg13_lv_pmos w=4u l=2u ng=2 m=1
XREFO  iref ref vdd vdd sg13_lv_pmos w=4u l=2u ng=2 m=1

* ------------------------------------------------------------------- bias --
* code 8, IBR into a fixed replica pin voltage
VT3  trim3 0 {vdd}
VT2  trim2 0 0
VT1  trim1 0 0
VT0  trim0 0 0
VIBR ibr 0 1.0
XDAC vdd vdd33 0 iref trim3 trim2 trim1 trim0 ibr vbn ifr trim_dac

* ----------------------------------------------------------------- filter --
VITEST vdd33 itest 0
XFILT  vdd33 vdd 0 vddc ifr itest supply_filter
RCORE  vddc 0 1.55k

.option method=gear reltol=1e-4

.control
save v(vddc) v(vdd) v(ifr) v(xfilt.pg) i(vitest)

* tracking at DC
op
let vddc = v(vddc)
let offset = 1000*(v(vddc) - v(vdd))
let itest = 1e6*i(vitest)
let ratio = (v(vddc)/1550)/i(vitest)
set vddcfinal = "$&vddc"
echo "vddc_v = $&vddc"
echo "vddc_minus_vdd_mv = $&offset"
echo "itest_ua = $&itest"
echo "icore_over_itest = $&ratio"

* IREF at both ends of its range, each with the code that trims it: 30
* units of code 8 need 35.3 at 8.5 uA (code 13) and 26.1 at 11.5 uA (code 4)
alter isink dc = 8.5u
alter vt3 dc = $&v(vdd)
alter vt2 dc = $&v(vdd)
alter vt1 dc = 0
alter vt0 dc = $&v(vdd)
op
let offset = 1000*(v(vddc) - v(vdd))
echo "vddc_minus_vdd_iref_low_mv = $&offset"
alter isink dc = 11.5u
alter vt3 dc = 0
alter vt2 dc = $&v(vdd)
alter vt0 dc = 0
op
let offset = 1000*(v(vddc) - v(vdd))
echo "vddc_minus_vdd_iref_high_mv = $&offset"
alter isink dc = 10u
alter vt3 dc = $&v(vdd)
alter vt2 dc = 0

* replica gate to pass gate, driven from VDD
alter @vdd[acmag] = 1
ac dec 40 100 10meg
let filt = db(v(xfilt.pg)/v(ifr))
meas ac corner_hz when filt=-3.0103
let corner_khz = corner_hz/1000
echo "rc_corner_khz = $&corner_khz"

* rejection from the 3.3 V rail
alter @vdd[acmag] = 0
alter @vdd33[acmag] = 1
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
