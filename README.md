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
A 4-bit trim DAC sets the core current at 27 C through a servo replica of one core half, and a
temperature term in the DAC makes the current rise about 15 % from 27 to 85 C, so the noise
figure holds at the hot corners. AC-coupled PMOS source followers with a common-mode loop drive
the mixer input. The trim code is held by nyala_ctrl, a
serial register taken through the kit's stock OpenROAD flow, and chosen at wafer sort by a Tcl
script. The register's gain-step bit drives GSTEP: in the low-gain mode a switched R parallel C
shunt loads the core outputs and takes about 7.5 dB off the gain, flat over the band, for strong
signals low in the band. A real-number SystemVerilog model of both modes stands for the macro in
chip simulations. The datasheet is doc/datasheet.rst.

## 1. Block diagram

The blocks and their connections are shown below.

```
 VDD33 --> supply_filter ------------------------------> VDDC (core rail)
             | ITEST (1/11 of the core rail current)
 IREF ---> trim_dac <-- TRIM3..TRIM0 <-- nyala_ctrl <-- serial host
             | IBR (IREF share plus temperature term, hv PMOS mirror on VDD33)
             +--> cg_replica --VB1--> lna_core <--> lna_xcap (CC, CAC)
 INP/INN ----------------------------> lna_core --COP/CON--> out_buffer --> OUTP/OUTN
                                         | COP/CON, TP/TN
 nyala_ctrl --GSTEP---------------> gain_step (switched shunt, resistor across TP/TN)
                                         VCMFB from cm_ota <-- cm_sense <-- OUTP/OUTN
```

| Cell | Function | Source |
|---|---|---|
| lna_core | M1, M2, R1, RT and the gate bias resistors of both halves | xschem/lna_core.sch, layout/lna_core.tcl |
| lna_xcap | the four cross-coupled boost capacitors (CC, CAC) | xschem/lna_xcap.sch, layout/lna_xcap.tcl |
| cg_replica | 1/8 servo replica of one core half with R1, drives VB1 through a follower | xschem/cg_replica.sch |
| trim_dac | IREF input and beta-multiplier temperature term, 22 base units plus binary legs, hv output mirrors, VBN and IFR | xschem/trim_dac.sch |
| supply_filter | hv NMOS capacitance multiplier from VDD33, replica-set gate, ITEST sense copy | xschem/supply_filter.sch |
| out_buffer | AC-coupled PMOS followers with their current sources and bias shifter | xschem/out_buffer.sch |
| gain_step | low-gain mode: hv NMOS switches from COP and CON into an R parallel C shunt, level shifter to VDD33, switched resistor across TP and TN | xschem/gain_step.sch |
| cm_sense | rppd averaging divider on OUTP/OUTN and reference divider on VDD | xschem/cm_sense.sch, layout/cm_sense.tcl |
| cm_ota | five-transistor OTA driving VCMFB | xschem/cm_ota.sch |
| nyala_front | hand-written assembly | spice/nyala_front.spice |
| nyala_ctrl | serial trim and gain-step register, reset to code 8 and high gain | rtl/nyala_ctrl.sv, flow/ |
| model | real-number model of the macro in both modes | model/nyala_front_model.sv |
| trim script | wafer-sort code selection | trim/trim_select.tcl, trim/README.md |

## 2. Ports

The macro has the ports below.

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD33 | supply | 3.0 to 3.6 V | supply filter, hv mirrors |
| VDD | supply | 1.14 to 1.26 V | other blocks, sets VDDC |
| VSS | ground | 0 V | ground and substrate |
| INP, INN | input | self-biased near 0.47 V | 100-ohm differential RF input, DC coupled |
| OUTP, OUTN | output | 0.85 V common mode (tt) | mixer input, 1 kohm and 200 fF per side |
| IREF | input | 10 uA +-15 % pushed in from a source on VDD | reference current, 30 % of the core current at 27 C, pin at 0.32 V (tt) |
| TRIM3..TRIM0 | input | 0 / VDD | trim code, 8 untrimmed, a step of 3.3 % of the code 8 current |
| GSTEP | input | 0 / VDD | gain-step mode from nyala_ctrl: low for high gain, high for the low-gain mode |
| ITEST | output | held at VDD33 | sense copy of the core rail current |

## 3. Results

The table below gives every row of the specification, and the project's own rows, at tt and at
its worst locked corner, trimmed and at code 8. It comes from the sign-off run of `.ci/run`
(`make test`) in a clean clone on 2026-12-24, with lna_core, lna_xcap and cm_sense extracted
from their layouts and the other cells from their schematics. The IIP3 and model rows come from
the real-number model fitted to those netlists at each corner. `make sim` prints the rows of the
transistor benches at tt alone. The code 8 compression point is read on the staircase and the
trimmed one on held tones (doc/design.rst, section 4).

| Row | Limit | tt | Worst, trimmed | Worst, code 8 | Unit |
|---|---|---|---|---|---|
| gain, least from 54 MHz to 1.5 GHz | at least 11 | 15.50 | 14.78 (ff_cold) | 15.37 (ff_cold) | dB |
| S11, greatest from 54 MHz to 1.5 GHz | at most -10 | -14.21 | -11.99 (ss_cold) | -13.45 (ff_cold) | dB |
| noise figure at 1 GHz | at most 5 | 4.62 | 4.87 (ss_hot) | 5.11 (ss_hot) | dB |
| input 1 dB compression at 1 GHz | at least -22 | -17.10 | -21.18 (ss_hot) | -19.01 (ss_hot) | dBm |
| IIP3, 1.00 and 1.02 GHz (model) | at least -12 | -4.53 | -10.17 (ss_hot) | -7.39 (ss_hot) | dBm |
| model's gain at 1 GHz less the transistors' | at most 0.5 | 0.0005 | 0.0006 (ff_cold) | | dB |
| rejection from VDD33, worst of 16 samples | at least 40 | 75.7 | 71.9 (ss_hot) | 73.4 (ss_hot) | dB |
| rejection from VDD, worst of 16 samples | at least 40 | 52.5 | 48.9 (ss_cold) | 49.3 (ss_cold) | dB |
| power from both rails | at most 20 | 9.38 | | | mW |
| whole circuit, gain of a 1 GHz tone, code written through nyala_ctrl | at least 11 | 18.06 | 17.18 (ff_cold) | 17.73 (ff_cold) | dB |
| common-mode loop phase margin | at least 45 | 63.7 | 54.9 (ss_cold) | 54.9 (ss_cold) | deg |
| start-up settling, core current within 2 % | at most 100 | 40.5 | 58.9 (ss_cold) | 59.3 (ss_cold) | us |
| nyala_ctrl testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | |
| nyala_ctrl stock flow: routing violations | 0 | 0 | | | |
| nyala_ctrl setup and hold slack, slow corner, 5 % derate | at least 0 | 23.13, 1.026 | | | ns |
| nyala_ctrl setup and hold slack, fast corner, 5 % derate | at least 0 | 23.96, 0.146 | | | ns |
| replica servo loop phase margin (own row) | at least 45 | 67.2 | 63.3 (ff_cold) | 61.4 (ff_cold) | deg |
| core current from target after trim, 16 samples (own row) | at most 2.5 | 1.69 | 2.18 (ss_hot, ss_cold) | 18.5 (ff_cold) | % |
| spread of the model's cubic fit (own row) | at most 0.25 | 0.11 | 0.19 (ff_cold) | 0.15 (ss_cold) | dB |
| rejection from VDD, 1 to 500 MHz, 16 samples (own row) | at least 46 | 52.5 | 48.9 (ss_cold) | | dB |
| rejection from VDD, 0.5 to 1.5 GHz, 16 samples (own row) | at least 40 | 46.2 | 45.0 (ss_hot) | | dB |
| gain, least from 54 MHz to 1.7 GHz (own row) | at least 11 | 14.45 | 13.80 (ff_cold) | | dB |
| S11, greatest from 54 MHz to 1.7 GHz (own row) | at most -10 | -14.21 | -11.99 (ss_cold) | | dB |
| low-gain mode: step at 1 GHz, high-gain gain less low-gain gain (own row) | 6 to 10 | 7.53 | 6.62 (ss_hot), 8.21 (ff_cold) | | dB |
| low-gain mode: step flatness, 54 MHz to 1.7 GHz against 1 GHz (own row) | within 1.5 | 0.38 | 0.71 (ss_cold) | | dB |
| low-gain mode: S11, greatest from 54 MHz to 1.7 GHz (own row) | at most -10 | -14.13 | -11.91 (ss_cold) | | dB |
| low-gain mode: input 1 dB compression at 1 GHz, held tones (own row, ss_hot and ss_cold) | at least -20 | | -17.82 (ss_hot) | | dBm |
| low-gain mode: input 1 dB compression at 100 MHz, held tones (own row, ss_hot and ss_cold) | at least -20 | | -19.38 (ss_hot) | | dBm |
| low-gain mode: model's gain at 1 GHz less the transistors' (own row) | at most 0.5 | 0.0006 | 0.0007 (ff_cold) | | dB |
| mode change through nyala_ctrl during a 1 GHz tone, settling (own row, ss_hot and ss_cold) | at most 1 | | 0.032 (ss_hot) | | us |
| power-up with the low-gain bit written after the ramp, settling (own row, ss_hot and ss_cold) | at most 100 | | 59.0 (ss_cold) | | us |
| power-up into the low-gain mode against a mode change, tone gain (own row, ss_hot and ss_cold) | at most 0.1 | | 0.004 (ss_cold) | | dB |
| reset of nyala_ctrl in the low-gain mode against a plain power-up: output common mode, ITEST, tone gain (own rows, ss_hot and ss_cold) | at most 1, 0.2, 0.05 | | 0.00002 (ss_hot), 0.006 (ss_cold), 0.0003 (ss_cold) | | mV, %, dB |
| stretch: noise figure at tt | at most 3.5 | 4.62 (missed) | | | dB |
| stretch: S11 at tt | at most -12 | -14.21 | | | dB |

The run ends in SIGNOFF PASS: every row is met at its corners and the five planted faults are
caught. It took 39.2 minutes, over the 30-minute aim (doc/failures.rst, section 5.9). The rows of
the held tones and the mode change in the low-gain mode stand at ss_hot and ss_cold, where the
input side limits compression; `make records` gives tt and ff_cold (table below).
signoff/pending still lists items under the project's own keys: the CI time, the noise figure
at the hot crossings of the specification's ranges (5.11 to 5.13 dB against 5 dB), the
crossings run that was not repeated, a tool finding, the stretch noise figure and the cells not
drawn yet. The drawn cells each have a configuration of their own (signoff/lna_core.toml,
lna_xcap.toml, cm_sense.toml), which checks DRC, LVS and extraction and holds one row on the cell
alone. The block testbenches (op, dac, filter, buffer, cmblock), the two-tone testbench and the
records testbench carry no row, so `signoff run` leaves them out and they are run with `signoff
sim`.

The testbenches also print records over the band, which carry no limit. The table gives them
from the same run, trimmed, except the rows marked (records), which come from `make records` of
2026-12-24 at every corner or at tt and ff_cold.

| Record | tt | ss_hot | ss_cold | ff_cold | Unit |
|---|---|---|---|---|---|
| gain at 54 MHz | 21.45 | 22.34 | 22.88 | 20.12 | dB |
| gain at 1.5 GHz | 15.50 | 15.77 | 16.16 | 14.78 | dB |
| tilt, gain at 54 MHz less gain at 1.5 GHz | 5.95 | 6.57 | 6.73 | 5.34 | dB |
| noise figure at 54 MHz | 5.01 | 5.11 | 3.69 | 4.91 | dB |
| noise figure at 1.5 GHz | 5.37 | 5.63 | 4.33 | 5.04 | dB |
| noise figure at 1.7 GHz | 5.74 | 6.00 | 4.67 | 5.40 | dB |
| input 1 dB compression of a 100 MHz tone, staircase (records) | -19.08 | -23.80 | -22.34 | -17.56 | dBm |
| low-gain mode: gain at 1 GHz | 10.59 | 11.96 | 10.97 | 8.99 | dB |
| low-gain mode: noise figure at 1 GHz | 6.68 | 6.56 | 5.54 | 6.66 | dB |
| low-gain mode: input 1 dB compression at 1 GHz, held tones (tt and ff_cold records) | -14.57 | -17.82 | -17.13 | above -12 | dBm |
| low-gain mode: input 1 dB compression at 100 MHz, held tones (tt and ff_cold records) | -15.94 | -19.38 | -18.64 | -14.47 (staircase) | dBm |
| mode change, settling (tt and ff_cold records) | 0.030 | 0.032 | 0.030 | 0.029 | us |

At ff_cold the low-gain 1 GHz staircase of `make records` compressed by 0.59 dB at its top step
(-12 dBm), so that run held no tones and printed no figures there; its 100 MHz staircases were
read from the run's records with the testbench's own procedure (datasheet section 5).

The datasheet, doc/datasheet.rst, gives these figures with the pins, the trim procedure, the
register and the model.

## 4. Use

Two commands set up and run everything on a machine of this project's kind (Debian with
ngspice, xschem, Magic, Netgen and KLayout, and the IHP SG13G2 kit under PDK_ROOT):

```
make sim        # the main job: netlists and layouts from source, then the rows at tt
.ci/run         # installs what it uses and runs the tests (make test)
```

`make test` builds every netlist and layout from source, runs the Tcl unit tests, runs `signoff
run` on every configuration in signoff/ and prints signoff/pending. Through `.ci/run` in a clean
clone with an empty HOME it took 39.2 minutes on 8 cores on 2026-12-24, over the 30-minute aim
(signoff/pending ci-time). The held tones of the p1db testbench, 11 to 18 minutes a corner in one
ngspice thread, and the two planted faults judged by the model testbench set that time. Seven
more targets stay outside CI. `make records` runs the low-gain compression and the high-gain
100 MHz staircase at every corner, and the mode change at tt and ff_cold (about 35 minutes on 8
cores). `make pair-caps` prints the extracted wiring capacitance of each pair of
lna_core's nets. `make crossings` runs each block's testbenches at the crossings of the
specification's ranges, writes doc/crossings.rst and exits non-zero when a row misses there.
`make pictures` writes the layout pictures in doc/img from the GDS. `make twotone` runs two
tones on the transistors and on the model at tt, ss_hot and ss_cold, writes
doc/model_compare.rst and leaves the model's two-tone and multitone spectra in build/model.
`make frontier` sweeps M1's width and R1 on the extracted drawn cells, each point trimmed, and
writes doc/frontier.rst (80 minutes with two ngspice processes). `make plots` draws the
datasheet curves in doc/img from a run's own output (PLOTS_RUN, by default
build/signoff/nyala_front) and needs gnuplot.

The project needs `signoff`, the project's sign-off tool, installed on the machine. It judges
every row of the specification at every corner. Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## 5. Documents

- doc/datasheet.rst: the datasheet.
- doc/design.rst: operating point, per-term noise table and block figures.
- doc/design_review.rst: the review findings and the run that covers each one.
- doc/failures.rst: design failures met, with cause and fix.
- doc/frontier.rst: the core output frontier over M1 width and R1 (extracted drawn cells).
- doc/model_compare.rst: two-tone IIP3 of the transistors against the model (generated by
  `make twotone`).
- doc/crossings.rst: the figures at the crossings of the ranges (generated by `make crossings`).
- doc/img: pictures of the drawn cells (generated by `make pictures`) and the datasheet curves
  (generated by `make plots`).
- trim/README.md: the wafer-sort trim procedure and its readings file.
