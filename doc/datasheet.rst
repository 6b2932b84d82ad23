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
VDD at DC, so the 1.2 V digital rail beside it reaches the core only through the filter. A 4-bit
trim code sets the core current through a diode replica. AC-coupled PMOS source followers with a
common-mode loop drive the mixer input. The trim code is held by nyala_ctrl, a serial register
synthesised with the kit's standard cells.

The blocks and their connections are shown below.

::

   VDD33 --> supply_filter ------------------------------> VDDC (core rail)
               | ITEST (1/11 of the core rail current)
   IREF ---> trim_dac <-- TRIM3..TRIM0 <-- nyala_ctrl <-- SCLK, SDATA, LATCH, RESET_N
               | IBR (hv PMOS mirror on VDD33)
               +--> cg_replica --VB1--> lna_core <--> lna_xcap (CC, CAC)
   INP/INN ----------------------------> lna_core --COP/CON--> out_buffer --> OUTP/OUTN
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
   IREF          input      10 uA pushed in           reference current, pin at 0.44 V (tt)
   TRIM3..TRIM0  input      0 or VDD                  trim code from nyala_ctrl, 8 after reset
   ITEST         output     held at VDD33             sense copy of the core rail current
   ============  =========  ========================  ==========================================

The input pins bias themselves, so the source must float or be AC coupled. ITEST is tied to
VDD33 in use and is read by the tester at wafer sort.

3. Operating conditions
=======================

Every figure of section 4 holds over the conditions below.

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

The figures of this section come from the sign-off run of CI (``make test`` in a clean clone,
2026-12-23), after the nearest-code trim at 27 C unless a column says code 8. lna_core, lna_xcap and
cm_sense are simulated from their extracted layouts (capacitance only) and the other cells from
their schematics. The IIP3 and model-agreement rows come from the real-number model, fitted to
the transistors at the same corner by the model testbench. Each figure is the worst over the
four corners of section 3, and over 16 mismatch samples for the rejection rows.

.. table:: Electrical characteristics

   ================================  ============  =======  ==================  ==================  ====
   Parameter                         Limit         tt       Worst, trimmed      Worst, code 8       Unit
   ================================  ============  =======  ==================  ==================  ====
   Gain, least, 54 MHz to 1.5 GHz    at least 11   14.30    14.12 (ss_hot)      13.68 (ss_hot)      dB
   S11, greatest, same band          at most -10   -15.25   -12.19 (ss_cold)    -12.89 (ff_cold)    dB
   Noise figure at 1 GHz             at most 5     4.77     5.29 (ss_hot)       5.58 (ss_hot)       dB
   Input P1dB at 1 GHz               at least -22  -16.67   -21.14 (ss_cold)    -19.38 (ss_cold)    dBm
   IIP3, 1.00 and 1.02 GHz (model)   at least -12  -3.92    -8.54 (ss_cold)     -6.42 (ss_cold)     dBm
   Model gain less transistors'      at most 0.5   0.0005   0.0006 (ff_cold)                        dB
   Rejection from VDD33, 1-500 MHz   at least 40   77.7     76.5 (ss_hot)       77.3 (ff_cold)      dB
   Rejection from VDD, 1-500 MHz     at least 40   47.2     47.2 (tt)           47.2 (tt)           dB
   Power, both rails                 at most 20    7.67                                             mW
   Whole circuit, 1 GHz tone gain    at least 11   17.16    17.08 (ff_cold)     16.89 (ss_hot)      dB
   Common-mode loop phase margin     at least 45   63.1     54.6 (ss_cold)      54.6 (ss_cold)      deg
   Start-up settling                 at most 100   38.1     54.6 (ss_cold)      55.0 (ss_cold)      us
   ================================  ============  =======  ==================  ==================  ====

The noise figure exceeds the specification's 5 dB at ss_hot and is listed in section 8. The
stretch noise figure of 3.5 dB at tt is not met, and the stretch S11 of -12 dB at tt is met.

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
   tt and ss_cold. The row is read on held tones, which compress up to 1 dB earlier at the hot
   corners.

.. figure:: img/psrr_vdd.png

   Rejection from VDD to the differential output, 16 mismatch samples at tt.

.. figure:: img/psrr_vdd33.png

   Rejection from VDD33 to the differential output, 16 mismatch samples at tt.

5. Trim
=======

The core current is set by IREF through a 4-bit DAC. One code step moves the DAC current by
3.3 % of its code 8 value and the core current by about 2.7 %, and codes 0 to 15 span -27 % to
+23 % around code 8. At wafer sort the tester holds ITEST at VDD33 at 27 C, reads the ITEST
current at each of the 16 codes and passes the readings to trim/trim_select.tcl, which prints
the code whose reading lies nearest the target (ties to the lower code). The code is then held
over temperature by nyala_ctrl. trim/README.md gives the readings file's format and the
script's errors.

The target is the ITEST reading of a typical die at 27 C and code 8 with IREF of 10 uA, 69.383
uA. It is given in benches/trim_target.sp with the run that made it, and is passed to the script
with -target.

::

   tclsh trim/trim_select.tcl -target 69.383e-6 readings.txt

The trim testbench runs this script on simulated readings of every corner and mismatch sample and
measures the core rail current with the chosen code. The table gives its figures (trim testbench of the same run,
16 samples a corner, extracted).

.. table:: Core current after trim

   ========  ===========  ===============  ==================  ===============  ===============
   Corner    Codes        Error at 27 C    Error at corner     Drift            Error at code 8
   ========  ===========  ===============  ==================  ===============  ===============
   tt        6 to 9       0.08 to 1.91 %   0.08 to 1.91 %      0 %              0.7 to 4.7 %
   ss_hot    10 to 15     0.15 to 2.23 %   0.17 to 4.44 %      +2.0 to +3.6 %   7.1 to 15.8 %
   ss_cold   10 to 15     0.15 to 2.23 %   0.17 to 3.38 %      -2.5 to +0.1 %   7.1 to 15.8 %
   ff_cold   2 to 5       0.19 to 1.98 %   3.12 to 6.04 %      -5.6 to -3.5 %   8.9 to 19.4 %
   ========  ===========  ===============  ==================  ===============  ===============

The error at 27 C is held to 2.5 % by the project's own row, which allows half a code step and
the mismatch of the ITEST copy. The error at the corner's temperature adds the drift with the
code held and carries no limit, because the rows of section 4 are judged at each corner with it.

6. Trim register
================

nyala_ctrl (rtl/nyala_ctrl.sv) is a serial register that holds the trim code and one reserved
bit for a later gain-step mode. It is synthesised, placed and routed by the kit's stock OpenROAD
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
   gain_step  output     reserved, not connected
   =========  =========  ====================================================

A frame is five bits sent MSB first while latch is low: the gain-step bit (0), then TRIM3 down
to TRIM0. The first rising edge of sclk with latch high copies the frame to the outputs, so the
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
within 0.5 % of its final value 3.4 us after the latch and within 0.2 % after 4.5 us. The
whole-circuit testbench writes the trimmed code through nyala_ctrl, coupled to ngspice by
d_cosim, and starts its tone 5 us after the latch.

7. Real-number model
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

The model testbench fits the parameters at each corner: the gain and poles from an ac run of the
transistors at the trimmed code and at code 8, and A3 from a staircase of 1 GHz tones from -37
to -31 dBm, where the gain change is proportional to input power. The fit fails when adjacent
levels give cubic-equivalent IIP3 figures more than 0.25 dB apart, so fifth-order compression
cannot pass for a cubic term. The model's defaults are the tt fit. The table gives the fitted
model's figures (model testbench of the same run).

.. table:: Model figures

   ========  ====  ========  =========  =========  ===========  =============  ==============
   Corner    Code  GAIN_DB   POLE1_HZ   POLE2_HZ   A3 (1/V^2)   IIP3 (dBm)     IIP3, code 8
   ========  ====  ========  =========  =========  ===========  =============  ==============
   tt        8     21.23     0.932 G    2.41 G     -16.2        -3.92          -3.92
   ss_hot    13    21.90     0.843 G    2.22 G     -28.3        -6.36          -5.00
   ss_cold   13    23.12     0.832 G    2.38 G     -46.7        -8.54          -6.42
   ff_cold   4     20.54     1.035 G    2.67 G     -11.3        -2.35          -2.92
   ========  ====  ========  =========  =========  ===========  =============  ==============

The model is a memoryless cubic ahead of linear poles, so it shows the two third-order products
alike. A two-tone run of the transistors at -35 dBm a tone (``make twotone``, extracted) gave an
IIP3 of -4.63 dBm at tt and -9.12 dBm at ss_cold, 0.72 and 0.58 dB below the model's. The model
does not carry the supply rejection, the noise or the bias settling after a code change.

.. figure:: img/twotone.png

   Output spectrum of the model at tt for two tones of -35 dBm at 1.00 and 1.02 GHz, from
   ``make twotone`` (model fitted to the extracted core).

8. Rows not met
===============

The noise figure at 1 GHz misses the specification's 5 dB at ss_hot, 5.29 dB trimmed and
5.58 dB at code 8, and 5.50 to 5.59 dB at the hot crossings of the specification's ranges. The
booster M2 and RT carry over half of the output noise, and four recorded attempts did not close
the row without losing compression at ss_cold. The stretch noise figure of 3.5 dB at tt is not
met either. At IREF of 11.5 uA one of 16 mismatch samples leaves the core current 2.58 % from
target after trim, against the project's own limit of 2.5 %.

9. Layout
=========

lna_core, lna_xcap and cm_sense are drawn by Magic scripts on the kit's device generators, and
each passes DRC, LVS and extraction. The other cells are not drawn yet, so the macro's area is
not given.

.. table:: Drawn cells

   ==========  ==========  ==============
   Cell        Area        Wiring
   ==========  ==========  ==============
   lna_core    2116 um2    184.5 fF
   lna_xcap    5704 um2    78.1 fF
   cm_sense    756 um2     64.2 fF
   ==========  ==========  ==============

One core output carries about 218 fF (122 fF of lna_core's own and 95 fF of the buffer), which
sets a pole near 0.8 GHz and the gain's fall from about 21 dB at 54 MHz to 14.3 dB at 1.5 GHz at
tt.
