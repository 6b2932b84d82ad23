========================
nyala-front design notes
========================

The figures below come from the testbenches named in each section, trimmed at 27 C unless a
table says code 8. "Extracted" means that lna_core, lna_xcap and cm_sense were simulated from
their extracted layouts (capacitance only) and the other cells from their schematics.
"Schematic" means every cell from its schematic. Unless a section names another run, the figures
come from ``make signoff`` of 2026-12-23. The model's figures are in doc/datasheet.rst and
doc/model_compare.rst.

1. Core operating point
=======================

The core current is set by trim_dac and cg_replica. At code 8 the DAC sources 25.3 uA into the
replica, whose devices are 1/16 of one core half. The replica's M1R sits at 0.53 V of Vds and
the core's M1 at 0.41 V, so the current ratio is 14.9 and not 16, and each half carries 0.38 mA.
The operating point below was printed at tt by the op testbench (``signoff sim
signoff/nyala_front.toml op --corner tt --samples 0 --schematic``), which picked code 8.

.. table:: Core operating point at tt, schematic

   =========================  ===============  ===================================
   Quantity                   Value            Note
   =========================  ===============  ===================================
   VDDC                       1.244 V          core rail, VDD plus 44 mV
   Input node X (INP, INN)    0.471 V          source of M2 at Vsg2, gate at VSS
   T node                     0.228 V          RT drop
   Core output (COP, CON)     0.884 V          R1 drop of 0.36 V
   VB1                        1.003 V          replica diode
   gm1, gmb1                  6.23, 0.58 mS
   gm2                        6.39 mS
   T over X, 100 MHz          5.16             AC ratio, B - 1
   VDD33 current              0.83 mA          core, replica, filter and bias
   =========================  ===============  ===================================

VDDC sits above VDD because the filter replica is narrower than the pass devices' density
would give. After trim the ss corners carry the typical current, and the extra rail keeps M1
saturated at the compression drive at ss_cold (doc/failures.rst, section 1.5).

2. Trim
=======

Every row testbench trims itself before its analysis. At 27 C it reads ITEST at all 16 codes,
keeps the code whose reading is nearest the target (ties to the lower code), and returns to the
corner's temperature. The target is the ITEST reading at tt, 27 C, code 8 and IREF of 10 uA
without mismatch, 69.383 uA, printed by ``signoff sim signoff/nyala_front.toml trim --corner tt
--samples 0`` on the extracted netlists. A DAC step is 3.3 % of the code 8 current, and the
core current moves about 2.7 % a step, because the replica does not follow the DAC exactly.

The trim testbench (benches/trim_run.tcl) runs the wafer-sort procedure itself. It reads the 16
codes of a sample in one ngspice session, writes them in the tester's format, lets
trim/trim_select.tcl choose the code and then sets that code in the same session, so the
readings and the trimmed current see the same mismatch draw.

The table gives the trim testbench's figures over the 16 mismatch samples of each corner. The
error is the core rail current's distance from its target at 27 C after trim, and the drift is
its change from 27 C to the corner's temperature with the code held.

.. table:: Trim over 16 mismatch samples, extracted

   ========  ===========  ================  ===============  ====================
   Corner    Codes        Error after trim  Drift            Error at code 8
   ========  ===========  ================  ===============  ====================
   tt        6 to 9       0.08 to 1.91 %    0 %              0.7 to 4.7 %
   ss_hot    10 to 15     0.15 to 2.23 %    +2.0 to +3.6 %   7.1 to 15.8 %
   ss_cold   10 to 15     0.15 to 2.23 %    -2.5 to +0.1 %   7.1 to 15.8 %
   ff_cold   2 to 5       0.19 to 1.98 %    -5.6 to -3.5 %   8.9 to 19.4 %
   ========  ===========  ================  ===============  ====================

The ss die is up to 16 % low at code 8 and still reaches code 15 on some samples, so the upper
end of the range has little to spare.

3. Noise at 1 GHz
=================

The table gives each term's share of the output noise power at 1 GHz at tt, from the .noise
contributions of the noise testbench on the schematic netlists (``signoff sim
signoff/nyala_front.toml noise --corner tt --samples 0 --schematic``, benches/noise.tcl), where
the noise figure is 4.57 dB. The extracted core renumbers its devices, so its terms cannot be
grouped by name. It gives 4.77 dB at tt.

.. table:: Output noise terms at 1 GHz, tt, schematic

   =====================================  ========
   Term (both halves)                     Share
   =====================================  ========
   M2, PMOS booster                       33.0 %
   RT                                     22.3 %
   M1, common gate                        15.6 %
   R1 load                                11.0 %
   Buffer current sources M3, M4          9.2 %
   Everything else                        8.9 %
   =====================================  ========

The noise figure is 5.29 dB at ss_hot trimmed (5.58 dB at code 8), above the specification's
5 dB, and stays in signoff/pending. Current sources of 0.6 um lowered the noise figure by
0.18 dB at ss_hot in one trial, at the cost of the supply rejection (doc/failures.rst 2.8).

4. Compression and supply rejection
===================================

The p1db testbench finds the compression point on a staircase of 8 ns levels, then holds a
tone 1.5 dB below it for 2 us and 2 dB higher for 0.5 us, and interpolates. The held figure is
the row. The code 8 figure is the staircase's. The held levels were 0.5 dB either side of the
staircase's point in the run of the table below, and were moved after a crossing where both
compressed by more than 1 dB (doc/failures.rst, section 4.5). README.md and doc/datasheet.rst
give the figures of the final levels.

.. table:: Input 1 dB compression point, extracted

   ========  ===========  ============  =============  ====
   Corner    Held, trim   Staircase     Code 8         Code
   ========  ===========  ============  =============  ====
   tt        -16.48 dBm   -15.69 dBm    -15.69 dBm     8
   ss_hot    -18.98 dBm   -18.51 dBm    -17.08 dBm     13
   ss_cold   -21.09 dBm   -21.06 dBm    -19.38 dBm     13
   ff_cold   -15.02 dBm   -14.14 dBm    -14.70 dBm     4
   ========  ===========  ============  =============  ====

The rejection rows run 16 mismatch samples at every corner, each trimmed on its own. The table
gives the worst sample of each corner and the output offset over the samples.

.. table:: Supply rejection over 16 mismatch samples, extracted

   ========  ============  ============  ====================
   Corner    From VDD33    From VDD      OUTP less OUTN
   ========  ============  ============  ====================
   tt        77.7 dB       47.2 dB       -3.8 to +4.3 mV
   ss_hot    76.6 dB       47.4 dB       -2.3 to +1.9 mV
   ss_cold   78.1 dB       49.1 dB       -2.2 to +1.7 mV
   ff_cold   77.3 dB       47.4 dB       -4.4 to +5.3 mV
   ========  ============  ============  ====================

A run of 100 samples at ss_hot outside CI (``signoff sim signoff/nyala_front.toml psrr --corner
ss_hot --samples 100``, extracted) gave 45.5 dB from VDD at 500 MHz on sample 85, and 71.8 dB
from VDD33 at 8.3 MHz on sample 97. Of the 100 worst frequencies from VDD, 46 lie at 500 MHz and 18 at
1 MHz.

5. Output side
==============

The figures below come from the buffer testbench (out_buffer, cm_sense and cm_ota with a bench
stand-in for the core output, schematic) at tt, and from the core testbench of lna_core's own
configuration (``signoff sim signoff/lna_core.toml core --corner tt``, extracted).

.. table:: Output side at tt

   ===================================  ==========
   Quantity                             Value
   ===================================  ==========
   Buffer gain at 1 GHz                 -2.63 dB
   Buffer gain at 1.5 GHz               -3.89 dB
   Buffer load on one core output       95.1 fF
   Core cell's own capacitance at COP   122.4 fF
   Output common mode, VREF             0.853 V, 0.857 V
   Buffer supply current                3.30 mA
   HD3 at 0.29 V peak differential      -41.6 dBc
   ===================================  ==========

One core output therefore carries about 218 fF, against the plan's target of 50 fF. With R1 of
950 ohm that puts a pole near 0.8 GHz, so the gain falls from 21.2 dB at 54 MHz to 14.3 dB at
1.5 GHz at tt. The gain row holds with 3.1 dB to spare at ss_hot. The cell's own share is
M1's drain and overlap, R1 and 16.7 fF of wiring. The inter-cell routes are not drawn yet.

The common-mode loop senses OUTP and OUTN, compares the average with VREF in cm_ota and drives
the follower gates through an NMOS level shifter and rhigh resistors. The cmloop testbench
(Tian probe between VCMFBO and VCMFBI) gives a phase margin of 63.1 deg at tt, 67.5 deg at
ss_hot, 54.6 deg at ss_cold and 60.0 deg at ff_cold.

6. Bias and supply
==================

The figures below come from the dac and filter testbenches (schematic, ``signoff sim
signoff/nyala_front.toml dac filter --samples 0``). The filter testbench loads VDDC with
1.55 kohm, which draws the core's current.

.. table:: Bias and supply figures

   ==============================  ========  ========  ========  ========
   Quantity                        tt        ss_cold   ss_hot    ff_cold
   ==============================  ========  ========  ========  ========
   IREF pin voltage (V)            0.437     0.483     0.490     0.391
   IBR at code 0 (uA)              18.56     18.19     18.05     18.92
   IBR at code 8 (uA)              25.26     24.79     24.53     25.77
   IBR at code 15 (uA)             31.10     30.55     30.17     31.75
   VDDC less VDD (mV)              37.2      32.6      38.3      31.8
   Same, 8.5 uA at code 13 (mV)    36.8      31.6      37.7      31.5
   Same, 11.5 uA at code 4 (mV)    36.4      32.4      37.6      30.9
   Filter RC corner (kHz)          29.6      18.5      24.5      37.5
   VDD33 to VDDC rejection (dB)    60.4      54.4      48.1      60.8
   Core rail over ITEST            11.00     11.00     11.00     11.00
   ==============================  ========  ========  ========  ========

The filter replica takes 12.6 uA at code 8 from a third hv PMOS on the trim mirror's gate, so
its density follows the trimmed core current, and VDDC stays within 1 mV of its code 8 value at
both ends of the IREF range.

7. Layout
=========

lna_core, lna_xcap and cm_sense are drawn by the Magic scripts in layout/ with the kit's device
generators (``make layout``), and each passes DRC, LVS and extraction in its own configuration.
The table gives the figures of ``signoff run`` on each.

.. table:: Drawn cells

   ==========  ==========  ==============  ===========================================
   Cell        Area        Wiring          Matching
   ==========  ==========  ==============  ===========================================
   lna_core    2116 um2    184.5 fF        M1 and M2 P N P columns with dummies, R1, RT
                                           and the rhigh pairs interleaved with dummies
   lna_xcap    5704 um2    78.1 fF         point-symmetric quad, halves equal in every
                                           extracted capacitance
   cm_sense    756 um2     64.2 fF         averaging pair and reference string
                                           interleaved with dummies
   ==========  ==========  ==============  ===========================================

The extracted wiring at one half of lna_core is 16.7 fF at COP, 46.5 fF at INP, 34.2 fF at TP,
14.8 fF at G1P and 29.6 fF at G2P, and the N half is 2 to 6 fF lighter. The bottom plates of
lna_xcap add 18.4 fF at each input and 7.8 fF at each M1 gate. The pictures are in doc/img,
made from the GDS by ``make pictures``.

8. Trim register
================

nyala_ctrl (rtl/nyala_ctrl.sv) holds the trim code and drives TRIM3..TRIM0 through the output
stage of the register, which the testbenches model as two kit inverters on the VDD net and
1 kohm of routing. It has the ports below.

.. table:: nyala_ctrl ports

   =========  =========  ====================================================
   Port       Direction  Use
   =========  =========  ====================================================
   sclk       input      serial clock, every register acts on its rising edge
   sdata      input      serial data, sampled on the rising edge of sclk
   latch      input      high at a rising edge of sclk: load the frame
   rst_n      input      asynchronous reset, active low
   trim[3:0]  output     TRIM3..TRIM0
   gain_step  output     reserved for the gain-step mode, not connected yet
   =========  =========  ====================================================

A frame is five bits, sent MSB first while latch is low: the gain-step bit, then TRIM3 down to
TRIM0. Every rising edge of sclk with latch low shifts one bit in. The first rising edge of sclk
with latch high copies the last five bits to the outputs and shifts nothing, so the outputs
change only then. The host changes sdata and latch after the falling edge of sclk.

.. table:: Register word

   =====  =========  ===========
   Bit    Name       After reset
   =====  =========  ===========
   4      gain_step  0
   3..0   trim       8 (1000)
   =====  =========  ===========

The self-checking testbench (benches/logic_tb.sv, bench logic) writes every code with the
gain-step bit varied, checks the outputs after each write and after a frame shifted without
latch, and feeds the outputs to the real-number model, whose gain at each code must lie within a
quarter of a code step of its nominal value. The reset testbench (benches/logic_reset_tb.sv)
asserts reset while the host's pins are unknown and fails on any unknown output after it. The
whole-circuit bench writes the trimmed code through nyala_ctrl in Icarus, coupled to ngspice by
d_cosim, before its tone. The stock OpenROAD flow (flow/flow.tcl) places and routes the register
at a 50 ns serial clock and times it at the slow and fast Liberty corners with a 5 % derate.
