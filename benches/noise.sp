* noise.sp  nyala_front noise figure at 1 GHz
* CPU time at tt: 1.70 s on the schematic netlists (signoff sim, one ngspice thread)
.include $ROOT/spice/nyala_front.spice

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      {vdd33}
Vvdd     vdd    0      {vdd}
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
* Floating, because the input pins bias themselves. The source resistors are
* noiseless and their 4kT0R at 290 K is added below.
Vs       sp     sn     dc 0 ac 1
Rsp      sp     inp    50 noisy=0
Rsn      sn     inn    50 noisy=0
Cpadp    inp    0      100f
Cpadn    inn    0      100f

* --------------------------------------------------------------- mixer load --
xrlp     outp   0      0      rppd w=2e-6 l=7.46e-6 b=0 m=1
xrln     outn   0      0      rppd w=2e-6 l=7.46e-6 b=0 m=1
xclp     outp   0      cap_cmim w=11.5e-6 l=11.5e-6 m=1
xcln     outn   0      cap_cmim w=11.5e-6 l=11.5e-6 m=1

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 itest nyala_front

* KLU gives wrong .noise results
.option sparse

.control
* voltage gain from Vs to the differential output
ac lin 1 1e9 1e9
let h = mag(v(outp)-v(outn))

* device noise alone, with every generator kept for the noise table
noise v(outp,outn) vs lin 1 1e9 1e9 1
setplot ac1
let sout = noise1.onoise_spectrum*noise1.onoise_spectrum
let nf_1g_db = 10*log10(1 + sout/(4*1.380649e-23*290*100*h*h))
echo "nf_1g_db = $&nf_1g_db"

setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_terms.dat all
.endc
.end
