* psrr.sp  nyala_front rejection from each rail to the output
* CPU time at tt: 27.6 s a mismatch sample with trim search and code 8 run, lna_core, lna_xcap and cm_sense extracted (one ngspice thread)
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      dc {vdd33} ac 1
Vvdd     vdd    0      dc {vdd} ac 0

* ------------------------------------------------------------------- source --
Vs       sp     sn     0

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 gstep itest nyala_front

.control
.include $ROOT/benches/trim_search.ctl

* output offset and common mode after trim
op
let out_offset_mv = 1e3*(v(outp)-v(outn))
let out_cm_v = 0.5*(v(outp)+v(outn))
echo "out_offset_mv = $&out_offset_mv"
echo "out_cm_v = $&out_cm_v"

save outp outn vdd33 vdd

* Without mismatch the differential output is numerical residue (near
* 280 dB here), so only the mismatch samples give a meaningful figure.

* 3.3 V rail
ac dec 20 1meg 500meg
let rejection = -db(mag(v(outp)-v(outn))/mag(v(vdd33)))
meas ac psrr_vdd33_db min rejection from=1e6 to=500e6
set wr_singlescale
set wr_vecnames
wrdata psrr_vdd33.dat rejection

* The band window reaches just past each end, because meas leaves out a
* point that lies exactly on the end of its window.
ac lin 21 500meg 1.5g
let rejection = -db(mag(v(outp)-v(outn))/mag(v(vdd33)))
meas ac psrr_vdd33_band_db min rejection from=499e6 to=1.501e9

* 1.2 V rail, which also feeds the reference mirror and the trim drive
alter @vvdd33[acmag] = 0
alter @vvdd[acmag] = 1
ac dec 20 1meg 500meg
let rejection = -db(mag(v(outp)-v(outn))/mag(v(vdd)))
meas ac psrr_vdd_db min rejection from=1e6 to=500e6
wrdata psrr_vdd.dat rejection
ac lin 21 500meg 1.5g
let rejection = -db(mag(v(outp)-v(outn))/mag(v(vdd)))
meas ac psrr_vdd_band_db min rejection from=499e6 to=1.501e9

* untrimmed, code 8
set trim_set = 8
.include $ROOT/benches/trim_set.ctl
alter @vvdd33[acmag] = 1
alter @vvdd[acmag] = 0
ac dec 20 1meg 500meg
let rejection = -db(mag(v(outp)-v(outn))/mag(v(vdd33)))
meas ac psrr_vdd33_code8_db min rejection from=1e6 to=500e6
alter @vvdd33[acmag] = 0
alter @vvdd[acmag] = 1
ac dec 20 1meg 500meg
let rejection = -db(mag(v(outp)-v(outn))/mag(v(vdd)))
meas ac psrr_vdd_code8_db min rejection from=1e6 to=500e6
.endc
.end
