# ============================================================================
# model.test  tests of the model fit and tone arithmetic
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches model_fit.tcl]

configure -tmpdir [file join $root build tests]
file mkdir [temporaryDirectory]

# ---------------------------------------------------------------- helpers --

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# Staircase of 1 GHz tones into a memoryless amplifier, gain times
# x + a3*x^3 + a5*x^5 with x = vs/2, 8 ns a level at 20 ps a sample. The
# levels are those of the bench: the reference twice, then 3 dB apart.
proc staircase {gain a3 a5 {repeat 0.0}} {
    set pi [expr {acos(-1)}]
    set powers {-50 -50 -40 -37 -34 -31 -28 -25}
    set data [dict create time {} vod {} vs {}]
    for {set i 0} {$i <= 3200} {incr i} {
        set t [expr {$i * 20e-12}]
        set level [expr {min($i / 400, 7)}]
        set amplitude [model::source_amplitude [lindex $powers $level]]
        set vs [expr {$amplitude * sin(2 * $pi * 1e9 * $t)}]
        set x [expr {$vs / 2}]
        set scale [expr {$level == 1 ? 1.0 + $repeat : 1.0}]
        dict lappend data time $t
        dict lappend data vs $vs
        dict lappend data vod [expr {$scale * $gain * ($x + $a3 * $x * $x * $x
                                                     + $a5 * $x * $x * $x * $x * $x)}]
    }
    model::staircase_levels $data 1e9 8e-9 5e-9 8
}

# ac magnitude of a two-pole low-pass over 10 MHz to 3 GHz, 40 a decade.
proc two_pole_ac {gain_db pole1 pole2} {
    set ac [dict create frequency {} gain {}]
    for {set k 0} {$k <= 98} {incr k} {
        set f [expr {1e7 * pow(10, $k / 40.0)}]
        set magnitude [expr {pow(10, $gain_db / 20.0)
                             / sqrt((1 + pow($f / $pole1, 2)) * (1 + pow($f / $pole2, 2)))}]
        dict lappend ac frequency $f
        dict lappend ac gain $magnitude
    }
    return $ac
}

# ------------------------------------------------------------ conversions --

# a3 = -20/V^2 puts x at sqrt(1/15) V, the source at twice that, so the
# available power is 4/15/800 W, -4.771 dBm.
test iip3-1 {cubic IIP3 of a known coefficient} -body {
    list [near [model::cubic_iip3_dbm -20] -4.7712 0.001] \
         [near [model::cubic_iip3_dbm 80] [expr {-4.7712 - 6.0206}] 0.001]
} -result {1 1}

test iip3-2 {a zero or garbled coefficient is refused} -body {
    list [catch {model::cubic_iip3_dbm 0}] [catch {model::cubic_iip3_dbm x}]
} -result {1 1}

# -------------------------------------------------------------- cubic fit --

# Levels of a made-up staircase: the reference twice at gain 10, then
# compressions of 1e-4, 2e-4, 5e-4, 1e-3, 2e-3 and 4e-3.
proc window_levels {compressions} {
    set levels [list {-50 0.001 10.0} {-50 0.001 10.0}]
    set power -40
    foreach compression $compressions {
        lappend levels [list $power 0.01 [expr {10.0 * (1 - $compression)}]]
        incr power 3
    }
    return $levels
}

test window-1 {every level from the fourth compresses enough} -body {
    model::fit_window [window_levels {1e-4 5e-4 1e-3 2e-3 4e-3 8e-3}] 3 3
} -result {3 4 5}

test window-2 {a linear corner moves the window up a level} -body {
    model::fit_window [window_levels {1e-4 2e-4 5e-4 1e-3 2e-3 4e-3}] 3 3
} -result {4 5 6}

test window-3 {expansion counts by its size} -body {
    model::fit_window [window_levels {-1e-4 -2e-4 -5e-4 -1e-3 -2e-3 -4e-3}] 3 3
} -result {4 5 6}

test window-4 {too few levels compress enough} -body {
    catch {model::fit_window [window_levels {1e-4 1e-4 1e-4 1e-4 5e-4 1e-3}] 3 3} message
    list [string match {no 3 levels*} $message]
} -result 1

test window-5 {a level without a gain} -body {
    set levels [window_levels {1e-4 5e-4 1e-3 2e-3 4e-3 8e-3}]
    lset levels 4 {-34 0.01 none}
    catch {model::fit_window $levels 3 3} message
    string match {*has no positive gain} $message
} -result 1

test cubic-1 {synthetic cubic, a3 and IIP3 from the window} -body {
    set fit [model::fit_cubic [staircase 7.0 -20.0 0.0] {2 3 4}]
    list [near [dict get $fit a3] -20.0 0.02] [llength [dict get $fit estimates]] \
         [near [model::cubic_iip3_dbm [dict get $fit a3]] -4.7712 0.005]
} -result {1 3 1}

test cubic-2 {expansion keeps its sign} -body {
    near [dict get [model::fit_cubic [staircase 7.0 20.0 0.0] {2 3 4}] a3] 20.0 0.02
} -result 1

test cubic-3 {fifth-order compression makes adjacent levels disagree} -body {
    set fit [model::fit_cubic [staircase 7.0 -20.0 -30000.0] {2 3 4 5 6}]
    list [expr {[dict get $fit spread_db] > $model::agreement_db}] [dict get $fit agreed]
} -result {1 0}

test cubic-4 {a weaker fifth order passes in the window} -body {
    near [dict get [model::fit_cubic [staircase 7.0 -20.0 -6000.0] {2 3 4}] a3] -20.0 1.0
} -result 1

test cubic-5 {a reference that does not repeat is refused} -body {
    model::fit_cubic [staircase 7.0 -20.0 0.0 1e-4] {2 3 4}
} -returnCodes error -match glob -result {*repeat*}

test cubic-6 {a level without a gain is refused} -body {
    set levels [staircase 7.0 -20.0 0.0]
    lset levels 3 [lrange [lindex $levels 3] 0 1]
    model::fit_cubic $levels {2 3 4}
} -returnCodes error -match glob -result {*not a power, an amplitude and a gain*}

test cubic-7 {a window beyond the staircase is refused} -body {
    model::fit_cubic [staircase 7.0 -20.0 0.0] {2 3 9}
} -returnCodes error -match glob -result {*no level 9*}

# -------------------------------------------------------------- fit spread --

# The level files hold the -50 dBm reference twice, then levels at -37, -34
# and -31 dBm whose gains give cubic-equivalent IIP3 figures chosen in
# advance: -10.00, -10.40, -10.50 dBm (first), -10.00, -10.10, -9.70 dBm
# (second) and -10.00, -10.25, -10.10 dBm (bound).
proc read_levels {name} {
    set table [measure::read_table [file join $::cases $name] {power x gain}]
    set levels {}
    foreach power [dict get $table power] x [dict get $table x] gain [dict get $table gain] {
        lappend levels [list $power $x $gain]
    }
    return $levels
}

test spread-1 {the larger step falling, between the first pair} -body {
    set fit [model::fit_cubic [read_levels model_levels_first.dat] {2 3 4}]
    list [near [dict get $fit spread_db] 0.40 1e-6] [dict get $fit pair] [dict get $fit agreed]
} -result {1 {-37.000 -34.000} 0}

test spread-2 {the larger step rising, between the second pair} -body {
    set fit [model::fit_cubic [read_levels model_levels_second.dat] {2 3 4}]
    list [near [dict get $fit spread_db] 0.40 1e-6] [dict get $fit pair] [dict get $fit agreed]
} -result {1 {-34.000 -31.000} 0}

# The least-squares a3 weighs the upper levels most, so its IIP3 lies near
# the -31 dBm level's figure.
test spread-3 {levels that disagree still give the window's least-squares IIP3} -body {
    set fit [model::fit_cubic [read_levels model_levels_first.dat] {2 3 4}]
    near [model::cubic_iip3_dbm [dict get $fit a3]] -10.46 0.01
} -result 1

test spread-4 {a spread at the bound is agreed} -body {
    set fit [model::fit_cubic [read_levels model_levels_bound.dat] {2 3 4}]
    list [format %.6g [dict get $fit spread_db]] [dict get $fit agreed]
} -result {0.25 1}

test spread-5 {a garbled level file fails} -body {
    read_levels model_levels_garbled.dat
} -returnCodes error -match glob -result {*not a number*}

test spread-6 {a missing staircase record fails} -body {
    measure::read_table [file join $cases no_such_file.dat] {time vod vs}
} -returnCodes error -match glob -result {no data file*}

test spread-7 {a sign change of the cubic term still fails} -body {
    set levels [read_levels model_levels_first.dat]
    lset levels 3 2 [expr {2 * 7.0 - [lindex $levels 3 2]}]
    model::fit_cubic $levels {2 3 4}
} -returnCodes error -match glob -result {*changes sign*}

test spread-8 {a level with no compression still fails} -body {
    set levels [read_levels model_levels_first.dat]
    lset levels 4 2 7.0
    model::fit_cubic $levels {2 3 4}
} -returnCodes error -match glob -result {*no compression*}

# ------------------------------------------------------------------ poles --

test poles-1 {two real poles and the low-frequency gain} -body {
    set fit [model::fit_poles [two_pole_ac 21.2 0.9e9 2.4e9] {1e8 1e9 2e9}]
    list [near [dict get $fit gain_db] 21.2 0.01] \
         [near [expr {[dict get $fit pole1_hz] / 0.9e9}] 1.0 0.01] \
         [near [expr {[dict get $fit pole2_hz] / 2.4e9}] 1.0 0.01]
} -result {1 1 1}

test poles-2 {a peaking response has no two real poles} -body {
    set ac [two_pole_ac 20.0 1e9 2e9]
    set gains [dict get $ac gain]
    set peaked {}
    foreach f [dict get $ac frequency] g $gains {
        lappend peaked [expr {$g * (1 + 3 * exp(-pow(log($f / 1.2e9), 2) * 4))}]
    }
    model::fit_poles [dict replace $ac gain $peaked] {1e8 1e9 2e9}
} -returnCodes error -match glob -result {*no two real poles*}

# A pole and a zero above it, as the low-gain shunt's switch resistance
# leaves: the response falls slower than one pole at the top.
proc pole_zero_ac {gain_db pole zero} {
    set ac [dict create frequency {} gain {}]
    foreach f [dict get [two_pole_ac 0 1e9 1e9] frequency] {
        dict lappend ac frequency $f
        dict lappend ac gain [expr {pow(10, $gain_db / 20.0)
                                    * sqrt((1 + pow($f / $zero, 2)) / (1 + pow($f / $pole, 2)))}]
    }
    return $ac
}

test poles-4 {a zero far above the pole gives one pole, the second out of the way} -body {
    set fit [model::fit_poles [pole_zero_ac 16.0 0.78e9 20e9] {1e8 1e9 2e9}]
    list [dict get $fit poles] [near [dict get $fit gain_db] 16.0 0.01] \
         [near [expr {[dict get $fit pole1_hz] / 0.78e9}] 1.0 0.02] \
         [expr {[dict get $fit pole2_hz] == $model::no_pole_hz}] \
         [near [model::pole_gain_db $fit 1e9] [expr {20 * log10([model::gain_at \
              [pole_zero_ac 16.0 0.78e9 20e9] 1e9])}] 1e-6]
} -result {1 1 1 1 1}

test poles-5 {a zero near the pole is refused: one pole misses the top point} -body {
    model::fit_poles [pole_zero_ac 16.0 0.78e9 2.5e9] {1e8 1e9 2e9}
} -returnCodes error -match glob -result {*one pole misses 2e+09 Hz by*}

test poles-3 {a garbled ac record is refused} -body {
    measure::read_table [file join $cases model_ac_garbled.dat] {frequency gain}
} -returnCodes error -match glob -result {*not a number*}

# ------------------------------------------------------------------ tones --

test tone-1 {amplitude of one tone among others} -body {
    set samples {}
    set pi [expr {acos(-1)}]
    for {set n 0} {$n < 1000} {incr n} {
        set t [expr {$n * 5e-12}]
        lappend samples [expr {0.1 + 0.02 * cos(2 * $pi * 1e9 * $t + 0.3)
                               + 0.5 * sin(2 * $pi * 1.2e9 * $t)}]
    }
    list [near [model::tone $samples 5e-12 1e9] 0.02 1e-9] \
         [near [model::tone $samples 5e-12 1.2e9] 0.5 1e-9]
} -result {1 1}

test tone-2 {a record that is not whole periods is refused} -body {
    model::tone [lrepeat 1001 0.0] 5e-12 1e9
} -returnCodes error -match glob -result {*whole number of periods*}

test twotone-1 {the stronger upper product sets the figure} -body {
    set result [model::two_tone_iip3 -35 -20 -20 -70 -66]
    list [dict get $result iip3_dbm] [dict get $result low_dbm] [dict get $result side]
} -result {-12.0 -10.0 high}

test twotone-2 {the stronger lower product sets the figure} -body {
    set result [model::two_tone_iip3 -35 -20 -20 -66 -70]
    list [dict get $result iip3_dbm] [dict get $result high_dbm] [dict get $result side]
} -result {-12.0 -10.0 low}

test twotone-3 {a garbled power is refused} -body {
    model::two_tone_iip3 -35 -20 {} -70 -66
} -returnCodes error -match glob -result {*not a number*}

test spectrum-1 {FFT bins of two tones} -body {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < 256} {incr n} {
        lappend samples [expr {0.3 * cos(2 * $pi * 10 * $n / 256.0)
                               + 0.05 * sin(2 * $pi * 31 * $n / 256.0 + 1)}]
    }
    set bins [model::spectrum $samples]
    list [llength $bins] [near [lindex $bins 10] 0.3 1e-9] [near [lindex $bins 31] 0.05 1e-9] \
         [near [lindex $bins 11] 0.0 1e-9]
} -result {129 1 1 1}

test spectrum-2 {a record that is not a power of two is refused} -body {
    model::spectrum [lrepeat 100 0.0]
} -returnCodes error -match glob -result {*not a power of two*}

test samples-1 {a garbled sample file is refused} -body {
    model::read_samples [file join $cases model_samples_garbled.out]
} -returnCodes error -match glob -result {*line 3*not a number*}

test samples-2 {a missing sample file is refused} -body {
    model::read_samples [file join $cases no_such_file.out]
} -returnCodes error -match glob -result {no sample file*}

# ------------------------------------------------------------------ model --

set runs [file join [temporaryDirectory] model]
file delete -force $runs
file mkdir $runs
set parameters [dict create GAIN_DB 21.2 POLE1_HZ 0.9e9 POLE2_HZ 2.4e9 A3 -20.0 \
                    STEP_DB 0.1 GAIN_LG_DB 14.5 POLE1_LG_HZ 0.8e9 POLE2_LG_HZ 3.0e9 \
                    A3_LG -5.0 STEP_LG_DB 0.3 CODE_FIT 8 SAMPLE_S 5e-12]

# Two tones at -35 dBm each into the model with a3 = -20/V^2.
test model-1 {the model's two-tone IIP3 is that of its cubic} -body {
    set amplitude [model::source_amplitude -35]
    set samples [model::run $runs model_two_tone $parameters 8 \
                     [list [list 1e9 $amplitude 0] [list 1.02e9 $amplitude 0]] 2000 10000]
    set powers {}
    foreach f {1e9 1.02e9 0.98e9 1.04e9} {
        lappend powers [model::load_dbm [model::tone $samples 5e-12 $f]]
    }
    near [dict get [model::two_tone_iip3 -35 {*}$powers] iip3_dbm] -4.7712 0.15
} -result 1

# Two codes above CODE_FIT add two gain steps, and a large tone compresses.
test model-2 {gain at 1 GHz, its code step and the sign of compression} -body {
    set gains {}
    foreach {code dbm} {8 -50 10 -50 8 -10} {
        set amplitude [model::source_amplitude $dbm]
        set samples [model::run $runs model_tone $parameters $code \
                         [list [list 1e9 $amplitude 0]] 2000 2000]
        lappend gains [expr {20 * log10([model::tone $samples 5e-12 1e9] / ($amplitude / 2))}]
    }
    lassign $gains small stepped large
    list [near $small [model::pole_gain_db {gain_db 21.2 pole1_hz 0.9e9 pole2_hz 2.4e9} 1e9] 0.01] \
         [near [expr {$stepped - $small}] 0.2 1e-6] [expr {$large < $small - 0.1}]
} -result {1 1 1}

test model-3 {a missing parameter is refused} -body {
    model::run $runs model_missing [dict remove $parameters A3] 8 {{1e9 0.01 0}} 10 100
} -returnCodes error -match glob -result {*no number for A3*}

# The low-gain mode takes its own gain, poles, code step and cubic term:
# a3 = -5/V^2 puts IIP3 6.02 dB above that of -20/V^2.
test model-4 {low gain, its code step and its IIP3} -body {
    set small [model::source_amplitude -50]
    set gains {}
    foreach code {8 10} {
        set samples [model::run $runs model_tone_lg $parameters $code \
                         [list [list 1e9 $small 0]] 2000 2000 1]
        lappend gains [expr {20 * log10([model::tone $samples 5e-12 1e9] / ($small / 2))}]
    }
    lassign $gains low stepped
    set amplitude [model::source_amplitude -35]
    set samples [model::run $runs model_two_tone_lg $parameters 8 \
                     [list [list 1e9 $amplitude 0] [list 1.02e9 $amplitude 0]] 2000 10000 1]
    set powers {}
    foreach f {1e9 1.02e9 0.98e9 1.04e9} {
        lappend powers [model::load_dbm [model::tone $samples 5e-12 $f]]
    }
    list [near $low [model::pole_gain_db {gain_db 14.5 pole1_hz 0.8e9 pole2_hz 3.0e9} 1e9] 0.01] \
         [near [expr {$stepped - $low}] 0.6 1e-6] \
         [near [dict get [model::two_tone_iip3 -35 {*}$powers] iip3_dbm] 1.2494 0.15]
} -result {1 1 1}

test model-5 {a mode other than 0 or 1 is refused} -body {
    model::run $runs model_mode $parameters 8 {{1e9 0.01 0}} 10 100 2
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test model-6 {a missing low-gain parameter is refused} -body {
    model::run $runs model_missing_lg [dict remove $parameters POLE2_LG_HZ] 8 {{1e9 0.01 0}} 10 100
} -returnCodes error -match glob -result {*no number for POLE2_LG_HZ*}


# ---------------------------------------------------------- twotone bench --

# Runs benches/twotone.tcl on a run folder, returning its exit status and
# what it printed.
proc run_twotone {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] [file join $::root benches twotone.tcl] 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    list $status $output
}

# Two tones of -35 dBm each into gain times x + a3*x^3, 10 ps a sample,
# with the plan that the deck writes.
proc write_twotone {folder a3} {
    set pi [expr {acos(-1)}]
    set amplitude [model::source_amplitude -35]
    set channel [open [file join $folder twotone.dat] w]
    puts $channel " time  vod  vs"
    for {set i 0} {$i <= 7000} {incr i} {
        set t [expr {$i * 10e-12}]
        set vs [expr {$amplitude * (sin(2 * $pi * 1e9 * $t) + sin(2 * $pi * 1.02e9 * $t))}]
        set x [expr {$vs / 2}]
        puts $channel [format " %.10e  %.10e  %.10e" $t [expr {7.0 * ($x + $a3 * $x * $x * $x)}] $vs]
    }
    close $channel
    set channel [open [file join $folder twotone_plan.txt] w]
    puts $channel "lower 1e9\nupper 1.02e9\npower -35\nstart 2e-08\nstop 7e-08"
    close $channel
}

test twotone-bench-1 {transistor record of a known cubic} -body {
    set folder [file join $runs twotone]
    file mkdir $folder
    write_twotone $folder -20.0
    lassign [run_twotone $folder] status output
    list $status [regexp -line {^iip3_dbm = (\S+)$} $output -> value] [near $value -4.7712 0.05]
} -result {0 1 1}

test twotone-bench-2 {a record without its plan fails} -body {
    set folder [file join $runs twotone_no_plan]
    file mkdir $folder
    write_twotone $folder -20.0
    file delete [file join $folder twotone_plan.txt]
    lassign [run_twotone $folder] status output
    list $status [regexp -line {^iip3_dbm = } $output]
} -result {1 0}

file delete -force $runs
cleanupTests
