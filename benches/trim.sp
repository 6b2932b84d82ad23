* trim.sp  nyala_front circuit of the trim testbench
* CPU time at tt: 10.5 s a mismatch sample, run by benches/trim_run.tcl through a pipe (one ngspice thread)
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      {vdd33}
Vvdd     vdd    0      {vdd}

* ------------------------------------------------------------------- source --
Vs       sp     sn     0

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 gstep itest nyala_front

* The control block only reads the corner. benches/trim_run.tcl sends every
* later command, so that the production script can run between the ITEST
* readings and the trimmed operating points of the same mismatch draw.
.control
set numdgt = 10
op
let tcorner = @rsp[temp]
let trim_vdd = v(vdd)
set tcorner = "$&tcorner"
set trim_rail = "$&trim_vdd"
echo "trim session ready"
.endc
.end
