=====================================
nyala-front wideband LNA, IHP SG13G2
=====================================

1. Description
==============

nyala-front is an inductorless, differential low-noise amplifier hard macro for receivers from
54 MHz to 1.5 GHz. Its core is a common-gate NMOS stage whose input conductance is boosted by a
stacked PMOS common-source stage that reuses the core current (active boost) and by
cross-coupled capacitors from the input to the opposite booster gate (passive boost), following
section 3 of "An Inductorless Differential LNA with Active and Passive Gm-Enhancement for
Cognitive Radio" (translated title). The boost lets a 100-ohm source be matched at low current
without a coil.

The core runs from VDDC, a rail that a capacitance multiplier makes from VDD33 and that tracks
VDD at DC, 60 to 75 mV above it, so the 1.2 V digital rail beside it reaches the core only
through the filter. The core current rises with temperature, about 15 % from 27 to 85 C, so that
the transconductance and with it the noise figure hold where the thermal noise is largest. A
4-bit trim code sets the current at 27 C through a servo replica of one core half. AC-coupled
PMOS source followers with a common-mode loop drive the mixer input. The trim code is held by
nyala_ctrl, a serial register synthesised with the kit's standard cells.

A low-gain mode, set by the register's gain-step bit on GSTEP, lets strong signals through
without compressing the macro: two hv NMOS switches connect a shunt of R parallel C halves
across the core outputs, which takes about 7.5 dB off the gain, flat within 1 dB from 54 MHz to
1.7 GHz, and a switched resistor across the booster sources holds the input match (section 5).

The blocks and their connections are shown below.

::

   VDD33 --> supply_filter ------------------------------> VDDC (core rail)
               | ITEST (1/11 of the core rail current)
   IREF ---> trim_dac <-- TRIM3..TRIM0 <-- nyala_ctrl <-- SCLK, SDATA, LATCH, RESET_N
               | IBR (IREF share plus temperature term, hv PMOS mirror on VDD33)
               +--> cg_replica --VB1--> lna_core <--> lna_xcap (CC, CAC)
   INP/INN ----------------------------> lna_core --COP/CON--> out_buffer --> OUTP/OUTN
                                           | COP/CON, TP/TN
   nyala_ctrl --GSTEP---------------> gain_step (switched shunt, resistor across TP/TN)
                                           VCMFB from cm_ota <-- cm_sense <-- OUTP/OUTN

.. figure:: img/lna_core.png
   :width: 40%

   lna_core as drawn by layout/lna_core.tcl (picture made by ``make pictures`` from its GDS).

2. Pins
=======

The macro has the pins below. nyala_ctrl is placed and routed on its own and drives TRIM3 to
TRIM0 through the chip's routing.

.. table:: Macro pins

   ============  =========  ========================  ==========================================
   Pin           Direction  Level                     Use
   ============  =========  ========================  ==========================================
   VDD33         supply     3.0 to 3.6 V              supply filter and hv mirrors
   VDD           supply     1.14 to 1.26 V            other blocks, sets VDDC
   VSS           ground     0 V                       ground and substrate
   INP, INN      input      self-biased, 0.47 V (tt)  100-ohm differential RF input, DC coupled
   OUTP, OUTN    output     0.85 V common mode (tt)   mixer input, 1 kohm and 200 fF per side
   IREF          input      10 uA pushed in           reference current, pin at 0.32 V (tt)
   TRIM3..TRIM0  input      0 or VDD                  trim code from nyala_ctrl, 8 after reset
   GSTEP         input      0 or VDD                  gain-step mode from nyala_ctrl, high for low gain
   ITEST         output     held at VDD33             sense copy of the core rail current
   ============  =========  ========================  ==========================================

The input pins bias themselves, so the source must float or be AC coupled. ITEST is tied to
VDD33 in use and is read by the tester at wafer sort. IREF must be pushed in from a source on
VDD, so that it stops whenever VDD is off.

3. Operating conditions
=======================

Every figure of section 4 holds over the conditions below, except the noise figure at the hot
crossings of these ranges (section 9).

.. table:: Operating conditions

   =========================  ===============  ===========================================
   Quantity                   Range            Note
   =========================  ===============  ===========================================
   VDD33                      3.0 to 3.6 V
   VDD                        1.14 to 1.26 V   1.2 V nominal
   Temperature                -40 to 85 C
   IREF                       10 uA +-15 %     recovered by the trim code
   Source                     100 ohm          differential, 100 fF pad per side
   Load                       1 kohm, 200 fF   per side, rppd and cap_cmim
   =========================  ===============  ===========================================

VDDC is internal. It sits 58 to 79 mV above VDD and is highest, 1.325 V, at ff_cold, with 1.318 V
at 1.26 V and 85 C (filter testbench at ff_cold and at the lo33_hi12_hot crossing, 2026-12-24,
extracted core). The kit's model library for the low-voltage MOS rates sg13_lv_nmos and
sg13_lv_pmos at 1.5 V drain to source. Every node tied to VDD33 sits behind an sg13_hv device.

The corners below are those of the sign-off configuration. Resistors and capacitors take the
kit's worst-case corner at ss_hot and ss_cold and its best-case corner at ff_cold.

.. table:: Sign-off corners

   ========  =======  =======  =========  ========
   Corner    Process  VDD (V)  VDD33 (V)  Temp (C)
   ========  =======  =======  =========  ========
   tt        tt       1.20     3.3        27
   ss_hot    ss       1.14     3.0        85
   ss_cold   ss       1.14     3.0        -40
   ff_cold   ff       1.26     3.6        -40
   ========  =======  =======  =========  ========

4. Electrical characteristics
=============================

The figures of this section come from the sign-off run ``signoff run signoff/nyala_front.toml``
of 2026-12-24 (run by ``.ci/run`` in a clean clone), after the nearest-code trim at 27 C unless a
column says code 8. lna_core, lna_xcap and
cm_sense are simulated from their extracted layouts (capacitance only) and the other cells from
their schematics. The IIP3 and model-agreement rows come from the real-number model, fitted to
the transistors at the same corner by the model testbench. Each figure is the worst over the
four corners of section 3, and over 16 mismatch samples for the rejection rows.

.. table:: Electrical characteristics

   ================================  ============  =======  ==================  ==================  ====
   Parameter                         Limit         tt       Worst, trimmed      Worst, code 8       Unit
   ================================  ============  =======  ==================  ==================  ====
   Gain, least, 54 MHz to 1.5 GHz    at least 11   15.50    14.78 (ff_cold)     15.37 (ff_cold)     dB
   S11, greatest, same band          at most -10   -14.21   -11.99 (ss_cold)    -13.45 (ff_cold)    dB
   Noise figure at 1 GHz             at most 5     4.62     4.87 (ss_hot)       5.11 (ss_hot)       dB
   Input P1dB at 1 GHz               at least -22  -17.10   -21.18 (ss_hot)     -19.01 (ss_hot)     dBm
   IIP3, 1.00 and 1.02 GHz (model)   at least -12  -4.53    -10.17 (ss_hot)     -7.39 (ss_hot)      dBm
   Model gain less transistors'      at most 0.5   0.0005   0.0006 (ff_cold)                        dB
   Rejection from VDD33, 1-500 MHz   at least 40   75.7     71.9 (ss_hot)       73.4 (ss_hot)       dB
   Rejection from VDD, 1-500 MHz     at least 40   52.5     48.9 (ss_cold)      49.3 (ss_cold)      dB
   Rejection from VDD, 0.5-1.5 GHz   at least 40   46.2     45.0 (ss_hot)                           dB
   Gain, least, 54 MHz to 1.7 GHz    at least 11   14.45    13.80 (ff_cold)                         dB
   S11, greatest, 54 MHz to 1.7 GHz  at most -10   -14.21   -11.99 (ss_cold)                        dB
   Power, both rails                 at most 20    9.38                                             mW
   Whole circuit, 1 GHz tone gain    at least 11   18.06    17.18 (ff_cold)     17.73 (ff_cold)     dB
   Common-mode loop phase margin     at least 45   63.7     54.9 (ss_cold)      54.9 (ss_cold)      deg
   Replica servo phase margin        at least 45   67.2     63.3 (ff_cold)      61.4 (ff_cold)      deg
   Start-up settling                 at most 100   40.5     58.9 (ss_cold)      59.3 (ss_cold)      us
   ================================  ============  =======  ==================  ==================  ====

Every row of the specification is met at the four corners. The replica servo row, the
rejection from VDD from 0.5 to 1.5 GHz and the band to 1.7 GHz are the project's own, and the
project also holds the rejection from VDD from 1 to 500 MHz to 46 dB. The stretch noise figure of 3.5 dB at tt is not
met, and the stretch S11 of -12 dB at tt is met.

The testbenches also print records over the band, without a limit. The table gives them from
the same run, trimmed, except the 100 MHz staircase, which ``make records`` runs (``make records`` of 2026-12-24).

.. table:: Records over the band

   ======================================  =======  =======  =======  =======  ====
   Record                                  tt       ss_hot   ss_cold  ff_cold  Unit
   ======================================  =======  =======  =======  =======  ====
   Gain at 54 MHz                          21.45    22.34    22.88    20.12    dB
   Gain at 1.5 GHz                         15.50    15.77    16.16    14.78    dB
   Tilt, 54 MHz less 1.5 GHz               5.95     6.57     6.73     5.34     dB
   Noise figure at 54 MHz                  5.01     5.11     3.69     4.91     dB
   Noise figure at 1.5 GHz                 5.37     5.63     4.33     5.04     dB
   Noise figure at 1.7 GHz                 5.74     6.00     4.67     5.40     dB
   Input P1dB, 100 MHz tone, staircase     -19.08   -23.80   -22.34   -17.56   dBm
   ======================================  =======  =======  =======  =======  ====

A strong tone low in the band compresses the macro in high gain 2 to 4 dB earlier than one at
1 GHz, because the gain is 4 to 6 dB higher there (the 100 MHz figure is a staircase, which reads
up to 1 dB later than held tones). At ff_cold that run stopped before it printed its figures,
because its low-gain 1 GHz staircase did not compress by 1 dB (below), so the ff_cold figure was
read from the run's staircase record with the testbench's own procedure,
``measure::stepped_compression``.

The curves below are drawn by ``make plots`` (tools/plots.tcl) from the records of the same run,
with the extracted core cells. Each picture names its run in its caption.

.. figure:: img/ac_gain.png

   Gain from the source's available voltage into the mixer load.

.. figure:: img/ac_s11.png

   Input reflection against 100 ohm differential.

.. figure:: img/noise_figure.png

   Noise figure from .noise, every corner.

.. figure:: img/compression.png

   Output power and gain against available input power of a 1 GHz tone, trimmed staircase at
   tt, ss_hot and ss_cold. The row is read on held tones, which compress up to 1.1 dB earlier
   than the staircase (tt).

.. figure:: img/psrr_vdd.png

   Rejection from VDD to the differential output, 16 mismatch samples at tt.

.. figure:: img/psrr_vdd33.png

   Rejection from VDD33 to the differential output, 16 mismatch samples at tt.

.. figure:: img/ac_gain_lg.png

   Gain in the low-gain mode, every corner (section 5).

.. figure:: img/ac_s11_lg.png

   Input reflection in the low-gain mode, every corner (section 5).

5. Gain-step mode
=================

The gain-step bit of nyala_ctrl (section 7) drives GSTEP. With GSTEP high, two sg13_hv_nmos
switches, their gates driven to VDD33 by a level shifter, connect the core outputs to a shunt
of two R parallel C halves, 552 ohm and 0.39 pF each, whose common midpoint is a virtual ground,
and a 2 kohm resistor switched across the booster sources TP and TN holds the input match. The
time constant of each half is near that of R1 on the core output, so the gain falls by a nearly
constant step over the band. The core current is the same in both modes, so the trim holds in
both. In the high-gain mode the open switches cost 0.15 dB of gain at 1.5 GHz at tt
(doc/design.rst, section 9).

The figures below come from the sign-off run of section 4, except where a row says ``make
records``. The held tones and the mode change take 11 to 15 minutes a corner, so their rows
stand at ss_hot and ss_cold, where the input side limits compression (design review R25);
``make records`` (``make records`` of 2026-12-24) runs them at tt and ff_cold.

.. table:: Low-gain mode

   =====================================  ============  ==========  ==========  ==========  ==========  ====
   Parameter                              Limit         tt          ss_hot      ss_cold     ff_cold     Unit
   =====================================  ============  ==========  ==========  ==========  ==========  ====
   Gain at 1 GHz                          none          10.59       11.96       10.97       8.99        dB
   Step at 1 GHz, high less low gain      6 to 10       7.53        6.62        8.04        8.21        dB
   Step flatness, 54 MHz to 1.7 GHz       within 1.5    0.38        0.64        0.71        0.23        dB
   S11, greatest, 54 MHz to 1.7 GHz       at most -10   -14.13      -12.54      -11.91      -17.00      dB
   Noise figure at 1 GHz                  none          6.68        6.56        5.54        6.66        dB
   Input P1dB at 1 GHz, held tones        at least -20  -14.57      -17.82      -17.13      above -12   dBm
   Input P1dB at 100 MHz, held tones      at least -20  -15.94      -19.38      -18.64      -14.47 (s)  dBm
   Mode change, settling after latch      at most 1     0.030       0.032       0.030       0.029       us
   Power-up into low gain, settling       at most 100   40.5        46.3        59.0        33.8        us
   Model gain less transistors', 1 GHz    at most 0.5   0.0006      0.00004     0.0004      0.0007      dB
   =====================================  ============  ==========  ==========  ==========  ==========  ====

The tt and ff_cold figures of the held tones, the mode change and the power-up are records of
``make records``. At ff_cold the low-gain 1 GHz staircase from -35 to -12 dBm compressed by
0.59 dB only, so that run held no tones there: the 1 GHz point lies above -12 dBm, and the 100
MHz figure marked (s) is its staircase, read as the high-gain one above. The compression table below sets the two modes side by side. The high-gain 1
GHz figures are the p1db row's held tones, and the high-gain 100 MHz figures the staircase of
``make records``.

.. table:: Input 1 dB compression in both modes

   ===========================  ==========  ==========  ==========  ==========  ====
   Case                         tt          ss_hot      ss_cold     ff_cold     Unit
   ===========================  ==========  ==========  ==========  ==========  ====
   High gain, 1 GHz, held       -17.10      -21.18      -19.89      -15.00      dBm
   High gain, 100 MHz, stairs   -19.08      -23.80      -22.34      -17.56      dBm
   Low gain, 1 GHz, held        -14.57      -17.82      -17.13      above -12   dBm
   Low gain, 100 MHz, held      -15.94      -19.38      -18.64      -14.47 (s)  dBm
   ===========================  ==========  ==========  ==========  ==========  ====

The low-gain mode lifts the 100 MHz compression point by 3.1 to 4.4 dB against the high-gain staircase and the 1 GHz one by 3.4 to 4.1
dB at ss_hot and ss_cold. It stays short of the 7.5 dB step, because the input side then
limits compression, as design review R21 found by hand calculation.

Writing the gain-step bit through nyala_ctrl during a -40 dBm 1 GHz tone, the output common
mode comes within 10 mV and the tone within 0.5 dB of their final values 0.03 us after the latch
edge, in either direction. A power-up with the bit written right after the rails' ramp settles
as a power-up in high gain does, and reaches the gain that a mode change reaches within 0.004
dB. A reset of nyala_ctrl in the low-gain mode returns the macro to the state of a plain
power-up in high gain: output common mode within 2e-5 mV, ITEST within 0.006 % and tone gain
within 0.0003 dB (mode testbench of the sign-off run, ss_hot and ss_cold).

6. Trim
=======

The core current is set by a 4-bit DAC whose unit takes 30 % of its current from IREF and 70 %
from a beta multiplier on rppd in trim_dac. With the code held, the core current rises 14.9 to
17.8 % from 27 to 85 C on an ss die and falls 16.9 to 19.3 % at -40 C. One code step moves the
core current by 3.3 % of its code 8 value, and codes 0 to 15 span -27 % to +23 % around code 8.
At wafer sort the tester holds ITEST at VDD33 at 27 C, reads the ITEST current at each of the 16
codes and passes the readings to trim/trim_select.tcl, which prints the code whose reading lies
nearest the target (ties to the lower code). The code is then held over temperature by
nyala_ctrl. trim/README.md gives the readings file's format and the script's errors.

The target is the ITEST reading of a typical die at 27 C and code 8 with IREF of 10 uA, 70.395
uA. It is given in benches/trim_target.sp with the run that made it, and is passed to the script
with -target. The design as released reads 70.43 uA there (filter testbench at tt, 2026-12-24),
0.05 % above the target, which was kept.

::

   tclsh trim/trim_select.tcl -target 70.395e-6 readings.txt

ITEST follows the core current with temperature. At tt and code 8 it reads 69.770, 70.395 and
71.024 uA at 24, 27 and 30 C, a slope of 0.30 % per kelvin (power testbench, ``signoff sim
signoff/nyala_front.toml power --corner tt --samples 0 --at temp=24,27,30``, extracted). A chuck
3 K off 27 C therefore moves every reading by 0.9 %, about a quarter of a code step, and can move
the chosen code by one on a die whose readings straddle the target. The sort chuck must be held
within 1 K of 27 C to keep that error under a tenth of a step.

The trim testbench runs this script on simulated readings of every corner and mismatch sample
and measures the core rail current with the chosen code. The table gives its figures (trim
testbench of the same run, 16 samples a corner, extracted).

.. table:: Core current after trim

   ========  ===========  ===============  ==================  ================  ===============
   Corner    Codes        Error at 27 C    Error at corner     Drift             Error at code 8
   ========  ===========  ===============  ==================  ================  ===============
   tt        7 to 9       0.01 to 1.69 %   0.01 to 1.69 %      0 %               0.0 to 4.8 %
   ss_hot    10 to 13     0.03 to 2.18 %   14.0 to 17.6 %      +14.9 to +17.8 %  6.7 to 15.2 %
   ss_cold   10 to 13     0.03 to 2.18 %   15.4 to 20.4 %      -19.3 to -16.9 %  6.7 to 15.2 %
   ff_cold   3 to 6       0.00 to 2.13 %   18.1 to 23.7 %      -22.3 to -19.5 %  7.8 to 18.5 %
   ========  ===========  ===============  ==================  ================  ===============

The error at 27 C is held to 2.5 % by the project's own row, which allows half a code step and
the mismatch of the ITEST copy. The error at the corner's temperature is mostly the intended
temperature slope and carries no limit, because the rows of section 4 are judged at each corner
with it.

The trim at the ends of the IREF range was run on corners of the crossings configuration
(``signoff sim crossings/crossings.toml trim --corner ss_iref_low,ff_iref_high,iref_high``, 16
samples each). The table gives the figures.

.. table:: Trim at the ends of the IREF range

   ==================================  ===========  ===============
   Case                                Codes        Error at 27 C
   ==================================  ===========  ===============
   ss, 85 C, IREF 8.5 uA               12 to 15     0.37 to 1.82 %
   tt, 27 C, IREF 11.5 uA              5 to 8       0.07 to 2.08 %
   ff, -40 C, IREF 11.5 uA             1 to 4       0.02 to 2.46 %
   ==================================  ===========  ===============

Every case meets the 2.5 % row. On the ff die at 11.5 uA little is left, because there a code
step is about 3.7 % of the target reading and half a step alone is 1.85 %.

7. Trim register
================

nyala_ctrl (rtl/nyala_ctrl.sv) is a serial register that holds the trim code and the gain-step
bit. It is synthesised, placed and routed by the kit's stock OpenROAD
flow (flow/flow.tcl). Its pins are listed below.

.. table:: nyala_ctrl pins

   =========  =========  ====================================================
   Pin        Direction  Use
   =========  =========  ====================================================
   sclk       input      serial clock, every register acts on its rising edge
   sdata      input      serial data, sampled on the rising edge of sclk
   latch      input      high at a rising edge of sclk: load the frame
   rst_n      input      asynchronous reset, active low
   trim[3:0]  output     TRIM3..TRIM0
   gain_step  output     GSTEP, high for the low-gain mode
   =========  =========  ====================================================

A frame is five bits sent MSB first while latch is low: the gain-step bit (1 for the low-gain
mode), then TRIM3 down to TRIM0. The first rising edge of sclk with latch high copies the frame to the outputs, so the
outputs change only then. The host changes sdata and latch after the falling edge of sclk. After
reset the outputs hold code 8 with the gain-step bit low.

The register is timed at a 50 ns serial clock (20 MHz) with a 5 % derate. The table gives the
flow's figures (flow testbench of the same run).

.. table:: nyala_ctrl after the stock flow

   ==========================  ==========
   Figure                      Value
   ==========================  ==========
   Routing violations          0
   Setup slack, slow corner    23.13 ns
   Hold slack, slow corner     1.026 ns
   Setup slack, fast corner    23.96 ns
   Hold slack, fast corner     0.146 ns
   ==========================  ==========

After a code change the core bias needs time to settle: at tt, from code 8 to 15, ITEST came
within 0.5 % of its final value 3.4 us after the latch and within 0.2 % after 4.5 us. That run
was made before the servo replica and the temperature term were added and was not repeated. The
whole-circuit testbench writes the trimmed code through nyala_ctrl, coupled to ngspice by
d_cosim, and starts its tone 5 us after the latch.

8. Real-number model
====================

model/nyala_front_model.sv is a discrete-time real-number model for the chip's simulations and
for records too long for the transistors. Its input vin is the source's open-circuit
differential voltage and its output vout the differential voltage at the mixer load. Each
rising edge of clk is one sample of SAMPLE_S. The model applies an input-referred cubic term,
then two real poles, then the gain of the trim code::

   x     = vin / 2
   y     = x + A3 * x^3
   H(f)  = 1 / ((1 + j f/POLE1_HZ) * (1 + j f/POLE2_HZ))
   vout  = 10^((GAIN_DB + STEP_DB * (trim - CODE_FIT)) / 20) * H * y

Its input gain_step selects the low-gain mode, which has parameters of its own: GAIN_LG_DB,
POLE1_LG_HZ, POLE2_LG_HZ, A3_LG and STEP_LG_DB take the place of GAIN_DB, POLE1_HZ, POLE2_HZ, A3
and STEP_DB. The pole states carry over a mode change, and an unknown code or mode gives no
output.

The model testbench fits the parameters at each corner: the gain and poles from an ac run of the
transistors at the trimmed code and at code 8, and A3 from a staircase of 1 GHz tones from -37
to -31 dBm, where the gain change is proportional to input power. Each level of that window
gives its own cubic-equivalent IIP3, and the largest difference between adjacent levels is
printed as the fit spread. The model_fit_spread row holds it to 0.25 dB at every corner, so
fifth-order compression cannot pass for a cubic term. Above the bound the model still takes the
least-squares cubic term of the window and its IIP3 is printed, and the row fails. A fit that
cannot run ends the testbench with an error. Both modes are fitted from the same testbench at
the same corner and trim code. Where an ac record has no two real poles, as the low-gain one at
ss_hot, whose switches leave a zero above the band, the fit takes one pole through 100 MHz and
1 GHz, provided it meets the 2 GHz point within 0.5 dB, and puts the second pole at 1e15 Hz,
where its section passes the signal unchanged. The model's defaults are the tt fit. The table
gives the fitted model's figures (model testbench of the same run). At ff_cold the window sits a
level higher, at -34 to -28 dBm, because the -37 dBm level compresses by less than 4e-4 there.

.. table:: Model figures

   ========  ====  ========  =========  =========  ===========  =============  ==============  ===========
   Corner    Code  GAIN_DB   POLE1_HZ   POLE2_HZ   A3 (1/V^2)   IIP3 (dBm)     IIP3, code 8    Spread (dB)
   ========  ====  ========  =========  =========  ===========  =============  ==============  ===========
   tt        8     21.48     1.058 G    2.64 G     -18.6        -4.53          -4.53           0.11
   ss_hot    12    22.36     0.965 G    2.56 G     -67.8        -10.17         -7.39           0.12
   ss_cold   12    22.90     0.947 G    2.51 G     -36.0        -7.40          -6.47           0.08
   ff_cold   4     20.15     1.168 G    2.72 G     -7.7         -0.66          -2.45           0.19
   ========  ====  ========  =========  =========  ===========  =============  ==============  ===========

The low-gain mode's fit, from the same runs, is given below. At ss_hot the ac record has no two
real poles and the model takes one pole; at ff_cold no three staircase levels compress by 4e-4,
so A3_LG comes from the -22 dBm level alone and the fit spread is not measured.

.. table:: Model figures, low-gain mode

   ========  ====  ==========  ===========  ===========  ===========  ==========  ===========
   Corner    Code  GAIN_LG_DB  POLE1_LG_HZ  POLE2_LG_HZ  A3_LG        IIP3 (dBm)  Spread (dB)
   ========  ====  ==========  ===========  ===========  ===========  ==========  ===========
   tt        8     14.33       0.873 G      6.61 G       -8.2         -0.96       0.08
   ss_hot    12    16.19       0.779 G      1e15 (none)  -24.5        -5.73       0.04
   ss_cold   12    15.59       0.740 G      6.32 G       -22.5        -5.36       0.19
   ff_cold   4     12.17       1.020 G      4.09 G       -1.3         7.12        not measured
   ========  ====  ==========  ===========  ===========  ===========  ==========  ===========

The model is a memoryless cubic ahead of linear poles, so it shows the two third-order products
alike. A two-tone run of the transistors at -35 dBm a tone (``make twotone`` of 2026-12-24,
extracted) gave an IIP3 of -4.99 dBm at tt, -10.18 dBm at ss_hot and -7.27 dBm at ss_cold, 0.92,
0.33 and 1.07 dB below the model of that day. That run was made on the core before M1 was
narrowed and was not repeated. The model does not carry the supply rejection, the noise or the
bias settling after a code change.

.. figure:: img/twotone.png

   Output spectrum of the model at tt for two tones of -35 dBm at 1.00 and 1.02 GHz, from
   ``make twotone`` (model fitted to the extracted core).

9. Rows not met
===============

Every row of the specification and of the project's own configuration is met at its sign-off
corners. The stretch noise figure of 3.5 dB at tt is not met (4.62 dB). At the hot crossings of
the specification's ranges the noise figure read 5.11 to 5.13 dB against 5 dB (noise testbench
of the crossings configuration, 2026-12-24, extracted, before the gain-step mode), and the
crossings have not been run on the design with the gain-step mode. signoff/pending lists these.

10. Layout
==========

lna_core, lna_xcap and cm_sense are drawn by Magic scripts on the kit's device generators, and
each passes DRC, LVS and extraction (``signoff run`` of each cell's configuration in the CI run
of 2026-12-24). The other cells are not drawn yet, so the macro's area is not given.

.. table:: Drawn cells

   ==========  ==========  ==============
   Cell        Area        Wiring
   ==========  ==========  ==============
   lna_core    3388 um2    226.8 fF
   lna_xcap    6047 um2    83.5 fF
   cm_sense    756 um2     64.2 fF
   ==========  ==========  ==============

lna_core is a cross-coupled quad whose halves are mirror images. The extracted wiring of each pair
of nets agrees within 2.1 % (``make pair-caps``), as the table below gives.

.. table:: Wiring capacitance of lna_core's pairs, extracted

   ==========  ==========  ==========  ==========
   Pair        P side      N side      P less N
   ==========  ==========  ==========  ==========
   COP, CON    15.80 fF    15.88 fF    -0.5 %
   TP, TN      29.79 fF    30.07 fF    -0.9 %
   G1P, G1N    13.57 fF    13.86 fF    -2.1 %
   G2P, G2N    23.77 fF    24.06 fF    -1.2 %
   INP, INN    43.56 fF    43.53 fF    +0.1 %
   ==========  ==========  ==========  ==========

One core output carries about 213 fF at ss_hot (500 MHz, extracted core), of which M1 gives 43 fF
and the buffer through C1 90 fF (doc/design.rst, section 5). With R1 of 900 ohm this sets the
core output pole near 1 GHz.
