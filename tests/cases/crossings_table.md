| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential voltage gain \| least from 54 MHz to 1.5 GHz | at least 11 | 15.26 | dB | iref_low | 15.26 | 15.26 | met on the schematic |
| core rail current from target at 27 C | at most 2.5 | 3.8157 | % | iref_low sample 2 | 0.0625 | 3.8157 | missed on the schematic |
| stretch: S11 at typical | at most -12 | -11.5 | dB | iref_low | -11.5 | -11.5 | missed on the schematic (stretch) |
| trim code chosen at 27 C | no limit | 15 |  | iref_low | 15 | 15 | measured on the schematic (stretch) |
| trim_dac: replica bias current at code 8 | no limit |  | uA |  |  |  | not measured (stretch) |
