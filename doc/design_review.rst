=========================
nyala-front design review
=========================

Findings R1 to R12 come from the review of the plan's first revision, which worked by reading
and hand calculation against the specification and the plan alone, and case S1 from a second
reading of the plan. Neither simulated anything. Findings R13 to R15 come from the review of the
first cut as built, which read its netlists, testbenches and notes and checked its findings with
short runs. Each row gives the failing case, its severity, the fix and the test or run that
covers it now. "Not yet covered" names the part of the work that will cover it. Figures are
trimmed, with lna_core, lna_xcap and cm_sense extracted and the other cells from their
schematics, from ``make signoff`` of 2026-12-23 unless a row names another run.

1. Findings
===========

The table below lists every finding with its coverage at the state of this release.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 6 26 10 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Input match closes with no boost, so NF is 11 dB or S11 is -5.5 dB
     - blocks nf, s11
     - Ic, gm2, RT and R1 sized from the match and noise together
     - ``make frontier`` (doc/frontier.rst, first-cut schematics), ac and noise testbenches at
       every corner; S11 is -15.3 dB at tt and -12.2 dB worst (ss_cold)
   * - R2
     - NF budget not derived, bleeders and load noise exceed it
     - blocks nf
     - bleeders removed, per-term noise table kept
     - noise testbench and the per-term table of doc/design.rst; the nf row is still missed at
       ss_hot (5.29 dB) and stays in signoff/pending
   * - R3
     - NF at ss_hot not budgeted (about 0.6 dB above tt)
     - costs nf margin
     - NF budgeted at ss_hot
     - noise testbench at ss_hot in every ``signoff run`` (5.29 dB against 4.77 dB at tt)
   * - R4
     - Compression ignores the boosted gate swing and the current limit
     - blocks p1db, iip3
     - room below the core output and Ic above the signal current as sizing rows
     - p1db testbench at every corner, on held tones (-21.09 dBm at ss_cold); model testbench
       for iip3 (-8.54 dBm from the model at ss_cold, trim code 13, model run of ``make
       twotone``, against -9.12 dBm from the transistors' own two tones)
   * - R5
     - Common-mode reference drives the output to VDDC
     - blocks gain
     - loop senses OUTP/OUTN and biases the AC-coupled followers, explicit VREF tap
     - cmloop testbench (phase margin at every corner, 54.6 deg worst) and buffer testbench
       (VREF 0.857 V, output common mode 0.853 V at tt)
   * - R6
     - Core output capacitance makes a pole near 1 GHz
     - costs gain margin
     - followers AC coupled through 2 pF
     - buffer testbench and the extracted lna_core; one core output carries about 218 fF, above
       the 50 fF target (doc/design.rst section 5), and the gain row holds with 3.1 dB to spare at ss_hot
   * - R7
     - Match equation boosts gmb1 and assumes A = 1
     - costs s11 margin
     - Gin with gmb1 unboosted, CC of 1.9 pF for A near 0.9
     - ac testbench at every corner (S11)
   * - R8
     - Gain at the ss transistor, bcs resistor crossing
     - blocks gain at a crossing
     - gain budget of 11.5 dB there
     - ``make crossings`` (doc/crossings.rst), whose own configuration holds an 11.5 dB gain
       row at the ss transistor, bcs passive hot crossing
   * - R9
     - ITEST copy mismatch exceeds a trim step
     - defeats the trim
     - K of 10 from identical long-L unit fingers, repeated instances
     - filter testbench (core rail over ITEST is 11.00 at every corner) and the trim row of the
       project's configuration (trim testbench, 16 samples at every corner, limit 2.5 %)
   * - R10
     - IREF pin compliance at ss_cold
     - blocks every row on silicon
     - low-voltage cascoded input, benches feed IREF through a PMOS mirror
     - dac testbench (0.49 V at ss_hot) and power testbench (iref_pin_v 0.44 V at tt)
   * - R11
     - Filter RC corner too low for start-up at ss_cold
     - blocks startup
     - RC corner 28 to 30 kHz at tt
     - filter testbench (29.6 kHz at tt) and startup testbench (54.6 us at ss_cold)
   * - R12
     - CPU time of the transient testbenches
     - costs the CI time aim
     - start-up in its own testbench, whole testbench from the operating point
     - every testbench states its CPU time; ``make test`` took 19 to 20 minutes on 8 cores in a clean clone on 2026-12-23, most of it in the held tones of the p1db testbench
   * - S1
     - A cubic fitted to the whole compression sweep hides the cubic term behind fifth-order
       compression, so the model can pass the IIP3 row that the transistors miss
     - blocks iip3
     - a3 from the low-power end of the sweep, where gain change is proportional to input
       power, and a failure when adjacent levels disagree
     - model testbench at every corner. It fits a3 on the levels of -37, -34 and -31 dBm
       against a reference of -50 dBm held twice, and fails when adjacent levels give
       cubic-equivalent IIP3 figures more than 0.25 dB apart or when the reference's repeat
       moves its gain by more than 5 % of the smallest compression. At ss_cold (trim code 13,
       model run of ``make twotone``, transistors) the three levels give -8.23, -8.31 and
       -8.50 dBm and the repeat moves the gain by 2.7e-6, while the levels above the window
       give -8.92 and -9.85 dBm at -28 and -25 dBm. The fit gives a3 = -46.7 per V squared
       and the model's two-tone IIP3 is -8.54 dBm. The -40 dBm level is run but left out,
       because at ff_cold it read 0.33 dB below the next level from the step's own settling
   * - R13
     - Filter replica fed from an untrimmed leg, so a die trimmed away from code 8 runs VDDC off
       VDD and loses about 0.4 dB of P1dB at ss_cold
     - costs p1db margin
     - the replica is fed by a third hv PMOS on the trim mirror's gate (MP3 in trim_dac)
     - filter testbench at IREF 8.5 uA with code 15 and 11.5 uA with code 3 (VDDC within 3 mV
       of its code 8 value at every locked corner) and the IREF crossings of ``make crossings``
   * - R14
     - Rejection from VDD set by mismatch, met only on the drawn samples
     - costs psrr margin
     - bias resistor pairs at four times the area; followers of three times the area, because
       the common-mode ripple came through the buffer current sources (doc/failures.rst 2.8)
     - psrr testbench, 16 samples at every corner (47.2 dB worst); a 100-sample run at ss_hot
       (doc/design.rst section 4) gives 45.5 dB at 500 MHz
   * - R15
     - Compression measured on a staircase of 8 ns levels, not shown to be steady
     - costs p1db margin
     - the p1db testbench reads the compression point on held tones, 2 us at 1.5 dB below the
       staircase's estimate and 0.5 us 0.5 dB above it
     - p1db testbench at every corner; the held point lies 0.79 dB below the staircase at tt and
       0.03 dB below it at ss_cold

2. Changes to the plan awaiting review
======================================

The three changes of the first cut (the level shifter, the hv cascodes and the core current with
its replica) were taken into revision 3 of the plan. The work since then departs from revision 3
in the points below. None of them has been through a review of its own yet.

- The output followers are 168 um wide, three times the first cut, for supply rejection. The
  buffer now loads each core output with 95 fF, and one core output carries about 218 fF in
  total against the plan's target of 50 fF (doc/failures.rst 2.8, doc/design.rst section 5).
- VDDC is set about 35 mV above VDD by the filter replica's width (5 um), because after trim the
  ss corners run at the typical current and the compression point at ss_cold fell to -22.3 dBm
  with VDDC at VDD (doc/failures.rst 1.5). The core rail is 1.24 V at tt.
- trim_dac has a 22-unit base over a 12-unit reference, so a code step is 3.3 % of the code 8
  current and the range runs from -27 % to +23 %, in place of 32 units and 2.5 %. At the ss
  corners the code 8 current is up to 16 % low, which the plan's range could not reach on every
  mismatch sample (doc/failures.rst 3.6).
- IREF at 11.5 uA is trimmed by the nearest code and not by code 0, as the plan's section 6 has
  it, because 15 % more reference current needs 13 % less DAC current.
- The supply filter's own PMOS mirror is gone, because trim_dac now sources the replica current.
- The TRIM pins are driven in the macro testbenches by kit inverter pairs on the VDD net and
  1 kohm, which stand for the register's output stage. In the whole-circuit testbench nyala_ctrl
  itself drives those inverters through d_cosim, and writes the trimmed code after reset. Icarus
  runs once in an ngspice process, so that testbench runs its trim search in a deck of its own
  and the register in a second.
- The trim testbench runs the wafer-sort script (trim/trim_select.tcl) on simulated readings in
  one ngspice session per sample, driven from Tcl, so that the readings and the trimmed current
  see the same mismatch draw.
- The model applies its cubic term to the input, ahead of two real poles fitted to the ac
  magnitude, in place of a pole pair. Its IIP3 reads 0.6 to 0.7 dB above the transistors' own
  two-tone figure (doc/model_compare.rst).
- lna_xcap is drawn point-symmetric about its centre, each cross-coupled net crossing the centre
  line once on TopMetal1, in place of wire cross-overs.
- VREF stays a divider of VDD. Feeding it from VDDC gained 0.2 dB of rejection, because the
  common-mode ripple came from the buffer current sources and not from the reference.
