* whole.sp  nyala_front 1 GHz tone gain, TRIM written through nyala_ctrl
* Run by benches/whole_run.tcl with the code of the trim search (CPU time given there).
.include $ROOT/spice/nyala_front.spice
.include $ROOT/benches/harness.sp
.param trim_ctrl = 1

* ---------------------------------------------------------------- sequence --
* Reset until 50 ns, then a 10 MHz frame of five bits (gain-step bit, then
* code MSB first) latched at 600 ns. The tone starts at ttone and is read
* over the last 30 ns. The bias needs long after a code change: at tt, from
* code 8 to 15, ITEST came within 2 % of its final value 0.1 us after the
* latch, but within 0.5 % only after 3.4 us and 0.2 % after 4.5 us, so the
* tone waits 5 us. Before the tone the steps are large, which costs little.
.param code   = 8
.param step   = 0
.param tbit   = 100e-9
.param tedge  = 1e-9
.param ttone  = 5.6e-6
.param fin    = 1e9
.param pin    = -40
.param tstop  = {ttone + 50e-9}
.param window = 30e-9
.param tpace  = 20e-12
.csparam fin    = {fin}
.csparam tstop  = {tstop}
.csparam window = {window}
.csparam code   = {code}
.csparam step   = {step}
.csparam rail   = {vdd}

.param bg = {vdd*step}
.param b3 = {vdd*floor(code/8)}
.param b2 = {vdd*(floor(code/4) - 2*floor(code/8))}
.param b1 = {vdd*(floor(code/2) - 2*floor(code/4))}
.param b0 = {vdd*(code - 2*floor(code/2))}

* ------------------------------------------------------------------ supplies --
Vvdd33   vdd33  0      {vdd33}
Vvdd     vdd    0      {vdd}

* ---------------------------------------------------------------------- host --
Vrstn    rstn   0      pwl(0 0 {tbit/2} 0 {tbit/2+tedge} {vdd})
Vsclk    sclk   0      pwl(0 0 {1*tbit} 0 {1*tbit+tedge} {vdd} {1.5*tbit} {vdd} {1.5*tbit+tedge} 0
+                          {2*tbit} 0 {2*tbit+tedge} {vdd} {2.5*tbit} {vdd} {2.5*tbit+tedge} 0
+                          {3*tbit} 0 {3*tbit+tedge} {vdd} {3.5*tbit} {vdd} {3.5*tbit+tedge} 0
+                          {4*tbit} 0 {4*tbit+tedge} {vdd} {4.5*tbit} {vdd} {4.5*tbit+tedge} 0
+                          {5*tbit} 0 {5*tbit+tedge} {vdd} {5.5*tbit} {vdd} {5.5*tbit+tedge} 0
+                          {6*tbit} 0 {6*tbit+tedge} {vdd} {6.5*tbit} {vdd} {6.5*tbit+tedge} 0)
Vsdata   sdata  0      pwl(0 0 {tbit/2} 0 {tbit/2+tedge} {bg}
+                          {1.5*tbit} {bg} {1.5*tbit+tedge} {b3}
+                          {2.5*tbit} {b3} {2.5*tbit+tedge} {b2}
+                          {3.5*tbit} {b2} {3.5*tbit+tedge} {b1}
+                          {4.5*tbit} {b1} {4.5*tbit+tedge} {b0}
+                          {5.5*tbit} {b0} {5.5*tbit+tedge} 0)
Vlatch   latch  0      pwl(0 0 {5.5*tbit} 0 {5.5*tbit+tedge} {vdd}
+                          {6.5*tbit} {vdd} {6.5*tbit+tedge} 0)

* ---------------------------------------------------------------- register --
* Icarus runs nyala_ctrl through one input and one output vector. Its image
* is compiled into the run folder by whole_run.tcl.
ahost    [rstn latch sdata sclk] [host3 host2 host1 host0] host_in
actrl    [host3 host2 host1 host0] [ctrlg ctrl3 ctrl2 ctrl1 ctrl0] nyala_ctrl
aout     [ctrlg ctrl3 ctrl2 ctrl1 ctrl0] [codeg code3 code2 code1 code0] ctrl_out
* The host bridge switches at half the rail with no band between, because
* an unknown state on its way up would clock the register twice.
.model host_in    adc_bridge in_low={vdd/2} in_high={vdd/2}
+                            rise_delay=100e-12 fall_delay=100e-12
.model nyala_ctrl d_cosim simulation="ivlng" sim_args=["nyala_ctrl_cosim.vvp"]
.model ctrl_out   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                            input_load=1e-15 t_rise=100e-12 t_fall=100e-12

* -------------------------------------------------------------------- tone --
Vs       sp     sn     sin(0 {sqrt(0.8)*pow(10, pin/20)} {fin} {ttone})

* Each corner of this source is a breakpoint, so the time step stays under
* tpace from the tone's start while the bias settles in large steps before it.
Vpace    pace   0      pwl(0 0 {tpace} 0) td={ttone} r=0
Rpace    pace   0      1meg

* ---------------------------------------------------------------------- dut --
xdut vdd33 vdd 0 inp inn outp outn iref trim3 trim2 trim1 trim0 gstep itest nyala_front

.option method=gear reltol=1e-4

.control
* The tran is the only analysis, because Icarus runs once in a process.
save outp outn sp sn i(vitest) gstep trim3 trim2 trim1 trim0
tran 10n $&tstop

let vod = v(outp)-v(outn)
let vs = v(sp)-v(sn)
let itest = i(vitest)
let pinstep = v(gstep)
let pin3 = v(trim3)
let pin2 = v(trim2)
let pin1 = v(trim1)
let pin0 = v(trim0)
set wr_singlescale
set wr_vecnames
wrdata whole.dat vod vs
wrdata whole_pins.dat itest pinstep pin3 pin2 pin1 pin0

let start = tstop-window
echo "frequency $&fin" > whole_plan.txt
echo "start $&start" >> whole_plan.txt
echo "stop $&tstop" >> whole_plan.txt
echo "code $&code" >> whole_plan.txt
echo "step $&step" >> whole_plan.txt
echo "vdd $&rail" >> whole_plan.txt
.endc
.end
