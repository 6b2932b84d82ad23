===========================
nyala-front design failures
===========================

Each entry gives what failed, its cause and its fix. Figures come from schematic simulations.

1. Core
=======

1.1 Noise figure at the first operating point
---------------------------------------------

The first core point (Ic 0.25 mA per half, M1 8 um, M2 24 um, RT 700 ohm, CC 1 pF) gave a core
noise figure of 6.9 dB at tt. M2 gave a third of the output noise and RT a quarter, because M2
at 24 um had only 2.4 mS and B stayed near 4. Fix: M2 widened to 192 um (moderate inversion,
6.2 mS), M1 to 96 um, CC to 1.9 pF so that A is near 1.

1.2 Replica lost track of the core
----------------------------------

In the sizing sweep the core current was up to twice the replica's scaled current. The
replica devices were single fingers while the core used 2 um fingers, and narrow-width effects
moved the thresholds. Fix: the replica uses 3 and 6 of the core's 2 um fingers and 16 RT units
in series.

1.3 Noise figure at ss_hot
--------------------------

The nf row missed at ss_hot until the core current was made to rise with temperature. The
attempts are listed below, each measured with the noise testbench, trimmed unless the row says
otherwise. Attempts 1 to 4 used schematics, attempts 5 to 8 the extracted core.

.. table:: Attempts on the nf row at ss_hot

   =========  ================================================  ========  ==========
   Attempt    Change                                            NF tt     NF ss_hot
   =========  ================================================  ========  ==========
   1          Ic 0.25 mA, M2 24 um (core alone)                 6.9 dB    not run
   2          Ic 0.38 mA, M2 192 um, CC 1.9 pF (core alone)     4.15 dB   4.80 dB
   3          attempt 2 with the real buffer and bias blocks    4.89 dB   5.64 dB
   4          attempt 3 with 60 ohm rppd source degeneration    4.66 dB   5.46 dB
              on the buffer current sources
   5          drawn and trimmed design, buffer current          4.65 dB   5.18 dB
              sources 30 % wider
   6          lna_core redrawn with mirror-image halves         not run   5.29 dB
   7          temperature term in trim_dac (share 0.56) with    not run   5.14 dB
              the diode replica
   8          servo replica, temperature share 0.70, attempt    4.67 dB   4.94 dB
              5, CAC of 24 um
   =========  ================================================  ========  ==========

Attempt 4 was dropped. The 96 mV across the degeneration took the current sources close to
triode, so HD3 of the buffer fell from -42 to -33 dBc, P1dB at ss_cold fell to -22.06 dBm and
the worst VDD rejection to 36.8 dB.

Before attempt 5 the device noise at ss_hot was 2.38 times the source's, against 2.16 for 5 dB.
M2 and RT carried about 60 % of it, and gm fell with temperature at the fixed core current just
where kT is largest. The trade of current, RT and R1 at a fixed current was swept by ``make
frontier`` (doc/frontier.rst, first cut), which found no point that met both the nf row at
ss_hot and the p1db row at ss_cold.

Attempt 6 matched the pairs' wiring to within 2 % but did not lighten the nodes, because most of
each node's capacitance is the drain and source metal inside the devices (section 2.10).
Attempt 7 met the noise figure halfway and broke the trim range at ss_hot (section 3.8).
Attempt 8 closes the row. The core current rises 14.6 to 16.8 % from 27 to 85 C on the ss die
and falls 16.3 to 18.9 % at -40 C over 16 mismatch samples, so gm is held where the noise is
judged and the room under R1 grows where the compression is judged. In the sign-off run of
2026-12-23 (``signoff run signoff/nyala_front.toml``, extracted core) the row read 4.90 dB at
ss_hot with trim code 12, and P1dB at ss_hot fell to -21.61 dBm, which section 1.7 mends. After
that change the sign-off run of 2026-12-24 reads 4.86 dB at ss_hot (code 12), 5.10 dB there at
code 8 and 4.59 dB at tt. The aim of 4.85 dB at ss_hot was missed by 0.01 dB.

1.4 Compression at ss_cold
--------------------------

With the supply filter's replica sized for 0.5 mA, VDDC sat 44 mV below VDD at the core's real
0.76 mA, and P1dB at ss_cold was -22.5 dBm. Cause: the replica ran at a lower current density
than the pass devices. Fix: replica width from 9 um to 6 um, so VDDC is within 10 mV of VDD at
every corner and P1dB at ss_cold is -21.5 dBm. The margin is 0.5 dB.

1.5 Compression at ss_cold after trim
-------------------------------------

Once every testbench trimmed itself, the ss corners ran at the typical current. At code 8 the
ss die carries 12 % less core current than the target at 27 C, and the trim raises it to code
15. With VDDC at VDD the compression point at ss_cold fell from -20.2 dBm at code 8 to -22.3 dBm
trimmed (p1db testbench, lna_core, lna_xcap and cm_sense extracted), below the specification's
-22 dBm. Cause: the larger current drops more across R1, so M1 leaves saturation at a smaller
drive. Fix: the filter replica was narrowed from 7 to 5 um, which sets VDDC 31 to 38 mV above
VDD over the corners, and the compression point at ss_cold is -21.09 dBm on held tones. R1 sits
in the drawn core and was left alone. The noise figure at ss_hot improved from 5.65 dB at code
8 to 5.29 dB trimmed, because the hot die now carries the full current.

1.6 Replica drain tied to VB1
-----------------------------

The diode replica M1R ran at 0.53 V of Vds against 0.41 V for the core's M1, and with 0.13 um
devices the core current then left the replica's ratio by process: -12.1 % at code 8 on the ss
die with wcs passives and +13.2 % on the ff die with bcs passives (trim testbench at 27 C, no
mismatch). An rppd resistor of about 6 kohm between VB1 and the M1R drain matched Vds at tt
(0.379 V against 0.387 V) but left the spread at 26 %. Cause: the core's drain hangs from VDDC
under R1, so its Vds falls as Vgs rises (0.26 V at ss, 0.55 V at ff), while any drain tied to
VB1 moves the other way. Fix: a servo replica. A 1/8 copy of one half, R1 included, runs from
VDD, and an amplifier drives VB1 through a PMOS follower until the copy carries 15/8 of IBR.
M1R then sat within 6 mV of the core's Vds at every corner, and the code 8 current is -3.2 %
(ss, wcs), +5.5 % (ff, bcs) and +0.8 % (tt) from target before the temperature term was added.
The servo loop's phase margin is a row of the project's configuration (replica testbench).

1.7 Compression at ss_hot after the temperature term
-----------------------------------------------------

With the core current 15 % above its 27 C value at ss_hot, the core output sat 0.47 V below VDDC
and M1 kept only 0.20 V of Vds, so the held P1dB at ss_hot fell to -21.61 dBm, 0.39 dB above the
limit, and the model's IIP3 there to -11.13 dBm (sign-off run of 2026-12-23). Fix: the filter
replica MR narrowed from 5 to 4 um, which lifts VDDC by about 30 mV at every corner (59 to 73 mV
above VDD) and gives M1 that much more room. Measured on a copy with that one change (``signoff
sim signoff/nyala_front.toml p1db noise --corner ss_hot,ss_cold --samples 0``) the held P1dB at
ss_hot rose to -20.49 dBm and the noise figure moved by 0.02 dB, with the earlier trim target,
which then chose code 11 in place of 12. The higher rail raises the typical core current by 1.5
% through M1's output conductance, because the servo replica runs from VDD and its M1R now sits
about 30 mV below the core's Vds, so the trim target was printed again (70.395 uA). In the sign-
off run of 2026-12-24 P1dB is -20.98 dBm at ss_hot and -19.43 dBm at ss_cold, and IIP3 from the
model -9.85 dBm at ss_hot. VDDC reaches 1.319 V at ff_cold.

1.8 Lighter core output from the buffer side
--------------------------------------------

The followers' gates and the coupling capacitors were the first candidates for taking
capacitance off the core output, because the followers load each output with about 80 fF
through C1 and C2. Measured on copies of the ss_hot run folders of the noise and ac testbenches
(extracted core, code 12 held, one change at a time, ``ngspice -b run.sp``), none of them lowered
the noise figure. Followers of 112 um and 84 um, in place of 168 um at the same current, raised it
from 4.86 to 4.89 and 4.94 dB while the gain at 1.5 GHz rose by only 0.3 dB. Cause: a narrower
follower has less gm at the same current, so the output load and the current sources' noise
weigh more, and its input capacitance is mostly bootstrapped already. Coupling capacitors of
1 pF gave 4.92 dB, through the divider with the follower's input. Capacitors of 4 pF gave 4.84 dB
with C3 and C4 held at 10 fF, but 4.86 dB with them scaled with the plate area, and 8 pF gave
4.88 dB. Fix: the buffer side was left as built and the core's own M1 was narrowed (section 1.9).

1.9 Noise and tilt aims with a lighter core output
---------------------------------------------------

The plan aimed at 4.75 dB at ss_hot, 4.95 dB at the hot crossings and a tilt of at most 6 dB, from
what-if runs that took 100 fF off each core output as a negative capacitor. The core cell alone
gives about 50 fF. M1 narrowed from 96 to 64 um takes 52 fF off each drawn output, but its gm1
falls by 11 % at the same current, so the noise figure at 1 GHz gains only 0.04 dB on the
schematic and M1 narrower than 48 um loses again (4.75 dB at 32 um). The lighter output also
spends 1.3 dB of the compression point at ss_hot, which R1 at 900 ohm gives back. Measured in the
frontier run (doc/frontier.rst, extracted, trimmed): NF at 1 GHz 4.82 dB at ss_hot and 5.07 dB
at ss_bcs_hot, tilt 6.52 dB at ss_hot and 6.64 dB at ss_cold. R1 lower still would cut the tilt
but costs noise and S11 at ss_cold (-11.89 dB at 855 ohm). Not fixed. The remaining capacitance
sits in the path through C1 and in M1's coupling to the input network (doc/design.rst, section
5), which the core cell cannot remove.
In the sign-off run of 2026-12-24 (``.ci/run``, extracted core, with the rejection repair of 2.11
and the filter units of 3.11) the design reads 4.85 dB at ss_hot, 5.11 to 5.13 dB at the hot
crossings, a tilt of 6.39 dB at ss_hot and 6.54 dB at ss_cold, and S11 of -11.99 dB at ss_cold,
0.01 dB short of the -12 dB aim. Every row of the specification is met.

2. Output side
==============

2.1 Common-mode loop lost control at the slow corners
-----------------------------------------------------

A fixed rhigh divider from VCMFB to the follower gates put the OTA input pair in triode, and the
loop gain fell below 1 at ss_hot. Cause: the PMOS follower gate needs 0.17 V at ss_cold and
0.42 V at ff_cold, a wider spread than the OTA's output window allows with one ratio. Fix: an
NMOS level shifter whose Vgs tracks the followers, so VCMFB stays between 0.59 and 0.77 V.

2.2 Loop gain and offset
------------------------

The same divider loaded the OTA output, which cut the loop gain to 13.6 dB and left 35 mV of
offset. Fix: the level shifter takes no DC current from VCMFB, and the loop gain is 22 to 25 dB.

2.3 OTA input in triode at ss_cold
----------------------------------

The 2/2 um PMOS load needed 0.71 V of Vsg and left the input drain 0.145 V above the tail.
Fix: the load widened to 8/2 um.

2.4 Core output loaded with 81 fF
---------------------------------

Followers of 120 um and 1 pF coupling caps loaded each core output with 81 fF, mostly the
follower's gate-drain overlap and the rhigh end caps. Fix: 56 um followers and 2 pF coupling
caps with shorter rhigh resistors, 43.8 fF at tt.

2.5 MIM over the area limit
---------------------------

A single 10 pF cap_cmim was over the kit's 5625 um2 limit for one cap. Fix: two 5 pF caps.

2.6 Buffer gain short of -2 dB (open)
-------------------------------------

The buffer loses 2.6 dB at 1 GHz. The PMOS follower's 8 mS meets about 2 mS of load and output
conductance, and the mixer's 1 kohm takes half the source current at a 0.86 V common mode.
More current gains 0.2 dB, and a wider follower breaks the core output load. The gain row holds
with 3.8 dB of margin, so this stays a budget note.

2.7 Rejection from VDD at 39.6 dB
---------------------------------

The psrr_vdd row read 39.6 dB at tt on one mismatch sample. The follower current-source gates
followed VDD through their Cgs only against their Cgd, so 10 % of the VDD ripple reached Vsg,
and the common-mode output was -13 dB from VDD. Fix: a 7.4 pF cap_cmim from those gates to VDD,
which gives 41.8 dB at the worst corner and sample. A 1 um current-source length was tried and
dropped, because the larger drain capacitance gave 41.0 dB and HD3 fell to -33 dBc.

2.8 Rejection from VDD set by the followers' mismatch
------------------------------------------------------

The bias resistor pairs that feed gates through coupling caps (RB, RG and the follower-gate
pair) were given four times their area at the same value, 1 by 21 um and 1 by 88 um. The worst
psrr_vdd sample rose only from 41.8 to 42.9 dB (ss_hot, 16 samples, psrr testbench). Cause: the
rejection was flat from 1 to 500 MHz, because the output common mode carried about -21 dB of
the VDD ripple through the output conductance of the buffer current sources (M3 and M4 at 0.32 V
of Vsd at ss_hot, 0.66 mS against 7.6 mS of follower gm). Mismatch of the followers (gds 10 %,
gm 2.4 % apart on the worst sample) and of the current sources, whose Vsd differed by the 5.5 mV
output offset, turned that common mode into a differential output. Runs of the same sample
showed that a VREF divider fed from VDDC gains 0.2 dB, and that 0.8 and 1.2 um current sources
at the same W/L gain nothing, because they stay near the edge of saturation. Fix: followers of
168 um (three times the area), which gives 46.7 dB worst over the same 16 samples at the four
corners. The testbench harness added devices, so later runs draw other samples, and the worst
of those is 47.2 dB after trim with the drawn cells extracted. The cost is 95 fF on each
core output from the buffer and 0.45 dB of gain at 1.5 GHz at tt. The noise figure fell by
0.16 dB at every corner. Current sources of 0.6 um at the same W/L gave 5.30 dB of noise figure
at ss_hot but 40.4 dB of rejection, so they were not kept.

2.9 Rejection from VDD with wider current sources
--------------------------------------------------

The buffer current sources were widened by 30 % at the same density (M3 and M4 from 80 to 104
fingers, 2.1 mA a side), which lowers the noise figure at ss_hot by 0.11 dB with the trim code
held. The worst psrr_vdd sample at ss_hot fell from 47.4 to 45.6 dB (psrr testbench, 16
samples), below the 6 dB margin that the rejection rows keep. Cause: the current sources'
larger Cgd let more of the VDD ripple onto their gates against the 7.4 pF gate cap, and their
larger output conductance put more common-mode ripple on the outputs for the followers'
mismatch to convert. Runs of the worst sample showed that longer current sources at the same
W/L made it worse (44.9 dB at 0.6 um) and that a larger gate cap helped. Fix: a second 7.4 pF
cap_cmim from the gates to VDD (two caps, each under the kit's area limit for one cap), which
gives 46.7 dB worst over 16 samples at the four corners.

2.10 Core nodes no lighter after the redraw
--------------------------------------------

lna_core was redrawn as a cross-coupled quad with mirror-image halves to take capacitance off
COP, CON, TP and TN. The pairs' extracted wiring now differs by 0.1 to 1.8 % (``make
pair-caps``), against 7 to 19 % before, but COP went from 16.7 to 19.6 fF of wiring and the noise
figure at ss_hot stayed at 5.29 dB. Cause: the old layout already shared drains on the inner
contacts, and most of each node's capacitance is drain and source metal facing each other inside
the fingers (TP to INP 18.9 fF, COP to INP 10.9 fF). The join of each net's two columns across
the centroid adds 3 to 6 fF to COP and CON. Fewer contacts a finger would trade that for source
and drain resistance, so the redraw was kept for its matching and the noise was closed by the
bias (section 1.3).

2.11 Rejection from VDD at the top of the band
-----------------------------------------------

With the testbench's sweep taken to 1.5 GHz, the worst of 16 samples read 40.9 dB from 0.5 to
1.5 GHz at tt and 40.8 dB at ss_hot, and 38.2 dB at the ff, 85 C, 1.14 V, wcs crossing, whose
figure from 1 to 500 MHz was 43.1 dB. Cause: the common-mode ripple that M3 and M4 put on the
outputs (design notes, section 4), which the followers' mismatch converts. Above 300 MHz
their drain and overlap capacitance to VDD adds to their output conductance, so the figure
falls by about 9 dB from 100 MHz to 1.5 GHz. Every change that made the sources larger made it
worse. The table gives the runs on copies of the tt run folder (16 samples, trim code held,
extracted core). The band column was read up to 1.34 GHz, the last sweep point inside the
window at the time.

.. table:: Attempts on the rejection from VDD at tt

   ==============================================  ==========  ============
   Change to out_buffer                            1-500 MHz   0.5-1.5 GHz
   ==============================================  ==========  ============
   none                                            46.7 dB     40.9 dB
   M3 and M4 0.8 um long at the same W/L           45.1 dB     36.7 dB
   M3 and M4 twice as wide                         42.6 dB     37.7 dB
   M3 and M4 0.3 um long at the same W/L           46.4 dB     42.2 dB
   M3 and M4 0.2 um long at the same W/L           45.8 dB     43.1 dB
   PB held to VDD by an ideal 1 nF (diagnostic)    48.0 dB     40.9 dB
   0.3 um, sinks M10 and M11, VBF                  52.8 dB     42.4 dB
   0.2 um, sinks M10 and M11, VBF                  47.6 dB     45.0 dB
   0.25 um, 112 fingers, sinks M10, M11, VBF       50.9 dB     43.6 dB
   ==============================================  ==========  ============

At the crossing the last three read 47.5 and 40.3 dB, 44.9 and 42.4 dB, and 46.5 and 41.3 dB.
A first sink network tied GC to VBN through one resistor. The ripple on GC then reached VBN
and every device biased from it, and the worst sample stayed near 49 dB at 1 MHz. Fix: M3 and
M4 0.25 um long, the sinks M10 and M11 on a gate carried by VDD, R10 and C11 between GC and
VBN, and M6 and M7 on VBF. The kept design reads 46.8 and 41.9 dB at tt in the sign-off
testbench, below the copies' 50.9 dB, because the added devices change the mismatch draws of
every cell netlisted after out_buffer. Its worst samples sat between 2 and 4 MHz (46.1 dB at
ss_cold), set by the mismatch of M3 and M4, because the kit's model draws one length error for
each instance (2 nm standard deviation, 0.8 % at 0.25 um) for all 115 fingers. Fix: M3 and M4 as
five instances of 23 fingers each, as the interdigitated layout will average them. The worst of
16 samples then reads 49.2 dB (ff_cold) from 1 to 500 MHz and 41.7 dB (tt) from 0.5 to 1.5 GHz
over the four corners, and 48.6 and 40.2 dB at the crossing.

3. Bias and supply
==================

3.1 ngspice crash in the code sweep
-----------------------------------

The dac testbench stopped with a heap error after 4 to 12 codes. Cause: writing elements of a
vector held in another plot. Fix: the TRIM sources are changed with alter and the results kept
in plain variables.

3.2 Low VDD33 rejection of the supply filter
--------------------------------------------

The filter gave 42 dB at 1 MHz. Cause: the pass device's Cgd divided against CF onto its gate,
and its output conductance added the rest. Doubling CF reached only 45 dB. Fix: an hv NMOS
cascode on the pass drains with a filtered gate, 54 to 62 dB over corners.

3.3 Pass device in triode at ss_cold
------------------------------------

With the cascode gate at 0.78 of VDD33 the pass drains sat 0.12 V above VDDC. Fix: the ratio
raised to 0.85 and the cascode widened to 240 um.

3.4 ITEST ratio moved with corner
---------------------------------

With the cascode on the pass device only, the copy's drain saw another voltage and the ratio
spread by nearly one code step. Fix: a cascode of the same density on the copy, and the ratio
is 11.00 at every corner.

3.5 Filter replica fed from a fixed current
-------------------------------------------

The filter replica took 10 uA from a fixed leg of trim_dac while the core followed the trimmed
code, so a die trimmed away from code 8 would run VDDC off VDD. Fix: a third hv PMOS on the trim
mirror's gate (one finger of five, 12.7 uA at code 8) feeds the replica directly, and the
replica width went from 6 to 7 um for the new density. VDDC less VDD is -0.8 mV at tt with
IREF 10 uA at code 8, -0.5 mV with 8.5 uA at code 15 and -0.5 mV with 11.5 uA at code 3 (filter
testbench at tt), and within 3.2 mV at every locked corner.

3.6 Trim range exhausted at the ss corners
------------------------------------------

The trim row of the project's configuration missed at ss_hot, 3.01 % on one of 16 samples, with
6 of 64 samples outside 2.5 % over the locked corners. Every miss was at code 15. Cause: at the
ss corners and their supplies the code 8 core current is 7 to 16 % below the target, and 32
base units with legs of 1 to 8 reach only 17.5 % above code 8. The replica M1R sits at 0.53 V of
Vds against 0.38 V in the core, so it does not follow the core's process shift fully. Fix: the
reference diode went from 16 to 12 units and the base from 32 to 22, so code 8 still gives 25
uA, a code step is 3.3 % and code 15 reaches 23 % above code 8. The worst error over the 64
samples is 2.23 % (trim testbench). The codes used at ss still reach 15 on some samples, so the
margin is small.

3.7 Trim error at the high end of IREF
--------------------------------------

At IREF of 11.5 uA (``make crossings`` of 2026-12-23, extracted) one of 16 samples missed the
trim row of the project's configuration, 2.58 % against 2.5 % at code 2. The nearest code leaves
up to half a step in ITEST, and the mismatch between the ITEST copy and the pass devices adds to
it at the core rail. After the servo replica and the temperature term, with the target of the
final design, the trim testbench on the crossings configuration (``signoff sim
crossings/crossings.toml trim --corner ss_iref_low,ff_iref_high,iref_high``, 2026-12-24) gives
2.08 % worst at tt with 11.5 uA, 1.82 % on the ss die at 8.5 uA (codes 12 to 15) and 2.46 % on
the ff die at 11.5 uA (codes 1 to 4). The row is met, but on the ff die with little to spare,
because there a code step is about 3.7 % of the target reading and half a step alone is 1.85 %.
With the earlier target (69.356 uA) the same ff case missed on 2 of 16 samples (3.20 % worst).
No change was made for this case.

3.8 Temperature term out of the trim range at ss_hot
----------------------------------------------------

The first temperature term (a beta multiplier on rppd giving 56 % of each DAC unit) lowered the
noise figure at ss_hot to 5.14 dB, but 7 of 16 mismatch samples at ss_hot could not be trimmed
(trim testbench). Cause: rppd at wcs lowers the generator's current on the ss die, whose diode
replica already ran 12 % low, so the code 8 current fell to -16.1 % and code 15 could not reach
the target. Fix: the servo replica (section 1.6), which brings the ss die to -8.4 % at code 8
with a share of 0.70. The trimmed codes at ss_hot are now 10 to 13 over 16 samples.

3.9 Beta multiplier moved with supply and process
-------------------------------------------------

In deep weak inversion the generator current moved 4 % over VDD of 1.14 to 1.26 V, through the
output conductance of its NMOS pair, and about 4.4 % with the MOS corner. Fix: a cascode (MNK)
on the wide device, which leaves 0.3 % over the supply range, and W/L of 1 near moderate
inversion, which leaves 1 % over tt, ss and ff.

3.10 Trimmed current spread from the temperature generator
-----------------------------------------------------------

With 2 by 2 um generator devices the code 8 current's spread at tt doubled (0.26 to 8.9 % over
16 samples against 0.7 to 4.7 % before) and the worst trimmed error reached 2.40 % of the 2.5 %
row. Cause: threshold mismatch of the small NMOS pair and PMOS mirror sets the PTAT voltage and
its copy. Fix: devices of 8 by 8 um units (four times the area), which gives 0.41 to 5.9 % at
code 8 and 2.29 % worst after trim over 64 samples at the four corners.

3.11 Trim error past its row after the buffer and core changes
--------------------------------------------------------------

In the first sign-off run with the lighter core and the rejection repair (``.ci/run`` in a
clean clone, 2026-12-24) the trim row failed at tt: 2.98 % on sample 3 against 2.5 %. The
added devices of out_buffer had changed the mismatch draws of the cells netlisted after it.
On that sample ITEST read 1.5 % high against the rail current, so the search kept code 8 where
code 9 was nearer. Over the 64 samples the rail current over ITEST spread by 0.66 % (one
standard deviation), because the sense unit MT is a single 40/2 um hv device against ten pass
units, and half a code step (1.65 %) leaves only 0.85 % for that error. Fix: every pass unit,
MT and the replica diode MR are drawn 4 um long at the same W/L (80/4 um, MR 8/4 um), four
times the area, which halves the ratio's spread. VDDC rises by about 6 mV. The trim testbench
then reads 1.61 % worst at tt, 1.38 % on the ss dice and 1.57 % at ff_cold, 16 samples each
(``signoff sim signoff/nyala_front.toml trim --corner C --samples 16``).

4. Testbenches
==============

4.1 Drive level of the compression testbench
--------------------------------------------

The first drive was 30 dB low from a dBm slip. The measurement script computes P_in from the
recorded source voltage, so the error showed at once. Fix in the testbench.

4.2 Rejection of a perfectly matched circuit
--------------------------------------------

db() of an exactly zero differential output stopped the psrr testbench on a symmetric circuit.
A 1 pV floor (240 dB) was tried first and removed, because it printed a figure where none was
measured. The rows run on mismatch samples only, where the output is never zero. Without
mismatch the testbench reads the numerical residue (near 280 dB at tt), as its comment says.

4.3 Noise contribution names with spaces
----------------------------------------

Some kit noise-source names hold spaces ("body 1/f noise"), which broke the per-device table.
Fix: names rebuilt from the onoise prefixes, with a check of the name count against the value
count.

4.4 Compression read on a fast staircase
----------------------------------------

A 1 GHz tone held for 2 us at ss_cold (code 8, the first extracted run) compressed 0.04 to 0.07
dB more than the 8 ns staircase at the same drive, which put the compression point 0.15 dB lower
(-20.97 against -20.82 dBm). Levels of 128 ns closed half of the gap, and a staircase with levels
long enough for the bias networks to settle took over 20 minutes a corner, mostly in the deeply
compressed steps. Fix: the p1db testbench keeps the fast staircase to find the point, then holds
a tone 0.5 dB below it for 2 us and 1 dB higher for 0.5 us, and interpolates between the two.
The held point lies 0.79 dB below the staircase at tt and 0.03 dB below it at ss_cold, so the
slow bias shift matters most where the compression is set by the current and not by headroom.
A 25 ps time step in place of 10 ps moved the staircase figure by 0.03 dB and is used for both
records.

4.5 Held levels past the compression point
------------------------------------------

At the crossing of VDD33 at 3.0 V, VDD at 1.26 V and 85 C (``make crossings`` of 2026-12-23,
extracted) the p1db testbench failed. Its held tones at 0.5 dB below and above the staircase's
point compressed by 1.19 and 1.55 dB, so they did not bracket 1 dB. Cause: a held tone
compresses up to 1 dB more than the staircase at the hot corners, which levels placed either
side of the staircase's point do not allow for. Fix: the held levels sit 1.5 and 0.5 dB below
the staircase's point. ``signoff sim crossings/crossings.toml p1db --corner lo33_hi12_hot``
(extracted) then gave 0.90 and 1.17 dB of compression and a compression point of -16.23 dBm,
and the same testbench at tt gave -16.56 dBm (0.80 and 1.11 dB). The next sign-off run failed at
ss_cold instead, where the held tones compress about as much as the staircase, so both new levels
stayed under 1 dB (0.80 and 0.98 dB are typical there). Second fix: the held levels sit 1.5 dB
below and 0.5 dB above the staircase's point, 2 dB apart, which covers the whole spread seen
from ss_cold to the hot crossings. The straight line between two points 2 dB apart reads the
compression point up to about 0.06 dB low, on the safe side. doc/crossings.rst still shows the
failed run, because the whole crossings run was not repeated.

4.6 Untrimmed cubic fit ended the model testbench
-------------------------------------------------

The planted fault that widens the filter replica was not caught in the first sign-off run that
held it. At ss_cold the code 8 staircase tripped the fit rule (-10.31 and -10.63 dBm from
adjacent levels), and the testbench ended without a figure, so the iip3 row was unmeasured and not
failed, although the trimmed fit gave about -17.9 dBm. Fix: a refused fit at code 8 is printed and
leaves only the untrimmed figures unmeasured. A refused fit at the trimmed code still ends the
run.

4.7 Crossing's IREF lost in the command testbenches
---------------------------------------------------

The compression testbench at the IREF crossings of ``make crossings`` (2026-12-23) chose code 8,
as at 10 uA. Cause: a command testbench composes its own deck, and the harness's ``.param iref``
came after the corner's, so ngspice kept the harness's default. Fix: measure::compose_deck
repeats the corner's parameters after the deck's own (test deck-1). The IREF crossings were not
run again.

4.8 Register co-simulation
--------------------------

Two faults were met while the whole-circuit testbench was moved onto nyala_ctrl through
d_cosim. A second analysis in the same ngspice process printed that the Icarus run could not be
reused and left the register's ports unconnected. Fix: the trim search and the code 8 record run
in one deck and the register in a second, and the runner fails on that message. An input bridge
with a band between its thresholds passed each edge as 0, X, 1, which Icarus counted as two
rising edges of sclk. Fix: the host bridge switches at half the rail with no band.

4.9 First level of the cubic fit
--------------------------------

The first fit window of the model testbench began at -40 dBm and failed the adjacency rule at
ff_cold. That level read 0.33 dB low from the settling of the staircase's first step, which the
repeated reference level does not show. Fix: the window runs from -37 to -31 dBm.

4.10 Planted wide filter replica refused, not failed
----------------------------------------------------

In the sign-off runs of 2026-12-23 and 2026-12-24 the planted fault that widens the filter
replica was not counted as caught. With the core current rising with temperature, the faulted
design trims to code 15 at the ss corners and compresses early, and the model testbench refused
its fit there (-11.12 and -10.72 dBm from the levels at -37 and -34 dBm at ss_hot, -13.72 and
-14.05 dBm from -34 and -31 dBm at ss_cold). The refusal ended the testbench with an error, which
signoff does not count as a failed row, although every level's figure at ss_cold lies below the
-12 dBm limit.

Fix: levels that disagree no longer end the testbench. It prints the largest IIP3 difference
between adjacent fit levels at the trimmed code as fit_spread_db, which the model_fit_spread row
of the project's own configuration holds to the fit's unchanged 0.25 dB bound, and the model
keeps the least-squares cubic term of the window, so iip3_dbm is printed beside it. A fit that
cannot run (a sign change of the cubic term, a level without compression, a reference that does
not repeat, unreadable data) still ends the testbench with an error, and the code 8 figures are
still left out when their levels disagree. A second fault entry on the same patch names the new
row. The model testbench was run at one corner at a time (``signoff sim signoff/nyala_front.toml
model --corner CORNER``, lna_core, lna_xcap and cm_sense extracted, 2026-12-24) on the design and
on a copy with the patch applied and the netlists rebuilt. The table below gives its figures.

.. table:: Model testbench with the planted wide filter replica

   ========  ===================  ===================  ==================  ==================
   Corner    Spread, design (dB)  Spread, fault (dB)   IIP3, design (dBm)  IIP3, fault (dBm)
   ========  ===================  ===================  ==================  ==================
   tt        0.05                 0.09                 -4.08               -5.92
   ss_hot    0.15                 0.41                 -9.85               -10.92
   ss_cold   0.06                 0.33                 -6.20               -14.14
   ff_cold   0.11                 0.13                 -2.82               -2.15
   ========  ===================  ===================  ==================  ==================

The fault now fails the model_fit_spread row at ss_hot and ss_cold and the iip3 row at ss_cold,
so both of its entries are caught in these runs. The whole sign-off run with its fault entries
was not repeated.

4.11 Filter testbench no longer stands for the macro's core rail
-----------------------------------------------------------------

With the temperature term the filter testbench (``signoff sim signoff/nyala_front.toml filter
--samples 0 --schematic``, 2026-12-24) printed VDDC 28 mV above VDD at ss_cold and 76 mV at
ss_hot, and 80 and 53 mV at tt for the two IREF ends, while the macro holds 59 to 73 mV at the
corners and moves by under 1 mV at the IREF ends (op testbench). Cause: the testbench loads VDDC
with a fixed 1.55 kohm, which does not follow the core current's temperature slope, and sets
codes 13 and 4 for the IREF ends, which are no longer the trimmed codes now that IREF sets only
30 % of the DAC unit. Fix: the testbench now loads VDDC with the extracted core, biased
by cg_replica and trim_dac, and runs the trim search at 27 C, then again at 8.5 and 11.5 uA. It
read VDDC 59 to 73 mV above VDD at the four corners and moved by under 1 mV at the IREF ends
(``signoff sim signoff/nyala_front.toml filter --corner C``, 2026-12-24, doc/design.rst section
6), in line with the op testbench.

4.12 Cubic fit at ff_cold after the lighter core
------------------------------------------------

The same sign-off run ended the model testbench at ff_cold with a fit error: the reference's
repeat moved the gain by 1.2e-5, more than 5 % of the smallest compression in the window
(2.3e-4 at -37 dBm). Cause: the lighter core is more linear at ff_cold (IIP3 near -0.5 dBm), so
its -37 dBm level compresses barely above the settling of the transient, which raises the gain
by about 2e-6 a nanosecond with a time constant near 25 ns. A warm-up of 96 ns ahead of the
staircase, tried on a copy of the run folder, cut the repeat to 2.8e-6, but the level steps
still moved the -37 dBm figure by about 3e-5 and the window's levels then disagreed by 0.58
dB. A tighter relative tolerance (1e-5) left the repeat at 1.0e-5. Fix: the fit window starts at
the fourth level as before but moves up a level while a level compresses by less than 4e-4
(``model::fit_window``), which only ff_cold does (-34 to -28 dBm there). The floor rule and the
agreement bound are unchanged. The model testbench then reads IIP3 -0.64 dBm and a spread of
0.19 dB at ff_cold, and -10.29 dBm and 0.12 dB at ss_hot, where the window stays at -37 to -31
dBm (``signoff sim signoff/nyala_front.toml model --corner C``).

5. Gain step
============

5.1 Off-state load of the first switch
--------------------------------------

The first cut of gain_step had a 40 um lv PMOS at the shunt's midpoint. In the high-gain mode
it cost 0.58 dB of gain at 1.5 GHz at tt and raised the tilt from 5.82 to 6.40 dB (copy of the ac
run folder with the switch removed). Cause: the switch's junction and overlap capacitance sat
on COP and CON in series with the shunt caps, and an lv PMOS at 0.77 V needs that width for a
low on-resistance. Fix: an sg13_hv_nmos of 10 um at each output with its gate driven to VDD33,
which hides the caps and resistors in the high-gain mode and costs 0.15 dB (doc/design.rst
section 9).

5.2 Low-gain S11 at ss_cold
---------------------------

With the shunt alone S11 in the low-gain mode was -9.58 dB at ss_cold with the first cut and
-10.89 dB with the output switches. Cause: the lighter load raises the input conductance through
M1's output conductance. Fix: a 2 kohm resistor switched across TP and TN lowers the active
boost in the low-gain mode. S11 then reads -11.91 dB at ss_cold.

5.3 Floating shunt in the high-gain mode
----------------------------------------

With the output switches open, the shunt's midpoint and plates had no DC path. The operating
point failed and ngspice fell back to a transient one, in which VDDC collapsed to 1.14 V and the
trim picked code 10. Fix: a 0.3 um NMOS holds the midpoint at VSS in the high-gain mode.

5.4 GSTEP floating in the whole-circuit testbench
-------------------------------------------------

With the register driving the TRIM pins, the harness no longer drove GSTEP, which floated at
0.665 V and left the shunt half on. The tone gain read 10.96 dB at tt. Fix: nyala_ctrl's
gain_step bit drives GSTEP through the co-simulation, and the testbench fails unless GSTEP holds
the written bit at the end of the record.

5.5 Tone stepped over in the mode-change testbench
--------------------------------------------------

A sine source's delay sets no breakpoint, so one 100 ns time step passed over a 60 ns tone
window and the fit of the fundamental returned a plausible number from two samples (a false
reset difference of 4.65 dB). Fix: a PWL marker source at the tone's start forces the steps,
and ``measure::period_series`` refuses a period with fewer than four samples.
``measure::fundamental``, which the other testbenches use with forced fine steps, has no such
check yet.

5.6 Low-gain pole fit at ss_hot
-------------------------------

With the output switches, the model testbench stopped at ss_hot: the two-pole fit of the
low-gain ac record (100 MHz, 1 GHz, 2 GHz) found a negative quadratic term, so no pair of real
poles. Cause: the switches' on-resistance, about 290 ohm at ss_hot, is not bypassed by the shunt
caps, so the low-gain response has a zero above the band and falls more slowly than one pole
above 1 GHz. On copies of the ac run folders, CSP and CSN of 14 um gave a real pair at tt and
ss_hot but left the step at 6.09 dB at ss_hot, and 18 or 20 um made the fit worse, so the cell
was left as it is. Fix: where the quadratic term is not positive, ``model::fit_poles`` takes one
pole through the 100 MHz and 1 GHz points, refuses it if it misses the 2 GHz point by more than
0.5 dB, and puts the second pole at 1e15 Hz, where its section passes the signal unchanged. On
the ss_hot ac record of the low-gain mode that one pole (780 MHz) stays within 0.12 dB of the
transistors from 50 MHz to 2 GHz (copy of the ac run folder, read at 50 MHz, 500 MHz, 1.5 GHz,
1.7 GHz and 2 GHz). The model testbench at ss_hot then reads a low-gain gain error of 4e-5 dB at
1 GHz, IIP3 -10.18 dBm and a fit spread of 0.12 dB (``signoff sim signoff/nyala_front.toml model
--corner ss_hot``). tests/model.test plants a pole with a zero far above it, which takes the
one-pole fit, and one with the zero near the pole, which is refused.

5.7 Band rejection from VDD missed after the cell was added
------------------------------------------------------------

The CI run of the first gain-step commit missed the rejection from VDD from 0.5 to 1.5 GHz:
39.26 dB at ss_hot sample 11, three of 64 samples under 40 dB, against 44.7 dB worst before. The
same figure came back from ``signoff sim signoff/nyala_front.toml psrr --corner ss_hot``. On
copies of that sample's run folder, feeding the cell's VDD pin from a clean source left 39.28 dB,
removing the cell gave 52.82 dB, moving it after cm_ota in the netlist gave 53.05 dB, and
putting only out_buffer ahead of it gave 52.85 dB. Cause: ngspice draws the mismatch of each
instance in netlist order, so the cell's devices gave out_buffer a new draw, and on that draw
the buffer converted the VDD ripple that its current sources feed into the outputs. The cell's
own share is about 0.2 dB. The buffer's followers M1 and M2 were single instances of 84 fingers,
each with one draw of the kit's length error (2 nm at 0.13 um), where the interdigitated layout
averages it over the fingers. Fix: M1 and M2 as four instances of 21 fingers each, as M3 and M4
already were. Over 64 samples the band figure then reads 45.01 dB worst (ss_hot) and the 1 to
500 MHz figure 48.91 dB worst (ss_cold); at ss_hot the lower quartile of the band figure rose
from 45.5 to 49.3 dB and its median from 50.3 to 52.9 dB (``signoff sim
signoff/nyala_front.toml psrr``, extracted, 16 samples a corner).

5.8 Low-gain cubic fit at ff_cold
---------------------------------

The model testbench stopped at ff_cold in the CI run of the gain-step work: no three levels of
the low-gain staircase from -37 dBm on compressed by 4e-4. Cause: at ff_cold the low-gain mode's
gain rises by up to 2e-4 from -37 to -28 dBm and only compresses above -25 dBm (1.2e-3 at -22
dBm), so its cubic term is small and changes sign within the staircase. The low-gain deck also
ran a code 8 staircase that nothing read, because its ``if $model_mode = low`` compared a word,
which ngspice's ``if`` does not do. Fix: the test reads the mode's number (``model_gstep``), the
low-gain staircase has a ninth level at -22 dBm, and where no window of three levels compresses
enough, the low-gain cubic term comes from the top level alone, with the fit spread not
measured; a top level that does not compress still fails. The model testbench at ff_cold then
reads a low-gain gain error of 7e-4 dB and a3 of -1.28 /V^2 (``signoff sim
signoff/nyala_front.toml model --corner ff_cold``).

5.9 CI time with the gain-step testbenches
------------------------------------------

With the low-gain compression as a testbench of its own and the mode-change testbench, CI took
43 minutes (41 minutes in a clean clone here). Causes: both testbenches' rows are the project's own, so signoff started them after
every testbench of the specification's rows, and the low-gain held tones, about 11 minutes of
one process each, then ran last; and every trimmed run swept all 16 codes at 27 C, about 20 s of
a 32 s rejection sample. Fixes: the low-gain decks run beside the high-gain ones in the
compression testbench at ss_hot and ss_cold, the high-gain 100 MHz staircase moved to ``make
records``, and the trim search reads code 0 and then bisects the other codes, in seven
operating points in place of 16. It chose the same code as the sweep on all 64 samples of the
psrr testbench, whose figures did not move (``signoff sim signoff/nyala_front.toml psrr`` before,
sign-off run after). A longer step
for the held tones (50 ps), a looser relative tolerance (1e-3) and the KLU solver were tried on
a held deck shortened to 0.4 us, one at a time: they saved 13 %, 8 % and 4 % of its time, the
50 ps step moved its gain by 0.18 dB, and KLU gave the same record to six digits. None was
kept. With the fixes CI took 39.2 minutes in a clean clone (spec 29.7 minutes, faults 8.5
minutes), so the 30-minute aim is not met and stands in signoff/pending. Under full load each
held deck used 15 to 18 minutes of CPU against 11 alone, so the machine gives less than eight
cores' worth; the faults judged by the model testbench run its four corners one after another.
Left to try: the model testbench's code 8 staircase as a third parallel deck, and a shorter low
level in the held deck, whose compression still drifts by 0.01 to 0.03 dB between 1.5 and 2 us
(held records of the sign-off run), which needs its own study.

5.10 Low-gain staircase at ff_cold too short (open)
---------------------------------------------------

``make records`` of 2026-12-24 stopped at ff_cold: the low-gain 1 GHz staircase, -35 to -12
dBm, compressed by 0.59 dB at its top step, so the run held no tones and printed no figures
there. Cause: the low-gain mode at ff_cold compresses above -12 dBm at 1 GHz, beyond the
staircase that places the held tones. The 100 MHz staircases of that run were read from their
records with ``measure::stepped_compression`` (-17.56 dBm in high gain, -14.47 dBm in low gain).
Not fixed: a low-gain staircase that starts a few dB higher in the records testbench would hold
the tones there. The rows are not affected, because CI runs the low-gain compression at ss_hot
and ss_cold only.
