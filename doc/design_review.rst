=========================
nyala-front design review
=========================

Findings R1 to R12 come from the review of the plan's first revision, which worked by reading
and hand calculation against the specification and the plan alone, and case S1 from a second
reading of the plan. Neither simulated anything. Findings R13 to R15 come from the review of the
first cut as built, which read its netlists, testbenches and notes and checked its findings with
short runs. Findings R16 to R20 come from the review of the plan's revision 4, which read the
noise budget and the what-if runs of its section 13, and findings R21 to R25 from the review of
its revision 5, which read the measurements and the plan of its sections 14 and 15. Each row
gives the failing case, its severity, the fix and the test or run that covers it now. Figures are trimmed, with lna_core,
lna_xcap and cm_sense extracted and the other cells from their schematics, from ``signoff run
signoff/nyala_front.toml`` of 2026-12-24 unless a row names another run.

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
       every corner; S11 is -14.2 dB at tt and -12.0 dB worst (ss_cold)
   * - R2
     - NF budget not derived, bleeders and load noise exceed it
     - blocks nf
     - bleeders removed, per-term noise table kept
     - noise testbench and the per-term table of doc/design.rst; the nf row is met at every
       corner, 4.85 dB worst (ss_hot)
   * - R3
     - NF at ss_hot not budgeted (about 0.6 dB above tt)
     - costs nf margin
     - NF budgeted at ss_hot
     - noise testbench at ss_hot in every ``signoff run`` (4.85 dB against 4.61 dB at tt)
   * - R4
     - Compression ignores the boosted gate swing and the current limit
     - blocks p1db, iip3
     - room below the core output and Ic above the signal current as sizing rows
     - p1db testbench at every corner, on held tones (-21.27 dBm at ss_hot); model testbench
       for iip3 (-10.29 dBm from the model at ss_hot, trim code 12) and the transistors' own
       two tones of ``make twotone`` at tt, ss_hot and ss_cold (doc/model_compare.rst, run on
       the core before M1 was narrowed and not repeated)
   * - R5
     - Common-mode reference drives the output to VDDC
     - blocks gain
     - loop senses OUTP/OUTN and biases the AC-coupled followers, explicit VREF tap
     - cmloop testbench (phase margin at every corner, 54.9 deg worst) and buffer testbench
       (VREF 0.857 V, output common mode 0.854 V at tt)
   * - R6
     - Core output capacitance makes a pole near 1 GHz
     - costs gain margin
     - followers AC coupled through 2 pF
     - buffer testbench and the extracted lna_core; one core output carries about 213 fF at
       ss_hot, above the 50 fF target (doc/design.rst section 5), and the gain row holds with
       3.9 dB to spare at ff_cold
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
       project's configuration (trim testbench, 16 samples at every corner, limit 2.5 %, 1.61 %
       worst with the 4 um pass units of doc/failures.rst 3.11)
   * - R10
     - IREF pin compliance at ss_cold
     - blocks every row on silicon
     - low-voltage cascoded input, benches feed IREF through a PMOS mirror
     - dac testbench (0.39 V at ss_cold) and power testbench (iref_pin_v 0.32 V at tt)
   * - R11
     - Filter RC corner too low for start-up at ss_cold
     - blocks startup
     - RC corner 28 to 30 kHz at tt
     - filter testbench (27.9 kHz at tt) and startup testbench (58.9 us at ss_cold)
   * - R12
     - CPU time of the transient testbenches
     - costs the CI time aim
     - start-up in its own testbench, whole testbench from the operating point
     - every testbench states its CPU time; ``.ci/run`` in a clean clone took 20.4 minutes on 8
       cores on 2026-12-24, set by the held tones of the p1db testbench
   * - S1
     - A cubic fitted to the whole compression sweep hides the cubic term behind fifth-order
       compression, so the model can pass the IIP3 row that the transistors miss
     - blocks iip3
     - a3 from the low-power end of the sweep, where gain change is proportional to input
       power, and a failure when adjacent levels disagree
     - model testbench at every corner. It fits a3 on the levels of -37, -34 and -31 dBm against
       a reference of -50 dBm held twice, and fails when adjacent levels give cubic-equivalent
       IIP3 figures more than 0.25 dB apart or when the reference's repeat moves its gain by
       more than 5 % of the smallest compression. At ss_hot (trim code 12, extracted core) the
       three levels give -10.04, -10.10 and -10.22 dBm and the repeat moves the gain by 1.5e-6,
       while the levels above the window give -10.47 and -10.93 dBm at -28 and -25 dBm. The fit
       gives a3 = -69.6 per V squared and the model's two-tone IIP3 is -10.29 dBm. The
       disagreement is printed as model.fit_spread_db and held by a row of its own, and the
       window moves up a level where a level compresses by less than 4e-4, which only ff_cold
       does (doc/failures.rst 4.10 and 4.12). The -40 dBm level is run but
       left out, because at ff_cold it read 0.33 dB below the next level from the step's own
       settling
   * - R13
     - Filter replica fed from an untrimmed leg, so a die trimmed away from code 8 runs VDDC off
       VDD and loses about 0.4 dB of P1dB at ss_cold
     - costs p1db margin
     - the replica is fed by a third hv PMOS on the trim mirror's gate (MP3 in trim_dac)
     - op testbench of the crossings configuration at IREF 8.5 uA and 11.5 uA, each trimmed, on
       tt, ss and ff dice: VDDC within 0.7 mV of its value at 10 uA (``signoff sim
       crossings/crossings.toml op --corner iref_low,iref_high,ss_iref_low,ff_iref_high
       --samples 0 --schematic``). The planted wide filter replica fails the iip3 row and the
       model_fit_spread row (faults check of the same run)
   * - R14
     - Rejection from VDD set by mismatch, met only on the drawn samples
     - costs psrr margin
     - bias resistor pairs at four times the area; followers of three times the area, because
       the common-mode ripple came through the buffer current sources (doc/failures.rst 2.8)
     - psrr testbench, 16 samples at every corner (50.99 dB worst, ss_cold); a 100-sample run at
       ss_hot before the buffer and bias changes (doc/design.rst section 4) gave 45.5 dB at 500
       MHz and was not repeated
   * - R15
     - Compression measured on a staircase of 8 ns levels, not shown to be steady
     - costs p1db margin
     - the p1db testbench reads the compression point on held tones, 2 us at 1.5 dB below the
       staircase's estimate and 0.5 us 0.5 dB above it
     - p1db testbench at every corner; the held point lies 1.06 dB below the staircase at tt and
       0.21 dB below it at ss_hot
   * - R16
     - What-if runs moved IREF, which also feeds the buffer, and hid the real common-mode
       loop, so the levers were overstated
     - costs nf margin
     - levers measured one at a time with the trim code held; core current rising with
       temperature, buffer current sources 30 % wider, judged together in one run before
       the redraw
     - noise testbench at every corner, 4.85 dB at ss_hot (trim code 12) and 4.61 dB at tt; attempts 5 to 8 of doc/failures.rst 1.3; the smaller levers
       (M1 length, RT) on copies of the run folders (doc/design.rst section 3); noise testbench
       at the hot crossings and the IREF crossings of the crossings configuration
       (doc/design.rst section 3), with the whole crossings run left to the next release
   * - R17
     - Compression at ss_hot not budgeted against a core current that rises with temperature,
       and a slope in the core replica alone moves VDDC
     - costs p1db margin
     - temperature term inside trim_dac, ahead of the hv mirror, so the core replica's and the
       filter replica's feeds carry the same slope; VDDC raised about 30 mV for room under R1
       (doc/failures.rst 1.7)
     - trim testbench (core current +14.7 to +16.9 % from 27 to 85 C on the ss die, -16.8 to
       -18.9 % at -40 C); p1db testbench, -21.27 dBm at ss_hot and -19.96 dBm at ss_cold, each
       more than 0.5 dB above the limit; filter testbench, VDDC 65 to 79 mV above VDD at the
       four corners
   * - R18
     - A lighter core output undoes the rejection fix, and an output common mode of VDD/2
       stalls the loop at ss_cold
     - costs psrr and gain margin
     - followers kept at 168 um, lightening sought inside lna_core, output common mode left
       at VREF
     - psrr testbench, worst of 64 samples: 50.99 dB from 1 to 500 MHz and 44.73 dB from 0.5 to
       1.5 GHz after the repair of the buffer's current sources (doc/failures.rst 2.11); cmloop
       testbench (54.9 deg at ss_cold); the lighter output comes from M1 inside lna_core with the
       followers kept at 168 um (doc/failures.rst 1.8 and 1.9); ``make pair-caps`` within 2.1 %.
       No 100-sample run was made
   * - R19
     - A self-biased loop can rest at zero current, and the startup testbench watched only
       VDDC and the output common mode
     - blocks every row on silicon
     - start-up kick on the beta multiplier of trim_dac (MSK, MSU, MSN); the startup testbench
       also waits for ITEST within 2 % of its final value and fails on a record that ends with
       no core current
     - startup testbench at every corner, 55.6 us worst (ss_cold)
   * - R20
     - The trim cannot recover IREF at the ends of its range on slow and fast dice, because
       the diode replica ran at a different Vds from the core
     - blocks the trim at a crossing
     - servo replica at 1/8 of one half, R1 included, which holds M1R within 30 mV of the core's
       Vds; ss at 8.5 uA and ff at 11.5 uA as corners of the crossings configuration
     - trim testbench on those corners (``signoff sim crossings/crossings.toml trim --corner
       ss_iref_low,ff_iref_high,iref_high``): 1.82 % worst on the ss die at 8.5 uA (codes 12
       to 15), 2.08 % at tt with 11.5 uA and 2.46 % on the ff die at 11.5 uA (codes 1 to 4),
       each within the 2.5 % row; noise and ac testbenches on the same corners (doc/design.rst
       section 3)
   * - R21
     - A gain step behind the core cannot lift the compression point past the input side
       (near -17 dBm at tt, -16 dBm at ss_hot and -19 dBm at ss_cold by hand calculation)
     - blocks the low-gain aim
     - the low-gain rows hold compression to at least -20 dBm at 100 MHz and 1 GHz. The step
       acts on the output side, and the input conductance is re-centred by a 2 kohm resistor
       switched across TP and TN, which carries no DC current, so the core current and the
       input side's compression point stay as in high gain (doc/design.rst section 9)
     - p1db testbench, held tones in the low-gain mode at ss_hot and ss_cold: -17.82 and
       -17.13 dBm at 1 GHz, -19.38 and -18.64 dBm at 100 MHz; ``make records`` at tt and
       ff_cold (datasheet section 5)
   * - R22
     - A shunt between the followers' gates gives a step that is not flat (17.8 dB at 54 MHz,
       7.1 dB at 1.7 GHz)
     - blocks the low-gain rows
     - the shunt sits across the core outputs as R parallel C halves (552 ohm and 0.39 pF a
       side, 0.21 ns against R1's time constant) behind sg13_hv_nmos switches driven to VDD33
     - ac testbench at every corner: step at 1 GHz 6.62 dB (ss_hot) to 8.21 dB (ff_cold),
       flatness 0.71 dB worst from 54 MHz to 1.7 GHz, low-gain S11 -11.91 dB worst (ss_cold);
       the planted fault gain_step_inverted is caught by the step row
   * - R23
     - A flatter core by lower R1 alone cannot meet the tilt and 1.7 GHz aims together
     - costs nf and p1db margin
     - the core output's capacitance is the lever, with R1 a little lower. M1 narrowed from 96
       to 64 um takes 52 fF off each drawn output and R1 goes from 950 to 900 ohm, with M1R and
       R1R scaled in the replica
     - output capacitance term by term (``tools/outcap.tcl``, doc/design.rst section 5);
       ``make frontier`` over M1 width and R1 on the extracted cells (doc/frontier.rst); ac,
       noise and p1db testbenches at every corner: tilt 6.54 dB worst (ss_cold), gain 13.98 dB at
       1.7 GHz worst (ff_cold), NF 4.85 dB at ss_hot, P1dB -21.27 dBm at ss_hot and
       -19.96 dBm at ss_cold. The aims of 4.75 dB at ss_hot, 4.95 dB at the hot crossings
       and a 6 dB tilt are missed (doc/failures.rst 1.9, signoff/pending crossing-nf-hot)
   * - R24
     - A VDDC row at 1.32 V was wrong, because the kit rates the low-voltage MOS at 1.5 V
       drain to source
     - none on silicon
     - no VDDC row; the datasheet states the rating once beside VDDC's highest figure
     - filter testbench loaded by the core and trimmed: VDDC 1.325 V at ff_cold and 1.318 V at
       the lo33_hi12_hot crossing (datasheet section 3)
   * - R25
     - The held tones and the added records push CI past its 30 minutes
     - costs CI time
     - every new or changed testbench states its CPU time at tt in its first lines; the 100 MHz
       staircase steps at 250 ps, ten times the 1 GHz step, and runs as a second ngspice
       process beside the held 1 GHz tones. The two held 1 GHz levels stay in one record,
       because the upper level starts from the lower's settled bias and needs 0.5 us in place
       of 2 us, which costs less than two parallel records
     - ``.ci/run`` in a clean clone with an empty HOME: 39.2 minutes on 8 cores with the
       gain-step testbenches, over the 30-minute aim (signoff/pending ci-time). The low-gain
       held tones and the mode change run at ss_hot and ss_cold only, and ``make records``
       runs the other corners (doc/failures.rst 5.9)

2. Changes to the plan awaiting review
======================================

The three changes of the first cut (the level shifter, the hv cascodes and the core current with
its replica) were taken into revision 3 of the plan. The work since then departs from the plan in
the points below. None of them has been through a review of its own yet.

- The temperature term is added to the IREF-derived current, not applied as a ratio to it. Each
  DAC unit takes 0.25 uA from IREF and 0.59 uA from a beta multiplier on rppd at 27 C, so the
  unit carries 70 % of its current from the generator and rises with it. Both sit upstream of
  the hv mirror, so the core replica's and the filter replica's feeds carry the same slope, as
  the plan asks. IREF, however, sets only 30 % of the core current at 27 C, and an IREF of 8.5 or
  11.5 uA moves the trimmed code by one to three steps. The generator's own spread with the rppd
  and MOS corners is taken up by the trim (doc/failures.rst 3.8 to 3.10). The beta multiplier
  has its own start-up kick (R19).
- cg_replica is a servo replica at 1/8 of one core half with R1 included, in place of the 1/16
  diode replica. An amplifier drives VB1 through a PMOS follower until the copy carries 15/8 of
  IBR, so M1R sits within 30 mV of the core's Vds (doc/failures.rst 1.6 and 1.7). The block
  gains the ports VDD, VBN, SERVO and FOLLOWER. SERVO and FOLLOWER are joined in the assembly,
  so the replica testbench can open the loop there. Its phase margin is a row of the project's
  configuration (replica_loop_pm, at least 45 deg, 61.9 deg worst).
- A code step now moves the core current by 3.3 %, the DAC's own step, because the servo replica
  follows the DAC exactly. The trim target is 70.395 uA of ITEST, printed again from the design
  as built.
- The buffer current sources M3 and M4 are 416 um wide, 30 % wider at the same density, with a
  second 7.4 pF gate cap to VDD so that the rejection from VDD keeps its margin
  (doc/failures.rst 2.9). The buffer draws 4.27 mA at tt.
- The active boost caps CAC are 24 um, from 20 um, so more of the booster node reaches the M1
  gates.
- lna_core is drawn as a cross-coupled quad with mirror-image halves, and the extracted wiring
  of each pair of nets agrees within 1.8 % (``make pair-caps``). The nodes did not get lighter
  (doc/failures.rst 2.10).
- The output followers are 168 um wide, three times the first cut, for supply rejection. The
  buffer loads each core output with 94 fF, and one core output carries about 213 fF in total at
  ss_hot on the drawn core, against the plan's target of 50 fF (doc/failures.rst 1.8 and 2.8,
  doc/design.rst section 5).
- M1 is 64 um in 32 fingers and R1 900 ohm, in place of 96 um and 950 ohm, for a lighter core
  output. M1R in the replica is scaled with M1 (8 um), or the replica stops tracking the core.
- The buffer's current sources M3 and M4 are 0.25 um long and drawn as five instances of 23
  fingers each. The kit's mismatch model draws one length and one width error for each
  instance whatever its finger count, so the rejection figures hold only if the layout keeps
  five interdigitated devices a side. Sinks M10 and M11 on the outputs, whose gate VDD carries
  through a 2 pF capacitor, cancel the sources' output conductance above about 0.3 MHz, and M6
  and M7 take their gate from a filtered copy of VBN (VBF). The plan's candidates (cascoded
  sources, NMOS sinks with the followers turned over, a quiet buffer supply) were not built
  (doc/failures.rst 2.11, doc/design.rst section 4).
- The supply filter's pass units, its sense copy MT and its replica diode MR are 4 um long at
  the plan's W/L, four times the area, so that the ITEST ratio's mismatch leaves the trim row
  its margin (doc/failures.rst 3.11). VDDC sits about 6 mV higher than before.
- The model's cubic fit window moves up a level where a level compresses by less than 4e-4,
  which only ff_cold does (doc/failures.rst 4.12).
- The model's fit-spread row is at 0.25 dB, the agreement bound that the model testbench used
  when it refused a fit, where the plan's section 14 names 0.3 dB.
- VDDC is set 59 to 73 mV above VDD by the filter replica's width (4 um), because the
  compression point needs the room under R1, first at ss_cold with the flat bias
  (doc/failures.rst 1.5) and then at ss_hot with the core current rising with temperature
  (doc/failures.rst 1.7). The core rail is 1.273 V at tt and 1.319 V at ff_cold, where the plan
  has it at VDD.
- trim_dac has a 22-unit base, so a code step is 3.3 % of the code 8 current and the range runs
  from -27 % to +23 %, in place of 32 units and 2.5 % (doc/failures.rst 3.6).
- IREF at 11.5 uA is trimmed by the nearest code and not by code 0, as the plan's section 6 has
  it.
- The supply filter's own PMOS mirror is gone, because trim_dac sources the filter replica's
  current.
- The TRIM pins are driven in the macro testbenches by kit inverter pairs on the VDD net and
  1 kohm, which stand for the register's output stage. In the whole-circuit testbench nyala_ctrl
  itself drives those inverters through d_cosim, and writes the trimmed code after reset. Icarus
  runs once in an ngspice process, so that testbench runs its trim search in a deck of its own
  and the register in a second.
- The trim testbench runs the wafer-sort script (trim/trim_select.tcl) on simulated readings in
  one ngspice session per sample, driven from Tcl, so that the readings and the trimmed current
  see the same mismatch draw.
- The model applies its cubic term to the input, ahead of two real poles fitted to the ac
  magnitude, in place of a pole pair (doc/model_compare.rst).
- Where the ac magnitude has no two real poles, as the low-gain mode's at ss_hot, the model takes
  one pole through 100 MHz and 1 GHz and moves the second out of the band, provided the one
  pole meets the 2 GHz point within 0.5 dB (doc/failures.rst 5.6).
- lna_xcap is drawn point-symmetric about its centre, each cross-coupled net crossing the centre
  line once on TopMetal1, in place of wire cross-overs.
- VREF stays a divider of VDD. Feeding it from VDDC gained 0.2 dB of rejection, because the
  common-mode ripple came from the buffer current sources and not from the reference.
- The gain step's shunt sits behind two sg13_hv_nmos switches at the core outputs, driven to
  VDD33 by a level shifter, instead of one switch at the midpoint, because an lv switch there
  costs about four times the high-gain gain for the same step (R22, doc/design.rst section 9).
- The low-gain mode re-centres the input conductance with a 2 kohm resistor switched across TP
  and TN, in place of switching part of RT to VSS, so the core current and with it the input
  side's compression point do not move (R21).
- The low-gain compression rows and the mode-change rows run at ss_hot and ss_cold only, because
  their transient records take 11 to 15 minutes a corner (R25). The low-gain compression decks
  run in the compression testbench beside the high-gain ones at those corners, so they start
  with the first testbenches of a sign-off run. ``make records`` runs the low-gain compression
  at all four corners with the high-gain 100 MHz staircase, which left CI for it, and the mode
  change at tt and ff_cold. The 100 MHz tones are held as the 1 GHz ones are, with a ten times
  longer step.
- The testbenches' trim search reads code 0 and then bisects the other codes, because ITEST moves
  one way with the code; it takes seven operating points in place of 16 and the same code as the
  sweep (failure notes, section 5.9).
