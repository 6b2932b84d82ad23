* sense_cell.sp  cm_sense reference ratio and output average
* CPU time at tt: under 1 s (one operating point)

* ------------------------------------------------------------------ supply --
Vvdd     vdd    0      {vdd}

* -------------------------------------------------------- buffer outputs --
* Output common mode at VREF of the typical corner, 0.2 V differential
.param vcm0  = 0.857
.param vdiff = 0.2
Voutp    outp   0      dc {vcm0 + vdiff/2}
Voutn    outn   0      dc {vcm0 - vdiff/2}

* ---------------------------------------------------------------------- dut --
xdut vdd 0 outp outn vcm vref cm_sense

* ------------------------------------------------------------- OTA inputs --
* The input pair of cm_ota at its own size, tail held near its operating point
Vtail    tail   0      dc 0.3
Vdrain   drain  0      dc {vdd - 0.4}
xmin1    drain  vref   tail   0      sg13_lv_nmos w=1u l=4u ng=1
xmin2    drain  vcm    tail   0      sg13_lv_nmos w=1u l=4u ng=1

.control
save vdd vref vcm outp outn
op
let sense_vref_ratio = v(vref)/v(vdd)
let sense_vcm_error_uv = 1e6*abs(v(vcm) - 0.5*(v(outp) + v(outn)))
echo "sense_vref_ratio = $&sense_vref_ratio"
echo "sense_vcm_error_uv = $&sense_vcm_error_uv"
.endc
.end
