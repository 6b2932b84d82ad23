* trim.sp  nyala_front core current after the 27 C trim
* CPU time at tt: 10.1 s a mismatch sample with trim search, lna_core, lna_xcap and cm_sense extracted (one ngspice thread)
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      {vdd33}
Vvdd     vdd    0      {vdd}

* ------------------------------------------------------------------- source --
Vs       sp     sn     0

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 itest nyala_front

.control
.include $ROOT/benches/trim_search.ctl

* core rail current, ten pass devices, at the corner then at 27 C
op
let icore = 0
foreach pass xmp0 xmp1 xmp2 xmp3 xmp4 xmp5 xmp6 xmp7 xmp8 xmp9
  let icore = icore + @n.xdut.xloop.xfilter.{$pass}.nsg13_hv_nmos[ids]
end
set icore_corner = "$&icore"

option temp=27
op
let icore = 0
foreach pass xmp0 xmp1 xmp2 xmp3 xmp4 xmp5 xmp6 xmp7 xmp8 xmp9
  let icore = icore + @n.xdut.xloop.xfilter.{$pass}.nsg13_hv_nmos[ids]
end
set icore_trimmed = "$&icore"

* untrimmed, 27 C
set trim_set = 8
.include $ROOT/benches/trim_set.ctl
op
let icore = 0
foreach pass xmp0 xmp1 xmp2 xmp3 xmp4 xmp5 xmp6 xmp7 xmp8 xmp9
  let icore = icore + @n.xdut.xloop.xfilter.{$pass}.nsg13_hv_nmos[ids]
end

* error and drift against the target
let icore_error_pct       = 100*abs($icore_trimmed - icore_target)/icore_target
let icore_drift_pct       = 100*($icore_corner - $icore_trimmed)/icore_target
let icore_error_code8_pct = 100*abs(icore - icore_target)/icore_target
let icore_code8_ua        = 1e6*icore
let itest_code8_ua        = 1e6*i(vitest)
echo "icore_error_pct = $&icore_error_pct"
echo "icore_drift_pct = $&icore_drift_pct"
echo "icore_error_code8_pct = $&icore_error_code8_pct"
echo "icore_code8_ua = $&icore_code8_ua"
echo "itest_code8_ua = $&itest_code8_ua"
.endc
.end
