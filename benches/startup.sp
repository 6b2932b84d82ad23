* startup.sp  nyala_front start-up from both rails ramping
* CPU time at tt: 2.32 s on the schematic netlists (signoff sim, one ngspice thread)
.include $ROOT/spice/nyala_front.spice

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      pwl(0 0 10u {vdd33})
Vvdd     vdd    0      pwl(0 0 10u {vdd})
Vitest   vdd33  itest  0

* ---------------------------------------------------------------- reference --
xmref    nref   nref   vdd    vdd    sg13_lv_pmos w=20u l=2u ng=4
xmiref   iref   nref   vdd    vdd    sg13_lv_pmos w=20u l=2u ng=4
* The reference current comes up with its supply, as from the chip's own
* bias generator. A full sink at 0 V would pull the mirror below ground.
Iref     nref   0      pwl(0 0 10u 10u)

* ---------------------------------------------------------------- trim code --
* The register's reset code follows the rail it is powered from.
Vtrim3   t3     0      pwl(0 0 10u {vdd})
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

.option method=gear reltol=1e-4

.control
save outp outn xdut.xloop.vddc
tran 10n 150u 0 100n

let vddc = v(xdut.xloop.vddc)
let vcm = (v(outp)+v(outn))/2
set wr_singlescale
set wr_vecnames
wrdata startup.dat vddc vcm
.endc
.end
