* noise.sp  nyala_front noise figure at 1 GHz
* CPU time at tt: 1.70 s on the schematic netlists (signoff sim, one ngspice thread)
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      {vdd33}
Vvdd     vdd    0      {vdd}

* ------------------------------------------------------------------- source --
Vs       sp     sn     dc 0 ac 1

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
