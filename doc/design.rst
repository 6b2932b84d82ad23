========================
nyala-front design notes
========================

The figures below come from the testbenches named in each section, trimmed at 27 C unless a
table says code 8. "Extracted" means that lna_core, lna_xcap and cm_sense were simulated from
their extracted layouts (capacitance only) and the other cells from their schematics.
"Schematic" means every cell from its schematic. Unless a section names another run, the figures
come from ``signoff run signoff/nyala_front.toml`` of 2026-12-24. The model's figures are in
doc/datasheet.rst and doc/model_compare.rst.

1. Core operating point
=======================

The core current is set by trim_dac and cg_replica. At code 8 the DAC sources 25.2 uA at tt
into the replica, a 1/8 copy of one core half with R1 included that runs from VDD. Its servo
amplifier drives VB1 through a PMOS follower until the copy carries 15/8 of that current, so M1R
sits near the core's Vds and each half carries 0.35 mA. The servo loop's phase margin is 61.9 deg
worst (replica testbench, ff_cold). The operating point below was printed by the op testbench
(``signoff sim signoff/nyala_front.toml op --corner tt,ss_hot,ss_cold,ff_cold --samples 0
--schematic``) on the core of 64 um M1 and 900 ohm R1, at the code that each corner's trim
picked.

.. table:: Core operating point, schematic

   =========================  ========  ========  ========  ========  ==========================
   Quantity                   tt        ss_hot    ss_cold   ff_cold   Note
   =========================  ========  ========  ========  ========  ==========================
   Trim code                  8         12        12        4
   VDDC (V)                   1.273     1.212     1.200     1.320     core rail
   VDDC less VDD (mV)         73        72        60        60
   Input node X (V)           0.472     0.517     0.569     0.435     source of M2
   T node (V)                 0.230     0.298     0.209     0.164     RT drop
   Core output (V)            0.928     0.765     0.887     1.075     below VDDC by the R1 drop
   VB1 (V)                    1.027     1.132     1.222     0.942     servo output
   gm1, gmb1 (mS)             5.56,     6.08,     5.53,     4.99,
                              0.52      0.59      0.49      0.45
   gm2 (mS)                   6.44      6.55      6.91      6.19
   T over X, 100 MHz          5.17      5.55      6.07      4.62      AC ratio, B - 1
   VDD33 current (mA)         0.84      0.98      0.70      0.66      core, replica, filter, bias
   =========================  ========  ========  ========  ========  ==========================

VDDC sits above VDD because the filter replica is narrower than the pass devices' density would
give. At ss_hot the core current is 15 % above its 27 C value, so the core output sits 0.45 V
below VDDC and M1 keeps 0.25 V of Vds, which is what limits the compression point there
(doc/failures.rst 1.7). The narrower M1 of this revision needs about 25 mV more Vgs, which VB1
carries, and its gm1 is 11 % lower at the same current. After trim the ss corners carry the typical current, and the extra rail
keeps M1 saturated at the compression drive at ss_cold (doc/failures.rst, section 1.5).

2. Trim
=======

Every row testbench trims itself before its analysis. At 27 C it reads ITEST at all 16 codes,
keeps the code whose reading is nearest the target (ties to the lower code), and returns to the
corner's temperature. The target is the ITEST reading at tt, 27 C, code 8 and IREF of 10 uA
without mismatch, 70.395 uA, printed by ``signoff sim signoff/nyala_front.toml trim --corner tt
--samples 0`` on the extracted netlists. A DAC step is 3.3 % of the code 8 current, and the core
current follows it, because the servo replica holds its ratio to the DAC.

Each DAC unit is fed 0.25 uA from IREF and 0.59 uA from a beta multiplier on rppd, whose current
rises with temperature. The generator has a start-up kick (MSK), and the startup testbench waits
for ITEST within 2 % of its final value as well as VDDC and the output common mode within 10 mV.

The trim testbench (benches/trim_run.tcl) runs the wafer-sort procedure itself. It reads the 16
codes of a sample in one ngspice session, writes them in the tester's format, lets
trim/trim_select.tcl choose the code and then sets that code in the same session, so the
readings and the trimmed current see the same mismatch draw.

The table gives the trim testbench's figures over the 16 mismatch samples of each corner. The
error is the core rail current's distance from its target at 27 C after trim, and the drift is
its change from 27 C to the corner's temperature with the code held.

.. table:: Trim over 16 mismatch samples, extracted

   ========  ===========  ================  ================  ====================
   Corner    Codes        Error after trim  Drift             Error at code 8
   ========  ===========  ================  ================  ====================
   tt        6 to 9       0.06 to 2.28 %    0 %               0.4 to 5.9 %
   ss_hot    10 to 13     0.18 to 1.67 %    +14.6 to +16.8 %  6.8 to 14.3 %
   ss_cold   10 to 13     0.18 to 1.67 %    -18.9 to -16.3 %  6.8 to 14.3 %
   ff_cold   2 to 6       0.29 to 2.36 %    -21.4 to -19.4 %  8.0 to 21.5 %
   ========  ===========  ================  ================  ====================

The ss die at IREF of 8.5 uA reaches code 15 on some samples (crossings configuration, corner
ss_iref_low), so the upper end of the range has little to spare.

3. Noise at 1 GHz
=================

The table gives each term's share of the output noise power at 1 GHz, from the .noise
contributions of the noise testbench on the schematic netlists with M1 at 64 um and R1 at
900 ohm (``signoff sim signoff/nyala_front.toml noise --corner tt,ss_hot --samples 0
--schematic``, benches/noise.tcl), where the noise figure is 4.44 dB at tt and 4.68 dB at ss_hot.
The extracted core renumbers its devices, so its terms cannot be grouped by name. It gives
4.58 dB at tt and 4.82 dB at ss_hot in the frontier run (doc/frontier.rst).

.. table:: Output noise terms at 1 GHz, schematic

   =====================================  ========  ========
   Term (both halves)                     tt        ss_hot
   =====================================  ========  ========
   M2, PMOS booster                       35.5 %    40.0 %
   RT                                     23.6 %    23.0 %
   M1, common gate                        15.3 %    13.1 %
   R1 load                                12.4 %    10.6 %
   Buffer current sources M3, M4          6.7 %     6.7 %
   Everything else                        6.5 %     6.7 %
   =====================================  ========  ========

The nf row is met at every locked corner. The sign-off run of 2026-12-24 on the design as
released (``.ci/run``, extracted core) reads 4.85 dB worst at ss_hot with trim code 12 (5.09 dB
at code 8) and 4.61 dB at tt. The core as first drawn read 4.86 dB at ss_hot, and the frontier
run of the lighter core 4.82 dB before the buffer's rejection repair added about 0.05 dB. The
hold of gm over temperature, the wider buffer current sources and the larger CAC closed the row
(doc/failures.rst 1.3). The noise terms above are those of the lighter core before the rejection repair.

The smaller levers of the plan were weighed on a copy of the ss_hot run folder of the noise
testbench, with trim code 12 held and one change at a time in its extracted netlist (``ngspice
-b run.sp``). The table gives the figures. RT was scaled in lna_core and in the replica
together, and M1 was lengthened in lna_core and in M1R together. None of them was taken into the
design.

.. table:: Smaller levers at ss_hot, noise figure at 1 GHz, code 12 held

   ============================  ============
   Change                        NF at 1 GHz
   ============================  ============
   none                          4.86 dB
   M1 length 0.15 um (0.13 um)   4.92 dB
   RT 10 % lower                 4.76 dB
   RT 10 % higher                5.01 dB
   ============================  ============

The longer M1 costs noise here, against the review's estimate of a small gain. A lower RT is the
one lever that helps. Copies of the ac testbench's run folders with RT 10 % lower and code 12
held gave S11 of -12.09 dB at ss_cold and -12.69 dB at ss_hot, against -12.49 and -14.01 dB, so
it spends S11 margin at both ends. Its effect on P1dB was not run.

The noise and ac testbenches were run at the hot crossings on corners of the crossings
configuration on the design as released, with the lighter core, the buffer's rejection repair and
the 4 um filter units (``signoff sim crossings/crossings.toml noise ac --corner C --samples 0``,
2026-12-24, extracted). The table gives the figures. The noise figure at 1 GHz still misses 5 dB
there by 0.11 to 0.13 dB, and the case stands in signoff/pending. The IREF ends were last run on
the core as first drawn (4.92 dB at ss_iref_low, 4.17 dB at ff_iref_high) and were not run again.

.. table:: Hot crossings, design as released, extracted

   ===============  ====  ======  ======  ======  ======  =========  =========  ======
   Crossing         Code  NF      NF      NF      NF      Gain,      S11,       Tilt
                          54 MHz  1 GHz   1.5     1.7     least to   worst to
                                          GHz     GHz     1.7 GHz    1.7 GHz
   ===============  ====  ======  ======  ======  ======  =========  =========  ======
   ss_bcs_hot       7     6.30    5.11    5.82    6.16    14.22      -14.09     5.02
   ff_wcs_hot       11    5.51    5.13    5.85    6.21    14.42      -12.14     5.52
   lo33_hi12_hot    8     5.71    5.11    5.84    6.20    14.72      -14.95     5.58
   hi33_lo12_hot    8     5.70    5.12    5.86    6.22    14.40      -14.80     5.65
   ===============  ====  ======  ======  ======  ======  =========  =========  ======

Noise figures are in dB, gains, S11 and tilt (gain at 54 MHz less gain at 1.5 GHz) in dB.

4. Compression and supply rejection
===================================

The p1db testbench finds the compression point on a staircase of 8 ns levels, then holds a
tone 1.5 dB below it for 2 us and 0.5 dB above it for 0.5 us, and interpolates. The held figure
is the row. The code 8 figure is the staircase's. Beside the held tones a second ngspice process
runs a staircase of 100 MHz tones at the trimmed code, 200 ns a level at a 250 ps step, which is
printed as a record. The table gives the sign-off run of 2026-12-24 (``.ci/run``, extracted
core).

.. table:: Input 1 dB compression point, extracted

   ========  ===========  ============  =============  ==============  ====
   Corner    Held, trim   Staircase     Code 8         100 MHz,        Code
                                                       staircase
   ========  ===========  ============  =============  ==============  ====
   tt        -17.16 dBm   -16.10 dBm    -16.10 dBm     -19.08 dBm      8
   ss_hot    -21.27 dBm   -21.06 dBm    -19.11 dBm     -23.80 dBm      12
   ss_cold   -19.96 dBm   -19.54 dBm    -18.44 dBm     -22.34 dBm      12
   ff_cold   -15.03 dBm   -13.63 dBm    -14.32 dBm     -17.56 dBm      4
   ========  ===========  ============  =============  ==============  ====

The core current that holds gm at ss_hot also takes room under R1, so ss_hot is the worst corner.
It holds 0.73 dB above the limit. The lighter core output keeps more gain at 1 GHz, which costs
compression, and R1 at 900 ohm gives M1 back most of that room (section 5). The core as first
drawn held -20.98 dBm at ss_hot and -19.43 dBm at ss_cold. A 100 MHz tone compresses 2.3 to 2.5
dB earlier than a 1 GHz one, because the core output reaches the same headroom with 4 to 6 dB
more gain there. The model's IIP3 is -10.29 dBm at ss_hot (model testbench of the same run).

The rejection rows run 16 mismatch samples at every corner, each trimmed on its own. The
testbench reads the rejection from VDD from 1 to 500 MHz, the specification's window, and from
0.5 to 1.5 GHz, the rest of the band. The table gives the worst sample of each corner and the
output offset over the samples (``signoff sim signoff/nyala_front.toml psrr --corner CORNER
--samples 16``, extracted, out_buffer with the repair below).

.. table:: Supply rejection over 16 mismatch samples, extracted

   ==========  ==========  ==============  ================  ===============
   Corner      VDD33       VDD, 1-500 MHz  VDD, 0.5-1.5 GHz  OUTP less OUTN
   ==========  ==========  ==============  ================  ===============
   tt          79.1 dB     52.6 dB         45.0 dB           -4.3 to +2.8 mV
   ss_hot      76.7 dB     51.3 dB         44.7 dB           -2.7 to +1.9 mV
   ss_cold     78.4 dB     51.0 dB         45.1 dB           -1.6 to +1.7 mV
   ff_cold     78.4 dB     52.0 dB         45.6 dB           -5.3 to +3.4 mV
   ff_wcs_hot  77.9 dB     49.9 dB         42.6 dB           -6.8 to +4.4 mV
   ==========  ==========  ==============  ================  ===============

The four corners come from the sign-off run of 2026-12-24 (``.ci/run``) and the last row, the
ff, 85 C, 1.14 V, wcs crossing, from ``signoff sim crossings/crossings.toml psrr --corner
ff_wcs_hot --samples 16`` on the same design. Before the repair below that crossing read 43.1 dB
from VDD and, up to 1.34 GHz, 38.2 dB in the band. A run of 100 samples at ss_hot outside CI
(``signoff sim signoff/nyala_front.toml psrr --corner ss_hot --samples 100``, extracted) gave
45.5 dB from VDD at 500 MHz on sample 85. It was made before the buffer current sources were
widened, the temperature term was added and the rejection was repaired, and was not repeated.

VDD reaches the differential output as a common-mode ripple that mismatch turns into a
differential one, so the figure spreads by 12 to 17 dB between samples. The paths were found on
copies of the run folders of ``signoff sim signoff/nyala_front.toml psrr --corner tt --samples
16 --out DIR`` and of the same at ss_hot, made before the repair. Each copy held its sample's
trim code, moved one path to a quiet copy of VDD (a second source at the same voltage with no
AC drive) and swept VDD again. The table gives the worst of the 16 samples from 1 to 500 MHz
(in) and from 0.5 to 1.5 GHz (band), the band read up to 1.34 GHz, the last sweep point inside
the window at the time.

.. table:: Rejection from VDD with one path on a quiet rail, before the repair

   ======================================  =========  =========  ===========  ============
   Moved to the quiet rail                 tt, in     tt, band   ss_hot, in   ss_hot, band
   ======================================  =========  =========  ===========  ============
   nothing                                 46.7 dB    40.9 dB    46.5 dB      40.8 dB
   out_buffer                              56.5 dB    92.1 dB    54.9 dB      91.9 dB
   M3, M4, M5, C8 and C9                   56.6 dB    92.2 dB    54.9 dB      92.0 dB
   M3 and M4 alone                         29.9 dB    27.1 dB    not run      not run
   M5, C8 and C9 alone                     28.9 dB    26.5 dB    not run      not run
   level shifter M8                        46.7 dB    40.9 dB    46.5 dB      40.8 dB
   cm_sense                                46.4 dB    40.9 dB    46.5 dB      40.8 dB
   cm_ota                                  46.7 dB    40.9 dB    46.5 dB      40.8 dB
   trim_dac                                45.6 dB    40.9 dB    45.1 dB      40.8 dB
   supply_filter                           46.7 dB    40.9 dB    46.5 dB      40.8 dB
   cg_replica                              46.7 dB    40.9 dB    46.1 dB      40.8 dB
   testbench IREF mirror and trim drive    46.7 dB    40.9 dB    46.5 dB      40.8 dB
   all but M3, M4, M5, C8 and C9           46.7 dB    40.9 dB    46.5 dB      40.8 dB
   ======================================  =========  =========  ===========  ============

The buffer's current sources and their gate reference carry the whole band path and the worst
sample from 1 to 500 MHz. Moving M3 and M4 without their gate, or the gate without them, puts
the ripple between their gate and source, where their 18 mS of gm acts on it, so those rows
fall. The rest of the macro leaves about 55 to 57 dB. With the mismatch of the followers M1 and M2 turned off
(mm_ok=0, same copies at tt) the worst sample reads 55.5 and 61.3 dB, and with that of M3 and M4
turned off it reads 47.3 and 41.4 dB. The sources therefore set a common-mode ripple and the
followers' mismatch converts it. On the worst sample the outputs carried about -23 dB of the VDD
ripple as common mode from 10 to 300 MHz. Three terms fed it: the output conductance of M3 and
M4 (0.81 mS at tt, 0.1 V above saturation), their drain and overlap capacitance to VDD above
300 MHz, and PB falling short of VDD. PB fell 2 % short above 2 MHz against the Cgd of M3 and
M4, and 5.6 % short at 1 MHz, mostly from the ripple that VBN carries into M6 and M7 (-32 to -24
dB of VDD from 1 to 30 MHz).

The repair acts on all three. M3 and M4 are 0.25 um long at the same density, which takes
capacitance off the outputs. M10 and M11 sink 16 VBN units each from the outputs, and their gate
GC is carried on VDD by C10, so the current they draw rises with VDD as M3 and M4 feed more in
through their output conductance. R10 and C11 keep the ripple on GC off VBN. M6 and M7 take their
gate from VBF, VBN filtered near 80 kHz by R12, C12 and C13. M3 and M4 have 115 fingers, so the
followers keep their current beside the sinks' 0.22 mA (1.61 and 1.62 mA on one tt sample,
against 1.63 mA before). Each is built as five instances of 23 fingers (M3A to M3E, M4A to
M4E), because the kit's mismatch model draws one length error for an instance whatever its
width, whereas the interdigitated layout averages it over the fingers. The port table and the output common mode are unchanged. The repair
costs 10 pF of MIM in five caps, 0.37 mA from VDD (9.38 mW against 8.94 mW at tt, power
testbench), 0.05 dB of noise figure at ss_hot (4.914 dB against 4.864 dB, noise testbench, code
12 held) and 0.25 to 0.3 dB of buffer gain (section 5). With M3 and M4 as single instances the
worst samples sat between 2 and 4 MHz (46.8 dB at tt, 46.1 dB at ss_cold). On the worst one at
tt the sources still set the figure (58.9 dB with M3, M4, M5, C8, C9 and C10 on the quiet rail),
through the mismatch of M3 and M4 (56.0 dB with it turned off), which the common sinks cannot
cancel. Five instances gave 58.0 dB on that sample. The attempts are listed in the failure
notes, section 2.11.

The other rows that the buffer bears on were run again on the repaired design, one corner at a
time with ``signoff sim signoff/nyala_front.toml BENCH --corner CORNER --samples 0``
(extracted), with M3 and M4 as single instances of 115 fingers. Five instances differ from that
only in the source and drain areas at the ends of each instance. The table compares them with
the sign-off run of the previous revision, except the noise figure, whose earlier value comes
from a copy of the same run folder with the earlier out_buffer and the code held.

.. table:: Rows run again after the rejection repair

   ============================  =========  ==========================  ===========
   Row                           Corner     After                       Before
   ============================  =========  ==========================  ===========
   p1db, held levels             ss_hot     -20.88 dBm                  -20.98 dBm
   p1db, held levels             ss_cold    -19.45 dBm                  -19.43 dBm
   nf at 1 GHz                   ss_hot     4.914 dB                    4.864 dB
   gain, 54 MHz to 1.5 GHz       all four   14.01 dB (ff_cold)          14.20 dB
   s11, 54 MHz to 1.5 GHz        all four   -12.49 dB (ss_cold)         -12.49 dB
   whole circuit, 1 GHz tone     tt         17.37 dB                    17.59 dB
   whole circuit, 1 GHz tone     ff_cold    16.73 dB                    16.95 dB
   cm_loop_pm                    all four   54.9 deg (ss_cold)          54.5 deg
   power                         tt         9.38 mW                     8.94 mW
   startup                       tt         38.2 us                     38.2 us
   startup                       ss_cold    55.6 us                     55.6 us
   ============================  =========  ==========================  ===========

The gain at tt, ss_hot and ss_cold reads 14.51, 14.64 and 15.09 dB, and the loop's phase margin
63.7, 68.5 and 60.3 deg at tt, ss_hot and ff_cold.

The followers M1 and M2 were single instances of 84 fingers until the gain-step cell, placed
ahead of out_buffer in the netlist, gave the buffer new mismatch draws, on which the band figure
fell to 39.26 dB at ss_hot (failure notes, section 5.7). They are now four instances of 21
fingers each, for the reason M3 and M4 are five: the kit's mismatch model draws one length error
for an instance whatever its width. Over the 64 samples the band figure then reads 45.01 dB
worst (ss_hot) and the 1 to 500 MHz figure 48.91 dB worst (ss_cold) (``signoff sim
signoff/nyala_front.toml psrr``, extracted).

5. Output side
==============

The figures below come from the buffer testbench (out_buffer, cm_sense and cm_ota with a bench
stand-in for the core output, schematic, ``signoff sim signoff/nyala_front.toml buffer --samples
0 --schematic``) and from the core testbench of lna_core's own configuration
(``signoff run signoff/lna_core.toml``, extracted).

.. table:: Output side at tt

   ===================================  ==========
   Quantity                             Value
   ===================================  ==========
   Buffer gain at 1 GHz                 -2.63 dB
   Buffer gain at 1.5 GHz               -3.66 dB
   Buffer load on one core output       93.9 fF
   Output common mode, VREF             0.854 V, 0.857 V
   Buffer supply current                4.59 mA
   HD3 at 0.30 V peak differential      -44.1 dBc
   ===================================  ==========

Over the four corners the buffer's HD3 lies between -42.1 dBc (ss_hot) and -46.6 dBc (ff_cold)
and its load on a core output between 93.1 and 95.1 fF. The rejection repair of section 4 raised
that load by about 1 fF and took 0.25 to 0.3 dB off the buffer gain, because the shorter current
sources have more output conductance (1.09 mS against 0.81 mS at tt) and the followers' Cgs is
bootstrapped less.

R1 meets the whole capacitance of the core output, so that capacitance sets the gain's tilt
over the band. The table gives it term by term at ss_hot, code 12, for the core as first drawn
(M1 96 um, R1 950 ohm) and as drawn now (M1 64 um, R1 900 ohm). Each column was printed by
``tclsh tools/outcap.tcl DIR/spec/ac/ss_hot`` on the run folder of ``signoff sim
signoff/nyala_front.toml ac --corner ss_hot --samples 0 --out DIR``, with ``--schematic`` for
the schematic columns. M1's terms are the operating-point capacitances of its fingers with their
gate and source taken as ground. The path through C1 is C1 times one less the ratio of the
follower gate's swing to the core output's, so it holds the followers, C3 and the bias
resistor. The wiring is the extracted capacitance from COP to every other net, with the coupling
to CON counted twice. The total is read from a differential test current into COP and CON at
500 MHz with the source off. The rest is the total less the listed terms, which is R1's own
capacitance (about 1 fF by the kit's area and fringe terms) and the coupling through M1's gate
and source to the input network.

.. table:: Capacitance on one core output at ss_hot, 500 MHz

   ==========================  ==========  ==========  ==========  ==========
   Term                        96 um       96 um       64 um       64 um
                               schematic   extracted   schematic   extracted
   ==========================  ==========  ==========  ==========  ==========
   M1 gate-drain overlap       39.3 fF     46.1 fF     26.3 fF     30.7 fF
   M1 drain junction           18.9 fF     18.8 fF     12.5 fF     12.5 fF
   M1 channel, drain           0.4 fF      0.2 fF      0.3 fF      0.2 fF
   Through C1 to the buffer    90.1 fF     90.1 fF     90.1 fF     90.1 fF
   Wiring in lna_core          none        20.2 fF     none        16.4 fF
   Rest                        80.2 fF     89.7 fF     55.6 fF     63.2 fF
   Total                       228.8 fF    265.1 fF    184.8 fF    213.1 fF
   ==========================  ==========  ==========  ==========  ==========

The narrower M1 took 52 fF off each drawn output, a fifth of the total, through its overlap and
junction, the shorter COP bus and its smaller coupling to the input network. The path through
C1 is the largest single term, but a narrower follower or a smaller C1 costs more noise than the
lighter output gives back (doc/failures.rst 1.8).

The levers were first measured one at a time on copies of the ss_hot run folders of the noise
and ac testbenches (extracted core as first drawn, trim code 12 held, ``ngspice -b run.sp``).
M1 was narrowed by leaving fingers out of the extracted netlist, with M1R scaled in the replica.
The compression point is the staircase's. The table gives the figures.

.. table:: Core output levers at ss_hot, code 12 held, extracted

   ======================================  ======  =========  =========  =========  ==========
   Change                                  NF at   Gain at    Gain at    S11        P1dB,
                                           1 GHz   54 MHz     1.5 GHz    worst      staircase
   ======================================  ======  =========  =========  =========  ==========
   none                                    4.86    22.68      14.80      -14.01     -20.88
   R1 950 to 900 ohm                       4.89    22.44      14.78      -14.17
   R1 950 to 855 ohm                       4.92    22.17      14.73      -14.18
   Followers 168 to 140 um                 4.87    22.65      14.96      -14.29
   Followers 168 to 112 um                 4.89    22.59      15.08      -14.63
   Followers 168 to 84 um                  4.94    22.48      15.10      -15.03
   C1 and C2 2 to 1 pF                     4.92    22.34      14.48      -14.13
   C1 and C2 2 to 4 pF                     4.84    22.86      14.97      -13.94
   10 fF of wiring off each output         4.85    22.68      15.04      -14.20
   20 fF of wiring off each output         4.83    22.69      15.28      -14.41
   M1 96 to 64 um                          4.80    22.76      16.03      -14.49     -22.14
   M1 96 to 64 um, R1 to 855 ohm           4.85    22.25      15.94      -13.96     -20.52
   M1 96 to 48 um, R1 to 805 ohm           4.89    21.86      16.43      -13.63
   ======================================  ======  =========  =========  =========  ==========

Gains are in dB, S11 in dB and P1dB in dBm. R1 at 855 ohm moved S11 at ss_cold from -12.49 to
-11.89 dB, and with M1 at 64 um to -11.86 dB, so R1 went no lower than 900 ohm. On the schematic
netlists the noise figure at 1 GHz was 4.70 dB with M1 at 96 um, 4.67 at 80 um, 4.66 at 64 um,
4.67 at 48 um and 4.75 at 32 um, so 64 um sits at the minimum, and the noise figure at 1.5 GHz
fell from 5.36 to 5.21 dB.

The point was then chosen by ``make frontier`` (doc/frontier.rst), which runs every bench trimmed
on the extracted drawn cells, with the held-tone compression point. The table below repeats the
chosen point's figures against the core as first drawn.

.. table:: Chosen point against the core as first drawn, frontier run, extracted

   ===============================  ==============  ==============  ============
   Figure                           96 um, 950 ohm  64 um, 900 ohm  Aim
   ===============================  ==============  ==============  ============
   NF at 1 GHz, ss_hot              4.86 dB         4.82 dB         4.75 dB
   NF at 1 GHz, ss_bcs_hot          5.08 dB         5.07 dB         4.95 dB
   NF at 1.5 GHz, tt                5.44 dB         5.30 dB         5.5 dB
   Gain at 1.7 GHz, ss_hot          13.61 dB        14.86 dB        12 dB
   Tilt, ss_hot                     7.88 dB         6.52 dB         6 dB
   Tilt, ss_cold                    8.06 dB         6.64 dB         6 dB
   S11 worst to 1.7 GHz, ss_hot     -13.71 dB       -14.44 dB       -12 dB
   S11 worst to 1.7 GHz, ss_cold    -12.49 dB       -12.10 dB       -12 dB
   P1dB at 1 GHz, held, ss_hot      -20.98 dBm      -21.42 dBm      -21.5 dBm
   P1dB at 1 GHz, held, ss_cold     -19.43 dBm      -20.00 dBm      -21.5 dBm
   ===============================  ==============  ==============  ============

The chosen point meets the aims on NF at 1.5 GHz, gain, S11 and compression, and misses those on
NF at 1 GHz and on tilt. The 100 fF that the plan's what-if runs took off each output is not in
the core cell alone. M1 gives about 50 fF before its own gm loss outweighs the lighter output,
and the rest sits in the path through C1 and in M1's coupling to the input network.

The other locked corners were run once on the chosen point (``signoff sim
signoff/nyala_front.toml ac --corner tt,ff_cold --samples 0`` and ``noise --corner
ss_cold,ff_cold --samples 0``, extracted). The gain is 21.64 dB at 54 MHz, 15.86 dB at 1.5 GHz and
14.80 dB at 1.7 GHz at tt, a tilt of 5.78 dB, and 14.16 dB at 1.7 GHz at ff_cold with a tilt of
5.15 dB. S11 is -14.27 dB at tt and -15.62 dB at ff_cold. The noise figure at 1 GHz is 3.61 dB at
ss_cold and 4.26 dB at ff_cold.

The common-mode loop senses OUTP and OUTN, compares the average with VREF in cm_ota and drives
the follower gates through an NMOS level shifter and rhigh resistors. The cmloop testbench
(Tian probe between VCMFBO and VCMFBI) gives a phase margin of 63.2 deg at tt, 68.1 deg at
ss_hot, 54.5 deg at ss_cold and 59.8 deg at ff_cold. The replica testbench opens the servo loop
of cg_replica between SERVO and FOLLOWER with the same probe and gives 66.3, 70.5, 64.1 and
61.9 deg at the same corners.

6. Bias and supply
==================

The figures below come from the dac and filter testbenches (``signoff sim
signoff/nyala_front.toml dac --samples 0 --schematic`` and ``signoff sim
signoff/nyala_front.toml filter --corner C``, 2026-12-24, with the 4 um pass units). The filter
testbench loads VDDC with lna_core and lna_xcap, extracted, biased by cg_replica and trim_dac from
their schematics, and trims the code at 27 C as the macro does, so its rail current carries the
temperature term. It trims again at each end of the IREF range. Its VDDC figures stand for the
macro.

.. table:: Bias and supply figures

   ==============================  ========  ========  ========  ========
   Quantity                        tt        ss_cold   ss_hot    ff_cold
   ==============================  ========  ========  ========  ========
   IREF pin voltage (V)            0.319     0.394     0.344     0.298
   IBR at code 0 (uA)              18.52     13.94     19.37     16.83
   IBR at code 8 (uA)              25.21     19.01     26.33     22.93
   IBR at code 15 (uA)             31.04     23.43     32.39     28.27
   Trimmed code                    8         12        12        4
   Core rail current (uA)          775       646       908       611
   VDDC (V)                        1.279     1.208     1.218     1.325
   VDDC less VDD (mV)              78.9      67.8      77.9      64.9
   Same, IREF 8.5 uA (mV)          79.6      67.9      78.0      65.8
   Same, IREF 11.5 uA (mV)         79.2      67.6      77.9      64.9
   Filter RC corner (kHz)          27.9      17.4      22.0      35.3
   VDD33 to VDDC rejection (dB)    53.0      52.1      36.9      51.9
   VDDC settling, rails ramped     40.3      58.8      46.0      33.9
   from zero (us)
   Core rail over ITEST            11.00     11.00     11.00     11.00
   ==============================  ========  ========  ========  ========

The rejection from VDD33 to VDDC is that of the rail alone, least from 1 to 500 MHz. The macro's
differential output rejects VDD33 by more than 73 dB (section 4 of the datasheet), because the
core's two halves take the rail's ripple as common mode.

VDDC moves by about 1 mV or less between the ends of the IREF range on tt, ss and ff dice once the
code is trimmed again, in the filter testbench above and in the op testbench of the crossings
configuration (corners iref_low, iref_high, ss_iref_low and ff_iref_high). The filter replica takes its current from a
third hv PMOS on the trim mirror's gate, so its density follows the trimmed core current and its
temperature slope.

7. Layout
=========

lna_core, lna_xcap and cm_sense are drawn by the Magic scripts in layout/ with the kit's device
generators (``make layout``), and each passes DRC, LVS and extraction in its own configuration.
The table gives the figures of ``signoff run`` on each.

.. table:: Drawn cells

   ==========  ==========  ==============  ===========================================
   Cell        Area        Wiring          Matching
   ==========  ==========  ==============  ===========================================
   lna_core    3388 um2    226.8 fF        cross-coupled quad, each half two columns
                                           on one centroid and mirror images of the
                                           other half's, dummy fingers at each row end,
                                           R1 between dummies
   lna_xcap    6047 um2    83.5 fF         point-symmetric quad, halves equal in every
                                           extracted capacitance
   cm_sense    756 um2     64.2 fF         averaging pair and reference string
                                           interleaved with dummies
   ==========  ==========  ==============  ===========================================

The extracted wiring of lna_core's pairs, printed by ``make pair-caps`` on the core as drawn
now (M1 rows of 16 fingers, R1 stripes of 6.65 um), is 15.8 fF at COP, 29.8 fF at TP, 13.6 fF
at G1P, 23.8 fF at G2P and 43.6 fF at INP, and each N net lies within 2.1 % of its P partner.
``signoff run signoff/lna_core.toml`` passes DRC, LVS, extraction, the core row (18.55 dB worst,
ss_hot) and its planted layout fault on it. The lna_core wiring total above is the sum of the
extracted capacitances of that layout. The pictures are in doc/img, made from the GDS by ``make pictures``.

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
   gain_step  output     GSTEP, high for the low-gain mode (section 9)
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

9. Gain step
============

The low-gain mode relieves the output side of strong low-band signals. nyala_ctrl's gain_step
bit drives the macro port GSTEP, and the gain_step cell (xschem/gain_step.sch) then closes a
differential shunt across the core outputs COP and CON. Each output has an sg13_hv_nmos switch
(10 um, 0.45 um) behind which sits one half of an R parallel C pair, 552 ohm and 0.39 pF a side.
The time constant of each half, 0.21 ns, is near that of R1 on the core output, so the load's
impedance scales by a constant and the step is flat to first order (design review R22). The
bottom plates meet at the pair's midpoint, a virtual ground. The core output sits at 0.77 V
(ss_hot) to 1.08 V (ff_cold), which leaves an lv switch too little overdrive, so a level shifter
of two hv NMOS pull-downs and two weak hv PMOS pull-ups drives the switch gates to VDD33 in the
low-gain mode and to VSS in the high-gain mode. The switches sit at the outputs rather than at the
midpoint, so in the high-gain mode the plates, resistors and their wiring are hidden behind
4 fF of switch capacitance. A 0.3 um NMOS then holds the midpoint at VSS, because a floating pair
made the operating point fail.

The lighter load raises the input conductance through M1's output conductance. With the shunt
alone, S11 in the low-gain mode was -10.89 dB at ss_cold, and -9.58 dB with a first cut that had
a 40 um lv PMOS switch at the midpoint. A 2 kohm resistor switched across TP and
TN in the low-gain mode lowers the active boost B by the amount that holds Gin. It carries no DC
current, so the core current, the trim and the input side's compression point do not move. The
plan's alternative, switching part of RT to VSS, would have cut the core current and with it the
compression point that the input side sets (design review R21).

The levers below were measured one at a time on copies of the ac testbench's run folders at tt,
each against the design of the margin work. The gain cost is the loss of high-gain gain at
1.5 GHz.

.. table:: Gain-step levers

   ========================================  ===========  =================================
   Case                                      Gain cost    Note
   ========================================  ===========  =================================
   R parallel C alone, no switch             0.03 dB      rppd body capacitance
   lv PMOS at the midpoint, 40 um            0.62 dB      step 6.80 dB
   lv PMOS at the midpoint, 10 um            0.21 dB
   lv PMOS at the midpoint, 2 um             0.08 dB      step 3.2 dB
   hv NMOS at the outputs, 8 um              0.13 dB      step 6.28 dB at ss_hot
   hv NMOS at the outputs, 10 um (chosen)    0.15 dB      step 6.63 dB at ss_hot
   ========================================  ===========  =================================

An hv NMOS with a 3.3 V gate has about a third of the lv PMOS's on-resistance times off
capacitance at ss_hot. At 10 um it costs 0.15 dB at 1.5 GHz against an aim of 0.1 dB. The 8 um
switch would save 0.02 dB and leave 0.28 dB of the step's margin at ss_hot, so the margin was
kept. At tt the 0.15 dB splits into 0.11 dB from the switches, 0.03 dB from the estimated wiring
and 0.01 dB from the re-centring devices.

The table below compares the high-gain mode with and without the cell, and gives the low-gain
mode, from ``signoff sim signoff/nyala_front.toml ac noise --corner tt,ss_hot,ss_cold,ff_cold
--samples 0`` (extracted, 2026-12-24). The rows without the cell are copies of the same decks
with an empty gain_step. Low-gain NF was measured on copies of the noise decks.

.. table:: High-gain mode with and without the gain-step cell

   =========  ===============  ===========  ========  ==============  ==============  =========
   Corner     Gain, 1.5 GHz    Tilt         Least to  S11 to 1.7 GHz  NF at 1 GHz     Unit
                                            1.7 GHz
   =========  ===============  ===========  ========  ==============  ==============  =========
   tt         15.52 (15.67)    5.94 (5.78)  14.47     -14.21          4.622 (4.606)   dB
   ss_hot     15.80 (15.96)    6.55 (6.39)  14.70     -14.16          4.868 (4.851)   dB
   ss_cold    16.18 (16.35)    6.71 (6.54)  15.07     -11.99          3.651           dB
   ff_cold    14.80 (14.95)    5.32 (5.18)  13.82     -15.56          4.307           dB
   =========  ===============  ===========  ========  ==============  ==============  =========

Figures in parentheses are without the cell.

.. table:: Low-gain mode

   =========  ============  ===========  =========  ===============  ==============  ====
   Corner     Step, 1 GHz   Flatness     Least to   S11 to 1.7 GHz   NF at 1 GHz     Unit
                                         1.7 GHz
   =========  ============  ===========  =========  ===============  ==============  ====
   tt         7.53          0.38         7.27       -14.13           6.67            dB
   ss_hot     6.63          0.64         8.71       -12.55           6.56            dB
   ss_cold    8.04          0.72         7.34       -11.91           not run         dB
   ff_cold    8.22          0.24         5.72       -17.00           not run         dB
   =========  ============  ===========  =========  ===============  ==============  ====

The step is smallest at ss_hot, where the switches' on-resistance is highest.

