* psrr.sp  nyala_front rejection from each rail to the output
* CPU time at tt: 1.42 s on the schematic netlists (signoff sim, one ngspice thread)
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      dc {vdd33} ac 1
Vvdd     vdd    0      dc {vdd} ac 0

* ------------------------------------------------------------------- source --
Vs       sp     sn     0

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 itest nyala_front

.control
save outp outn vdd33 vdd

* Without mismatch the differential output is numerical residue (near
* 280 dB here), so only the mismatch samples give a meaningful figure.

* 3.3 V rail
ac dec 20 1meg 500meg
let rejection = -db(mag(v(outp)-v(outn))/mag(v(vdd33)))
meas ac psrr_vdd33_db min rejection from=1e6 to=500e6

* 1.2 V rail, which also feeds the reference mirror and the trim drive
alter @vvdd33[acmag] = 0
alter @vvdd[acmag] = 1
ac dec 20 1meg 500meg
let rejection = -db(mag(v(outp)-v(outn))/mag(v(vdd)))
meas ac psrr_vdd_db min rejection from=1e6 to=500e6
.endc
.end
