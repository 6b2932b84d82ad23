* psrr.sp  nyala_front rejection from each rail to the output
* CPU time at tt: 1.42 s on the schematic netlists (signoff sim, one ngspice thread)
.include $ROOT/spice/nyala_front.spice

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      dc {vdd33} ac 1
Vvdd     vdd    0      dc {vdd} ac 0
Vitest   vdd33  itest  0

* ---------------------------------------------------------------- reference --
xmref    nref   nref   vdd    vdd    sg13_lv_pmos w=20u l=2u ng=4
xmiref   iref   nref   vdd    vdd    sg13_lv_pmos w=20u l=2u ng=4
Iref     nref   0      10u

* ---------------------------------------------------------------- trim code --
Vtrim3   t3     0      {vdd}
Vtrim2   t2     0      0
Vtrim1   t1     0      0
Vtrim0   t0     0      0
Rtrim3   t3     trim3  1k
Rtrim2   t2     trim2  1k
Rtrim1   t1     trim1  1k
Rtrim0   t0     trim0  1k

* ------------------------------------------------------------------- source --
* Floating and quiet, because the input pins bias themselves.
Vs       sp     sn     0
Rsp      sp     inp    50
Rsn      sn     inn    50
Cpadp    inp    0      100f
Cpadn    inn    0      100f

* --------------------------------------------------------------- mixer load --
xrlp     outp   0      0      rppd w=2e-6 l=7.46e-6 b=0 m=1
xrln     outn   0      0      rppd w=2e-6 l=7.46e-6 b=0 m=1
xclp     outp   0      cap_cmim w=11.5e-6 l=11.5e-6 m=1
xcln     outn   0      cap_cmim w=11.5e-6 l=11.5e-6 m=1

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

* 1.2 V rail, which also feeds the reference mirror
alter @vvdd33[acmag] = 0
alter @vvdd[acmag] = 1
ac dec 20 1meg 500meg
let rejection = -db(mag(v(outp)-v(outn))/mag(v(vdd)))
meas ac psrr_vdd_db min rejection from=1e6 to=500e6
.endc
.end
