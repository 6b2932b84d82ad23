# Wafer-sort trim

The trim code of each die is chosen at wafer sort by trim/trim_select.tcl. The tester holds the
ITEST pin at VDD33 at 27 C, applies IREF of 10 uA, reads the ITEST current at each of the 16 trim
codes and passes the readings to the script, which prints the code to be stored in the trim
register. The code is then held over temperature.

## 1. Running the script

The script is run with the target reading and the readings file:

```
tclsh trim/trim_select.tcl -target TARGET readings.txt
```

TARGET is the ITEST reading in amperes of a typical die at 27 C and code 8, without mismatch. Its
value is given once, as itest_target in benches/trim_target.sp, together with the run that made
it. The trim testbench
reads it from that file through ngspice and passes it to the script in the same way.

## 2. Readings file

The file holds one line for each code, in any order, as in the example below.

```
# die 14, 27 C
0    54.19e-6
1    56.16e-6
...
15   81.96e-6
```

The fields of a line are listed in the table below.

| Field | Content |
|---|---|
| 1 | trim code, a decimal integer from 0 to 15 |
| 2 | ITEST reading in amperes, a positive number |

Fields are separated by blanks. Text from a # to the end of a line is a comment, and blank lines
are skipped.

## 3. Selection rule

The code whose reading lies nearest the target is chosen. A higher code must be nearer by more
than a millionth of the gap to win, so a tie goes to the lower code. The row testbenches apply the
same rule in benches/trim_search.ctl. The readings may rise or fall with the code.

The trim range runs from the lowest reading to the highest, widened at each end by half a mean
step, where the mean step is the span of the readings divided by 15. A target outside this range
means that no code brings the die within half a step, and the die is rejected.

The readings follow the core current with temperature, 0.30 % per kelvin near 27 C at tt and
code 8 (power testbench at 24, 27 and 30 C). A chuck 3 K off 27 C moves every reading by about
0.9 %, a quarter of a code step, so the chuck must be held within 1 K of 27 C for the error to
stay under a tenth of a step.

## 4. Errors

The script prints nothing on stdout and exits with status 1, with a message on stderr, in each of
the cases below:

- a code is missing, appears twice or lies outside 0 to 15;
- a line does not hold exactly two fields;
- a reading or the target is not a positive number;
- every reading is the same;
- the target lies outside the trim range.

Wrong arguments print the usage text, also with status 1.

## 5. Tests and testbench

tests/trim.test runs the script on the inputs in tests/cases/trim_*.txt, including ties, readings
that fall with the code and each error above. The trim testbench (benches/trim_run.tcl, bench trim
of signoff/nyala_front.toml) simulates the 16 readings of each corner and mismatch sample in one
ngspice session, writes them as itest_readings.txt in this format, runs this script on them, sets
the chosen code in the same session and measures the core rail current.
