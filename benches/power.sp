* power.sp  nyala_front idle power from both rails
* CPU time at tt: 2.64 s on the schematic netlists (signoff sim, one ngspice thread)
.include $ROOT/spice/nyala_front.spice

* ------------------------------------------------------------------ supplies --
.csparam rail33 = {vdd33}
.csparam rail12 = {vdd}
Vvdd33   vdd33  0      {vdd33}
Vvdd     vdd    0      {vdd}
Vitest   vdd33  itest  0

* ---------------------------------------------------------------- reference --
* The mirror has its own VDD source, so that only the pin's share of its
* current is counted.
Vvddref  vddref 0      {vdd}
xmref    nref   nref   vddref vddref sg13_lv_pmos w=20u l=2u ng=4
xmiref   irefd  nref   vddref vddref sg13_lv_pmos w=20u l=2u ng=4
Iref     nref   0      10u
Viref    irefd  iref   0

* ---------------------------------------------------------------- trim code --
* Code 8 is held from the operating point on, so the bias is settled before
* any measurement. The sources keep 100 ps edges for any later code change.
Vtrim3   t3     0      pulse({vdd} 0 1 100p 100p 1 2)
Vtrim2   t2     0      pulse(0 {vdd} 1 100p 100p 1 2)
Vtrim1   t1     0      pulse(0 {vdd} 1 100p 100p 1 2)
Vtrim0   t0     0      pulse(0 {vdd} 1 100p 100p 1 2)
Rtrim3   t3     trim3  1k
Rtrim2   t2     trim2  1k
Rtrim1   t1     trim1  1k
Rtrim0   t0     trim0  1k

* ------------------------------------------------------------------- source --
* Floating and idle, because the input pins bias themselves.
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
save vvdd33#branch vvdd#branch viref#branch vitest#branch iref
tran 100p 200n

meas tran ivdd33_avg avg vvdd33#branch from=0 to=200n
meas tran ivdd_avg avg vvdd#branch from=0 to=200n
meas tran iref_avg avg viref#branch from=0 to=200n
meas tran itest_avg avg vitest#branch from=0 to=200n
meas tran iref_pin_v avg v(iref) from=0 to=200n

* VDD33 includes ITEST, and the IREF pin's current comes from VDD
let ivdd33_ma = -1e3*ivdd33_avg
let ivdd_ma = -1e3*ivdd_avg
let power_mw = 1e3*(-ivdd33_avg*rail33 + (-ivdd_avg + iref_avg)*rail12)
echo "ivdd33_ma = $&ivdd33_ma"
echo "ivdd_ma = $&ivdd_ma"
echo "power_mw = $&power_mw"
.endc
.end
