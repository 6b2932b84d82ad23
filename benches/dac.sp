* trim_dac testbench
* CPU time: about 2 s at tt
* ============================================================================
* dac.sp              trim_dac codes, output compliance and bias outputs
* ============================================================================

* ---------------------------------------------------------------- supplies --
VDD   vdd   0 {vdd}
VDD33 vdd33 0 {vdd33}

* ------------------------------------------------------ reference current --
* The chip's bias generator is modelled by a kit PMOS mirror on VDD. The
* mirror has its own source at the VDD level, so the bias power counts the
* cell alone.
ISINK  ref 0 10u
VREF   vref 0 {vdd}
XREFD  ref  ref vref vref sg13_lv_pmos w=4u l=2u ng=2 m=1
XREFO  iref ref vref vref sg13_lv_pmos w=4u l=2u ng=2 m=1

* -------------------------------------------------------------- trim code --
VT3 trim3 0 {vdd}
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0

* ------------------------------------------------------------------ loads --
* IBR into a fixed pin voltage inside the replica's range
VIBR ibr 0 1.0
VIFR ifr 0 2.2

* -------------------------------------------------------------------- dut --
XDAC vdd vdd33 0 iref trim3 trim2 trim1 trim0 ibr vbn ifr trim_dac

.option method=gear reltol=1e-4

.control
* operating point at code 8
op
let pin = v(iref)
let vb = v(vbn)
let ifr = i(vifr)*1e6
echo "iref_pin_v = $&pin"
echo "vbn_v = $&vb"
echo "ifr_ua = $&ifr"

* IREF-derived power; IFR is sourced from the 3.3 V rail inside the cell
let power = 1e6*(-v(vdd)*i(vdd) - v(vdd33)*i(vdd33))
echo "bias_power_uw = $&power"

* code sweep
* Results live in shell variables, because writing into a vector of another
* plot corrupted ngspice's heap. The bits are altered in place without reset.
let vddv = v(vdd)
set vddnum = "$&vddv"
set prev = 0
set stepmin = 1e9
set stepmax = -1e9
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = $vddnum*floor($c/8)
  let b2 = $vddnum*(floor($c/4) - 2*floor($c/8))
  let b1 = $vddnum*(floor($c/2) - 2*floor($c/4))
  let b0 = $vddnum*($c - 2*floor($c/2))
  alter vt3 dc = $&b3
  alter vt2 dc = $&b2
  alter vt1 dc = $&b1
  alter vt0 dc = $&b0
  op
  let now = i(vibr)*1e6
  let step = now - $prev
  if $c > 0
    if step < $stepmin
      set stepmin = "$&step"
    end
    if step > $stepmax
      set stepmax = "$&step"
    end
  end
  if $c = 0
    set ibr0 = "$&now"
  end
  if $c = 8
    set ibr8 = "$&now"
  end
  if $c = 15
    set ibr15 = "$&now"
  end
  set prev = "$&now"
end
let step_lo = 100*$stepmin/$ibr8
let step_hi = 100*$stepmax/$ibr8
echo "ibr_code0_ua = $ibr0"
echo "ibr_code8_ua = $ibr8"
echo "ibr_code15_ua = $ibr15"
echo "step_min_pct = $&step_lo"
echo "step_max_pct = $&step_hi"

* compliance over the replica's pin range, code 8
alter vt3 dc = $vddnum
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vibr dc = 0.7
op
let now = i(vibr)*1e6
set ibrlow = "$&now"
alter vibr dc = 1.3
op
let span = 100*abs(i(vibr)*1e6 - $ibrlow)/$ibrlow
echo "ibr_span_pct = $&span"
.endc

.end
