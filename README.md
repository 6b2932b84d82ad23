# nyala-front

nyala-front is an inductorless, differential, wideband low-noise amplifier hard macro on IHP
SG13G2 for a cognitive-radio receiver that shares its die with a DSP. It covers 54 MHz to
1.5 GHz with no on-chip coil. The core is a differential common-gate NMOS stage whose input
conductance is boosted two ways, following section 3 of "An Inductorless Differential LNA with
Active and Passive Gm-Enhancement for Cognitive Radio" (translated title):

- a stacked PMOS common-source stage (M2, with its resistor RT) reuses the core current and
  drives the opposite half's M1 gate through a cross-coupled cap_cmim (active boost);
- the input drives the opposite half's M2 gate through a second cross-coupled cap_cmim
  (passive boost).

The core runs from a 1.2 V rail (VDDC) that a capacitance multiplier makes from the 3.3 V rail.
A 4-bit trim DAC sets the core current through a diode replica, and AC-coupled PMOS source
followers with a common-mode loop drive the mixer input.

## 1. Block diagram

The blocks and their connections are shown below.

```
 VDD33 --> supply_filter ------------------------------> VDDC (core rail)
             | ITEST (1/11 of the core rail current)
 IREF ---> trim_dac <-- TRIM3..TRIM0
             | IBR (hv PMOS mirror on VDD33)
             +--> cg_replica --VB1--> lna_core <--> lna_xcap (CC, CAC)
 INP/INN ----------------------------> lna_core --COP/CON--> out_buffer --> OUTP/OUTN
                                         VCMFB from cm_ota <-- cm_sense <-- OUTP/OUTN
```

| Cell | Function | Source |
|---|---|---|
| lna_core | M1, M2, R1, RT and the gate bias resistors of both halves | xschem/lna_core.sch |
| lna_xcap | the four cross-coupled boost capacitors (CC, CAC) | xschem/lna_xcap.sch |
| cg_replica | 1/16 diode replica of one core half, makes VB1 | xschem/cg_replica.sch |
| trim_dac | IREF input, 32 base units plus binary legs, hv output mirror, VBN and IFR | xschem/trim_dac.sch |
| supply_filter | hv NMOS capacitance multiplier from VDD33, replica-set gate, ITEST sense copy | xschem/supply_filter.sch |
| out_buffer | AC-coupled PMOS followers with their current sources and bias shifter | xschem/out_buffer.sch |
| cm_sense | rppd averaging divider on OUTP/OUTN and reference divider on VDD | xschem/cm_sense.sch |
| cm_ota | five-transistor OTA driving VCMFB | xschem/cm_ota.sch |
| nyala_front | hand-written assembly | spice/nyala_front.spice |

## 2. Ports

The macro has the ports below.

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD33 | supply | 3.0 to 3.6 V | supply filter, hv mirrors |
| VDD | supply | 1.14 to 1.26 V | other blocks, sets VDDC |
| VSS | ground | 0 V | ground and substrate |
| INP, INN | input | self-biased near 0.47 V | 100-ohm differential RF input, DC coupled |
| OUTP, OUTN | output | 0.86 V common mode | mixer input, 1 kohm and 200 fF per side |
| IREF | input | 10 uA pushed in, pin at 0.40 V (tt) | reference current |
| TRIM3..TRIM0 | input | 0 / VDD | trim code, 8 untrimmed |
| ITEST | output | held at VDD33 | sense copy of the core rail current |

## 3. Results at the typical corner

The table below is made by `make sim` (every row testbench once at tt through
`signoff sim`, psrr with its 16 mismatch samples). Every figure comes from the schematic
netlists, untrimmed at code 8, in the run of 2026-12-23.

| Row | Limit | tt | Unit |
|---|---|---|---|
| gain, least from 54 MHz to 1.5 GHz | at least 11 | 15.45 | dB |
| S11, greatest from 54 MHz to 1.5 GHz | at most -10 | -15.33 | dB |
| noise figure at 1 GHz | at most 5 | 4.85 | dB |
| input 1 dB compression at 1 GHz | at least -22 | -17.22 | dBm |
| rejection from VDD33, worst of 16 samples | at least 40 | 71.3 | dB |
| rejection from VDD, worst of 16 samples | at least 40 | 42.6 | dB |
| power from both rails | at most 20 | 7.43 | mW |
| whole circuit, gain of a 1 GHz tone | at least 11 | 17.99 | dB |
| common-mode loop phase margin | at least 45 | 65.2 | deg |
| start-up settling | at most 100 | 38.7 | us |
| stretch: noise figure at tt | at most 3.5 | 4.85 (missed) | dB |
| stretch: S11 at tt | at most -12 | -15.33 | dB |

The rows that are not met at every corner, and every part not built yet, are listed in
signoff/pending. The noise figure misses at ss_hot (5.64 dB against 5 dB), while the input
compression at ss_cold holds with 0.5 dB to spare (-21.5 dBm). This is the conflict that the
design plan names as its principal risk, and doc/failures.rst and doc/frontier.rst record the
attempts and the sweep. The model, the trim search, the logic, the layout and the planted faults
are not built yet. The block testbenches (op, dac, filter, buffer, cmblock) carry no row, so
`signoff run` leaves them out and they are run with `signoff sim`.

## 4. Use

Two commands set up and run everything on a machine of this project's kind (Debian with the
EDA tools and the IHP SG13G2 kit under PDK_ROOT):

```
make sim        # the main job: netlists from source, then the results table at tt
.ci/run         # installs what it uses and runs the tests (make test)
```

`make test` builds every netlist from source, runs the Tcl unit tests, runs `signoff run` on
every configuration in signoff/ and prints signoff/pending. `make frontier` (outside CI) sweeps
the core current and RT and writes doc/frontier.rst.

The project needs `signoff`, the project's sign-off tool, installed on the machine. It judges
every row of the specification at every corner. Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## 5. Documents

- doc/design.rst: operating point, per-term noise table and block figures.
- doc/design_review.rst: the review findings and the run that covers each one.
- doc/failures.rst: design failures met, with cause and fix.
- doc/frontier.rst: the noise and compression frontier sweep.
