* mode.sp  nyala_front gain step written through nyala_ctrl during a tone
* CPU time at tt: 340 s to low gain, 260 s to high gain, 22 s each for the reset sequence and the plain power-up, lna_core, lna_xcap and cm_sense extracted (one ngspice thread, run by benches/mode_run.tcl).
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp
.param trim_ctrl = 1

* ---------------------------------------------------------------- sequence --
* The rails ramp over tramp with nyala_ctrl in reset. Right after the ramp,
* at tfirst, the first frame writes the code with gain-step bit first, and at
* tframe the second frame writes it with bit second, at the 20 MHz clock that
* the flow times the register at. The tone starts with the second frame and
* the record runs 1.1 us past its latch edge. A reset pulse at treset
* returns the register to its reset word. A time past tstop leaves a step out.
.param sequence = 1
.param code     = 8
.param first    = 0
.param second   = 1
.param tramp    = 10e-6
.param tfirst   = {tramp}
.param tbit     = 50e-9
.param tedge    = 1e-9
.param tframe   = 150e-6
.param tlatch   = {tframe + 5.5*tbit}
.param treset   = 1
.param ttone    = {tframe}
.param tstop    = {tlatch + 1.1e-6}
.param fin      = 1e9
.param pin      = -40
.csparam sequence = {sequence}
.csparam code     = {code}
.csparam first    = {first}
.csparam second   = {second}
.csparam tramp    = {tramp}
.csparam tfirst   = {tfirst}
.csparam tlatch   = {tlatch}
.csparam treset   = {treset}
.csparam ttone    = {ttone}
.csparam tstop    = {tstop}
.csparam fin      = {fin}
.csparam rail     = {vdd}

* ------------------------------------------------------------------ supplies --
* The reference current comes up with its supply, as in the startup bench.
.param iref_start = 0
Vvdd33   vdd33  0      dc {vdd33} pwl(0 0 {tramp} {vdd33})
Vvdd     vdd    0      dc {vdd} pwl(0 0 {tramp} {vdd})

* ---------------------------------------------------------------------- host --
* One frame: five bits, gain-step bit first, then the latch clock edge.
.subckt host_frame sclk sdata latch sclk_ref sdata_ref latch_ref
+ start=0 word=0 tbit=50e-9 tedge=1e-9 level=1.2
.param b4 = {level*floor(word/16)}
.param b3 = {level*(floor(word/8) - 2*floor(word/16))}
.param b2 = {level*(floor(word/4) - 2*floor(word/8))}
.param b1 = {level*(floor(word/2) - 2*floor(word/4))}
.param b0 = {level*(word - 2*floor(word/2))}
Vsclk    sclk   sclk_ref  pwl(0 0 {1*tbit} 0 {1*tbit+tedge} {level} {1.5*tbit} {level} {1.5*tbit+tedge} 0
+                             {2*tbit} 0 {2*tbit+tedge} {level} {2.5*tbit} {level} {2.5*tbit+tedge} 0
+                             {3*tbit} 0 {3*tbit+tedge} {level} {3.5*tbit} {level} {3.5*tbit+tedge} 0
+                             {4*tbit} 0 {4*tbit+tedge} {level} {4.5*tbit} {level} {4.5*tbit+tedge} 0
+                             {5*tbit} 0 {5*tbit+tedge} {level} {5.5*tbit} {level} {5.5*tbit+tedge} 0
+                             {6*tbit} 0 {6*tbit+tedge} {level} {6.5*tbit} {level} {6.5*tbit+tedge} 0) td={start}
Vsdata   sdata  sdata_ref pwl(0 0 {tbit/2} 0 {tbit/2+tedge} {b4}
+                             {1.5*tbit} {b4} {1.5*tbit+tedge} {b3}
+                             {2.5*tbit} {b3} {2.5*tbit+tedge} {b2}
+                             {3.5*tbit} {b2} {3.5*tbit+tedge} {b1}
+                             {4.5*tbit} {b1} {4.5*tbit+tedge} {b0}
+                             {5.5*tbit} {b0} {5.5*tbit+tedge} 0) td={start}
Vlatch   latch  latch_ref pwl(0 0 {5.5*tbit} 0 {5.5*tbit+tedge} {level}
+                             {6.5*tbit} {level} {6.5*tbit+tedge} 0) td={start}
.ends host_frame

* The two frames are stacked in series, because only one is ever active.
xframe1  sclk1  sdata1 latch1 0      0      0      host_frame
+ start={tfirst} word={16*first + code} tbit={tbit} tedge={tedge} level={vdd}
xframe2  sclk   sdata  latch  sclk1  sdata1 latch1 host_frame
+ start={tframe} word={16*second + code} tbit={tbit} tedge={tedge} level={vdd}
Vrstn    rstn   0      pwl(0 0 {tramp} 0 {tramp+tedge} {vdd}
+                          {treset} {vdd} {treset+tedge} 0 {treset+tbit} 0 {treset+tbit+tedge} {vdd})

* ---------------------------------------------------------------- register --
* Icarus runs nyala_ctrl through one input and one output vector. Its image
* is compiled into the run folder by mode_run.tcl.
ahost    [rstn latch sdata sclk] [host3 host2 host1 host0] host_in
actrl    [host3 host2 host1 host0] [ctrlg ctrl3 ctrl2 ctrl1 ctrl0] nyala_ctrl
aout     [ctrlg ctrl3 ctrl2 ctrl1 ctrl0] [codeg code3 code2 code1 code0] ctrl_out
.model host_in    adc_bridge in_low={vdd/2} in_high={vdd/2}
+                            rise_delay=100e-12 fall_delay=100e-12
.model nyala_ctrl d_cosim simulation="ivlng" sim_args=["nyala_ctrl_cosim.vvp"]
.model ctrl_out   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                            input_load=1e-15 t_rise=100e-12 t_fall=100e-12

* -------------------------------------------------------------------- tone --
* The time step follows the tone's own truncation error, about 60 ps in high
* gain and 36 ps in low gain at tt. Against a 5 ps step, a tone read that way
* lies 0.43 dB low in high gain and 0.15 dB low in low gain (tt, whole.sp), so
* the step seen by the tone reads about 0.3 dB small, and gains of this bench
* are compared only with each other.
Vs       sp     sn     sin(0 {sqrt(0.8)*pow(10, pin/20)} {fin} {ttone})

* The sine's delay sets no breakpoint, so a 100 ns step can pass over the
* tone's start. The corners of this source force one there.
Vmark    mark   0      pwl(0 0 {ttone} 0 {ttone+tedge} 0)
Rmark    mark   0      1meg

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 gstep itest nyala_front

.option method=gear reltol=1e-4

.control
* The tran is the only analysis, because Icarus runs once in a process.
save outp outn sp sn xdut.xloop.vddc i(vitest) gstep trim3 trim2 trim1 trim0
tran 10n $&tstop 0 100n

let vod = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
let vs = v(sp)-v(sn)
let vddc = v(xdut.xloop.vddc)
let itest = i(vitest)
let pinstep = v(gstep)
let pin3 = v(trim3)
let pin2 = v(trim2)
let pin1 = v(trim1)
let pin0 = v(trim0)
set wr_singlescale
set wr_vecnames
wrdata mode_{$&sequence}.dat vod vcm vs vddc itest pinstep pin3 pin2 pin1 pin0

echo "frequency $&fin" > mode_{$&sequence}_plan.txt
echo "ramp $&tramp" >> mode_{$&sequence}_plan.txt
echo "written $&tfirst" >> mode_{$&sequence}_plan.txt
echo "tone $&ttone" >> mode_{$&sequence}_plan.txt
echo "latch $&tlatch" >> mode_{$&sequence}_plan.txt
echo "reset $&treset" >> mode_{$&sequence}_plan.txt
echo "stop $&tstop" >> mode_{$&sequence}_plan.txt
echo "code $&code" >> mode_{$&sequence}_plan.txt
echo "first $&first" >> mode_{$&sequence}_plan.txt
echo "second $&second" >> mode_{$&sequence}_plan.txt
echo "vdd $&rail" >> mode_{$&sequence}_plan.txt
.endc
.end
