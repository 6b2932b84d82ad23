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

1.3 Noise figure at ss_hot (open)
---------------------------------

The nf row misses at ss_hot. The attempts so far are listed below, each measured with the
noise testbench.

.. table:: Attempts on the nf row at ss_hot

   =========  ================================================  ========  ==========
   Attempt    Change                                            NF tt     NF ss_hot
   =========  ================================================  ========  ==========
   1          Ic 0.25 mA, M2 24 um (core alone)                 6.9 dB    not run
   2          Ic 0.38 mA, M2 192 um, CC 1.9 pF (core alone)     4.15 dB   4.80 dB
   3          attempt 2 with the real buffer and bias blocks    4.89 dB   5.64 dB
   4          attempt 3 with 60 ohm rppd source degeneration    4.66 dB   5.46 dB
              on the buffer current sources
   =========  ================================================  ========  ==========

Attempt 4 was dropped. The 96 mV across the degeneration took the current sources close to
triode, so HD3 of the buffer fell from -42 to -33 dBc, P1dB at ss_cold fell to -22.06 dBm and
the worst VDD rejection to 36.8 dB.

The buffer's PMOS current sources add 14 % of the output noise, and the booster and RT half.
A higher core current lowers the noise but moves the input match and the room below the core
output, which sets the compression at ss_cold. The trade is swept by ``make frontier``
(doc/frontier.rst, 40 points over the trim code, RT and R1). No point of the sweep meets both
rows: the lowest noise figure at ss_hot is 5.32 dB, at a P1dB of -25.15 dBm at ss_cold, and the
best point that keeps P1dB is 5.50 dB (code 15, RT 600 ohm, R1 750 ohm). The design point (code
8, RT 600 ohm, R1 950 ohm) gives 5.64 dB and -21.52 dBm, within 0.14 dB of that point, so it
was kept. Meeting the nf row needs a change of topology or of the buffer's current sources.

1.4 Compression at ss_cold
--------------------------

With the supply filter's replica sized for 0.5 mA, VDDC sat 44 mV below VDD at the core's real
0.76 mA, and P1dB at ss_cold was -22.5 dBm. Cause: the replica ran at a lower current density
than the pass devices. Fix: replica width from 9 um to 6 um, so VDDC is within 10 mV of VDD at
every corner and P1dB at ss_cold is -21.5 dBm. The margin is 0.5 dB.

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
