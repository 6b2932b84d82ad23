* cmloop.sp  nyala_front common-mode loop gain and phase margin
* CPU time at tt: 11.0 s with trim search and code 8 run, lna_core, lna_xcap and cm_sense extracted (one ngspice thread)
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      {vdd33}
Vvdd     vdd    0      {vdd}

* ------------------------------------------------------------------- source --
Vs       sp     sn     0

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 itest vcmfbo vcmfbi
+ nyala_front_open

* -------------------------------------------------------------- tian probe --
* The series source closes the loop at DC. Its AC drive and the injected
* current take turns, one run each.
Vprobe   vcmfbo vcmfbi dc 0 ac 1
Iprobe   0      vcmfbo dc 0 ac 0

.control
.include $ROOT/benches/trim_search.ctl

save vcmfbo vcmfbi vprobe#branch

* voltage injection
* Plots are numbered in the order that they are made, so after the trim
* search their names are kept rather than written out.
ac dec 40 10 1g
let tv = -v(vcmfbo)/v(vcmfbi)
set voltage_plot = $curplot

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
let ti = (1 - vprobe#branch)/vprobe#branch

* return ratio, positive at DC for negative feedback
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_mag=1 fall=1
meas ac phase_ugf_deg find loop_deg when loop_mag=1 fall=1
let ugf_mhz = ugf_hz/1e6
let phase_margin_deg = 180 + phase_ugf_deg
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* untrimmed, code 8
set trim_set = 8
.include $ROOT/benches/trim_set.ctl
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10 1g
let tv = -v(vcmfbo)/v(vcmfbi)
set voltage_plot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
let ti = (1 - vprobe#branch)/vprobe#branch
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_code8_hz when loop_mag=1 fall=1
meas ac phase_ugf_code8_deg find loop_deg when loop_mag=1 fall=1
let phase_margin_code8_deg = 180 + phase_ugf_code8_deg
echo "phase_margin_code8_deg = $&phase_margin_code8_deg"
.endc
.end
