=========================
nyala-front design review
=========================

Findings R1 to R12 come from the review of the plan's first revision, which worked by reading
and hand calculation against the specification and the plan alone, and case S1 from a second
reading of the plan. Neither simulated anything. Each row gives the failing case, its severity,
the fix and the test or run that covers it now. "Not yet covered" names the part of the work that will cover it.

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
     - ``make frontier`` (doc/frontier.rst), ac and noise testbenches at every corner; S11 is
       -15.3 dB at tt and -13.1 dB worst (ff_cold)
   * - R2
     - NF budget not derived, bleeders and load noise exceed it
     - blocks nf
     - bleeders removed, per-term noise table kept
     - noise testbench and the per-term table of doc/design.rst; the nf row is still missed at
       ss_hot (5.64 dB) and stays in signoff/pending
   * - R3
     - NF at ss_hot not budgeted (about 0.6 dB above tt)
     - costs nf margin
     - NF budgeted at ss_hot
     - noise testbench at ss_hot in every ``signoff run`` (5.64 dB against 4.85 dB at tt)
   * - R4
     - Compression ignores the boosted gate swing and the current limit
     - blocks p1db, iip3
     - room below the core output and Ic above the signal current as sizing rows
     - p1db testbench at every corner (-21.5 dBm at ss_cold); iip3 not yet covered (model)
   * - R5
     - Common-mode reference drives the output to VDDC
     - blocks gain
     - loop senses OUTP/OUTN and biases the AC-coupled followers, explicit VREF tap
     - cmloop testbench (phase margin at every corner) and buffer testbench (VREF 0.857 V,
       output common mode 0.857 V at tt)
   * - R6
     - Core output capacitance makes a pole near 1 GHz
     - costs gain margin
     - followers AC coupled through 2 pF
     - buffer testbench (43.8 fF from the buffer); the total with M1 and wiring is above 50 fF
       and is not yet covered (layout extraction)
   * - R7
     - Match equation boosts gmb1 and assumes A = 1
     - costs s11 margin
     - Gin with gmb1 unboosted, CC of 1.9 pF for A near 0.9
     - ac testbench at every corner (S11)
   * - R8
     - Gain at the ss transistor, bcs resistor crossing
     - blocks gain at a crossing
     - gain budget of 11.5 dB there
     - not yet covered (crossings run, listed in signoff/pending)
   * - R9
     - ITEST copy mismatch exceeds a trim step
     - defeats the trim
     - K of 10 from identical long-L unit fingers, repeated instances
     - filter testbench (core rail over ITEST is 11.00 at every corner); mismatch not yet
       covered (trim search)
   * - R10
     - IREF pin compliance at ss_cold
     - blocks every row on silicon
     - low-voltage cascoded input, benches feed IREF through a PMOS mirror
     - dac testbench (0.457 V at ss_cold) and power testbench (iref_pin_v 0.40 V at tt)
   * - R11
     - Filter RC corner too low for start-up at ss_cold
     - blocks startup
     - RC corner 28 to 30 kHz at tt
     - filter testbench (29.6 kHz at tt) and startup testbench (55.4 us at ss_cold)
   * - R12
     - CPU time of the transient testbenches
     - costs the CI time aim
     - start-up in its own testbench, whole testbench from the operating point
     - every testbench states its CPU time; the whole ``signoff run`` takes under a minute on
       8 cores
   * - S1
     - A cubic fitted to the whole compression sweep hides the cubic term behind fifth-order
       compression, so the model can pass the IIP3 row that the transistors miss
     - blocks iip3
     - a3 from the low-power end of the sweep, where gain change is proportional to input
       power, and a failure when adjacent levels disagree
     - not yet covered (model); the rule is listed in signoff/pending

2. Changes to the plan awaiting review
======================================

The first cut departs from the plan in the points below. None of them has been through a review
of its own yet.

- The common-mode loop reaches the follower gates through an NMOS level shifter ahead of the
  rhigh resistors, because no fixed divider fits the PMOS follower's gate range at every corner
  (doc/failures.rst, section 2.1).
- The supply filter's pass devices and the ITEST copy sit under hv NMOS cascodes with a filtered
  gate at 0.85 of VDD33, for rejection from VDD33 (doc/failures.rst, section 3.2).
- The core runs at about 0.37 mA per half and the replica is 1/16 of a half, above the 0.2 to
  0.3 mA region of the plan, because the noise figure fell with current (doc/frontier.rst).
