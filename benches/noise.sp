* noise.sp  nyala_front noise figure at 1 GHz and band records
* CPU time at tt: 31 s with trim search, code 8 run, the 10 MHz to 2 GHz curve, the three band records and the low-gain record, lna_core, lna_xcap and cm_sense extracted (one ngspice thread, signoff sim)
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      {vdd33}
Vvdd     vdd    0      {vdd}

* ------------------------------------------------------------------- source --
Vs       sp     sn     dc 0 ac 1

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 gstep itest nyala_front

* KLU gives wrong .noise results
.option sparse

.control
.include $ROOT/benches/trim_search.ctl

* voltage gain from Vs to the differential output
* Plots are numbered in the order that they are made, so after the trim
* search their names are kept rather than written out.
ac lin 1 1e9 1e9
let h = mag(v(outp)-v(outn))
set gain_plot = $curplot

* device noise alone, with every generator kept for the noise table
noise v(outp,outn) vs lin 1 1e9 1e9 1
set noise_plot = $curplot
setplot $gain_plot
let sout = {$noise_plot}.onoise_spectrum*{$noise_plot}.onoise_spectrum
let nf_1g_db = 10*log10(1 + sout/(4*1.380649e-23*290*100*h*h))
echo "nf_1g_db = $&nf_1g_db"

setplot $noise_plot
set wr_singlescale
set wr_vecnames
wrdata noise_terms.dat all

* noise figure over frequency for the datasheet plots, trimmed
* The sweep is read through the input-referred spectrum, because an ac sweep
* with the same points per decade lands on other frequencies. A sweep ends on
* its integrated-noise plot, so the spectra are one back.
noise v(outp,outn) vs dec 5 10meg 2g
setplot previous
let nf = 10*log10(1 + inoise_spectrum*inoise_spectrum/(4*1.380649e-23*290*100))
wrdata noise_curve.dat nf

* records at the band's ends, no limit, from the input-referred density
noise v(outp,outn) vs lin 1 54e6 54e6 1
let nf_54m_db = 10*log10(1 + inoise_spectrum*inoise_spectrum/(4*1.380649e-23*290*100))
echo "nf_54m_db = $&nf_54m_db"
noise v(outp,outn) vs lin 1 1.5e9 1.5e9 1
let nf_1g5_db = 10*log10(1 + inoise_spectrum*inoise_spectrum/(4*1.380649e-23*290*100))
echo "nf_1g5_db = $&nf_1g5_db"
noise v(outp,outn) vs lin 1 1.7e9 1.7e9 1
let nf_1g7_db = 10*log10(1 + inoise_spectrum*inoise_spectrum/(4*1.380649e-23*290*100))
echo "nf_1g7_db = $&nf_1g7_db"

* low-gain mode at 1 GHz, a record
alter vcodeg dc = $trim_rail
noise v(outp,outn) vs lin 1 1e9 1e9 1
let nf_lg_1g_db = 10*log10(1 + inoise_spectrum*inoise_spectrum/(4*1.380649e-23*290*100))
echo "nf_lg_1g_db = $&nf_lg_1g_db"
alter vcodeg dc = 0

* untrimmed, code 8
set trim_set = 8
.include $ROOT/benches/trim_set.ctl
ac lin 1 1e9 1e9
let h = mag(v(outp)-v(outn))
set gain_plot = $curplot
noise v(outp,outn) vs lin 1 1e9 1e9 1
set noise_plot = $curplot
setplot $gain_plot
let sout = {$noise_plot}.onoise_spectrum*{$noise_plot}.onoise_spectrum
let nf_1g_code8_db = 10*log10(1 + sout/(4*1.380649e-23*290*100*h*h))
echo "nf_1g_code8_db = $&nf_1g_code8_db"
.endc
.end
