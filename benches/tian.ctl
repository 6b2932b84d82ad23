* tian.ctl  return ratio of a loop opened by a Tian probe

* The deck names its probe Vprobe (in series, from tian_out to tian_in) and
* Iprobe (into tian_out), and sets tian_tag to "" or "_code8" for the names.
* Both probes drive one run each, and plots are numbered in the order that
* they are made, so the voltage run's plot is kept by name.

* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10 1g
let tv = -v($tian_out)/v($tian_in)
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
meas ac ugf{$tian_tag}_hz when loop_mag=1 fall=1
meas ac phase_ugf{$tian_tag}_deg find loop_deg when loop_mag=1 fall=1
let tian_ugf_mhz = ugf{$tian_tag}_hz/1e6
let tian_margin_deg = 180 + phase_ugf{$tian_tag}_deg
echo "ugf{$tian_tag}_mhz = $&tian_ugf_mhz"
echo "phase_margin{$tian_tag}_deg = $&tian_margin_deg"
