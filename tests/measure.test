# ============================================================================
# measure.test  tests of the testbench measurement scripts
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches measure.tcl]
source [file join $root tools crossings.tcl]

# run folders of the script tests
configure -tmpdir [file join $root build tests]
file mkdir [temporaryDirectory]

# ---------------------------------------------------------------- helpers --

# Runs a measurement script on a run folder and returns its exit status
# and everything that it printed.
proc run_script {script folder} {
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] [file join $::root benches $script] 2>@1} output options]
    array unset ::env SIGNOFF_DIR
    array set ::env $saved
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [list [lindex $code 2] $output]
        }
        return [list -1 $output]
    }
    return [list 0 $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return none
    }
    return $value
}

proc figures {output} {
    return [regexp -all -line {^\S+ = \S+$} $output]
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

proc fresh_folder {name} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_table {path header rows} {
    set channel [open $path w]
    puts $channel " [join $header {  }]"
    foreach row $rows {
        puts $channel " [join [lmap x $row {format %.10e $x}] {  }]"
    }
    close $channel
}

# Stepped 1 GHz tones into a cubic amplifier, vod = g*a - k*a^3 with a = vs/2,
# sampled every 10 ps, 1 dB a step from -30 dBm available power.
proc write_steps {path gain cubic} {
    set pi [expr {acos(-1)}]
    set rows {}
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i * 10e-12}]
        set step [expr {min(int(floor($t / 5e-9 + 1e-9)), 15)}]
        set amplitude [expr {sqrt(0.8) * pow(10, (-30 + $step) / 20.0)}]
        set vs [expr {$amplitude * sin(2 * $pi * 1e9 * $t)}]
        set a [expr {$vs / 2}]
        lappend rows [list $t [expr {0.3 + $gain * $a - $cubic * $a * $a * $a}] $vs]
    }
    write_table $path {time vod vs} $rows
}

proc write_step_plan {folder} {
    set channel [open [file join $folder p1db_plan.txt] w]
    puts $channel "frequency 1E+09\nstep 5E-09\nsettle 2E-09\nsteps 16"
    close $channel
}

# Trimmed and code 8 records of one run folder, each a gain and a cubic term.
proc write_p1db_run {folder gain cubic gain8 cubic8} {
    write_steps [file join $folder p1db.dat] $gain $cubic
    write_steps [file join $folder p1db_code8.dat] $gain8 $cubic8
    write_step_plan $folder
}

# Cubic term that puts the 1 dB fall of gain g at an available power in
# dBm, against the first step at -30 dBm (a^2 is 0.2*10^(P/10) at the peak).
proc cubic_for {gain power} {
    set ratio [expr {pow(10, -0.05)}]
    set a2 [expr {0.2 * pow(10, $power / 10.0)}]
    expr {$gain * (1 - $ratio) / (0.75 * ($a2 - 0.0002 * $ratio))}
}

proc small_gain_db {gain cubic} {
    expr {20 * log10($gain - 0.75 * $cubic * 0.0002)}
}

# --------------------------------------------------------------- fundamental --

test fundamental-1 {amplitude of a tone with offset and third harmonic} -body {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 10e-12}]
        lappend times $t
        lappend values [expr {0.5 + 0.3 * cos(2 * $pi * 1e9 * $t + 0.4) + 0.1 * sin(6 * $pi * 1e9 * $t)}]
    }
    near [measure::fundamental $times $values 1e9 2e-9 12e-9] 0.3 1e-5
} -result 1

test fundamental-2 {uneven samples and a window cut to whole periods} -body {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    set t 0.0
    for {set i 0} {$t < 20e-9} {incr i} {
        lappend times $t
        lappend values [expr {0.2 * sin(2 * $pi * 1e9 * $t) + 2e6 * $t}]
        set t [expr {$t + (($i % 3) + 1) * 4e-12}]
    }
    near [measure::fundamental $times $values 1e9 3.25e-9 14.9e-9] 0.2 1e-3
} -result 1

test fundamental-3 {a window past the record is refused} -body {
    measure::fundamental {0 1e-9 2e-9} {0 1 0} 1e9 1e-9 5e-9
} -returnCodes error -match glob -result {*outside the record*}

# ------------------------------------------------------------ period series --

test periods-1 {mean and amplitude of each period, uneven samples} -body {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    set t 0.0
    for {set i 0} {$t < 12e-9} {incr i} {
        lappend times $t
        lappend values [expr {0.7 + 0.05 * cos(2 * $pi * 1e9 * $t + 1.1) + 0.01 * sin(4 * $pi * 1e9 * $t)}]
        set t [expr {$t + (($i % 3) + 1) * 7e-12}]
    }
    set series [measure::period_series $times $values 1e9 0.3e-9 10.9e-9]
    set good 1
    foreach period $series k {0 1 2 3 4 5 6 7 8 9} {
        lassign $period end mean amplitude
        if {![near $end [expr {0.3e-9 + ($k + 1) * 1e-9}] 1e-15]
            || ![near $mean 0.7 2e-4] || ![near $amplitude 0.05 5e-4]} {
            set good 0
        }
    }
    set single [measure::period_series $times $values 1e9 2.3e-9 3.3e-9]
    list [llength $series] $good \
        [near [lindex $single 0 2] [measure::fundamental $times $values 1e9 2.3e-9 3.3e-9] 1e-9]
} -result {10 1 1}

test periods-2 {amplitude halved and mean lifted after the fourth period} -body {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set i 0} {$i <= 800} {incr i} {
        set t [expr {$i * 10e-12}]
        lappend times $t
        if {$t < 4e-9} {
            lappend values [expr {0.01 + 0.1 * sin(2 * $pi * 1e9 * $t)}]
        } else {
            lappend values [expr {0.03 + 0.05 * sin(2 * $pi * 1e9 * $t)}]
        }
    }
    set levels {}
    foreach period [measure::period_series $times $values 1e9 0 8e-9] {
        lappend levels [format %.3f [lindex $period 1]] [format %.3f [lindex $period 2]]
    }
    set levels
} -result {0.010 0.100 0.010 0.100 0.010 0.100 0.010 0.100 0.030 0.050 0.030 0.050 0.030 0.050 0.030 0.050}

test periods-3 {a window past the record and one shorter than a period} -body {
    set times {0 1e-9 2e-9 3e-9}
    set values {0 1 0 1}
    list [catch {measure::period_series $times $values 1e9 1e-9 5e-9} message] \
         [string match {*outside the record*} $message] \
         [catch {measure::period_series $times $values 1e9 1e-9 1.5e-9} message] \
         [string match {*no whole period*} $message]
} -result {1 1 1 1}

test periods-4 {a record that steps over the tone is refused} -body {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    foreach t {0 0.3e-9 1e-9 1.4e-9 2e-9 2.6e-9 3e-9 10e-9 30e-9} {
        lappend times $t
        lappend values [expr {sin(2 * $pi * 1e9 * $t)}]
    }
    measure::period_series $times $values 1e9 0 20e-9
} -returnCodes error -match glob -result {period 1 from 0 has 1 samples inside, fewer than 4}

# --------------------------------------------------------------- compression --

test compression-1 {falling gain, interpolated between steps} -body {
    near [measure::compression_point {-30 -29 -28 -27} {12 11.8 11.2 10.5}] [expr {-28 + 0.2 / 0.7}] 1e-9
} -result 1

test compression-2 {expansion before the fall} -body {
    near [measure::compression_point {-30 -29 -28 -27} {12 12.3 11.5 10.9}] [expr {-28 + 0.5 / 0.6}] 1e-9
} -result 1

test compression-3 {the first fall is taken, not a later one} -body {
    near [measure::compression_point {-30 -29 -28 -27} {12 10.8 11.5 10.0}] [expr {-30 + 1.0 / 1.2}] 1e-9
} -result 1

test compression-4 {a gain that never falls 1 dB is refused} -body {
    measure::compression_point {-30 -29 -28} {12 11.5 11.1}
} -returnCodes error -match glob -result {*never fell*}

# ------------------------------------------------------------------ settling --

test settle-1 {rising exponential, tau ln(1/0.01)} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        lappend times [expr {$i * 1e-7}]
        lappend values [expr {1 - exp(-$i * 1e-7 / 5e-6)}]
    }
    near [measure::settle_time $times $values 0.01] [expr {5e-6 * log(100)}] 2e-8
} -result 1

test settle-2 {falling signal with an undershoot} -body {
    near [measure::settle_time {0 1 2 3 4 5 6} {2.0 1.2 0.97 0.985 1.005 1.0 1.0} 0.01] 3.5 1e-9
} -result 1

# -------------------------------------------------------------------- p1db --

test p1db-1 {cubic amplifiers, trimmed at -20 dBm and code 8 at -18 dBm} -body {
    set folder [fresh_folder p1db]
    set cubic [cubic_for 4.0 -20]
    set cubic8 [cubic_for 5.0 -18]
    write_p1db_run $folder 4.0 $cubic 5.0 $cubic8
    lassign [run_script p1db.tcl $folder] status output
    list $status \
        [near [figure $output p1db_in_dbm] -20.0 0.01] \
        [near [figure $output gain_small_db] [small_gain_db 4.0 $cubic] 0.001] \
        [near [figure $output p1db_in_code8_dbm] -18.0 0.01] \
        [near [figure $output gain_small_code8_db] [small_gain_db 5.0 $cubic8] 0.001]
} -result {0 1 1 1 1}

test p1db-2 {no data file} -body {
    set folder [fresh_folder p1db_missing]
    file copy [file join $cases plan_no_settle.txt] [file join $folder p1db_plan.txt]
    lassign [run_script p1db.tcl $folder] status output
    list [expr {$status != 0}] [figures $output]
} -result {1 0}

test p1db-3 {plan without a settling time} -body {
    set folder [fresh_folder p1db_plan]
    write_p1db_run $folder 4.0 100.0 4.0 100.0
    file copy -force [file join $cases plan_no_settle.txt] [file join $folder p1db_plan.txt]
    lassign [run_script p1db.tcl $folder] status output
    list [expr {$status != 0}] [figures $output]
} -result {1 0}

foreach {name file record} {
    4 garbled.dat p1db.dat 5 short_row.dat p1db.dat 6 no_column.dat p1db.dat
    8 garbled.dat p1db_code8.dat 9 short_row.dat p1db_code8.dat
} {
    test p1db-$name "damaged $record ($file)" -body {
        set folder [fresh_folder p1db_$name]
        write_p1db_run $folder 4.0 100.0 4.0 100.0
        file copy -force [file join $cases $file] [file join $folder $record]
        lassign [run_script p1db.tcl $folder] status output
        list [expr {$status != 0}] [figures $output]
    } -result {1 0}
}

test p1db-7 {a linear amplifier has no compression point} -body {
    set folder [fresh_folder p1db_linear]
    write_p1db_run $folder 4.0 [cubic_for 4.0 -20] 4.0 0.0
    lassign [run_script p1db.tcl $folder] status output
    list [expr {$status != 0}] [figures $output]
} -result {1 0}

test p1db-10 {records the other way round, code 8 compressing first} -body {
    set folder [fresh_folder p1db_swapped]
    write_p1db_run $folder 5.0 [cubic_for 5.0 -18] 4.0 [cubic_for 4.0 -20]
    lassign [run_script p1db.tcl $folder] status output
    list $status \
        [near [figure $output p1db_in_dbm] -18.0 0.01] \
        [near [figure $output p1db_in_code8_dbm] -20.0 0.01]
} -result {0 1 1}

test p1db-11 {no code 8 record} -body {
    set folder [fresh_folder p1db_no_code8]
    write_p1db_run $folder 4.0 100.0 4.0 100.0
    file delete [file join $folder p1db_code8.dat]
    lassign [run_script p1db.tcl $folder] status output
    list [expr {$status != 0}] [figures $output]
} -result {1 0}

# ------------------------------------------------------------------- whole --

# A 1 GHz tone of 10 mV peak through a gain over vs/2, with an offset and a
# second harmonic, every 10 ps for 50 ns.
proc write_tone {path gain} {
    set pi [expr {acos(-1)}]
    set rows {}
    for {set i 0} {$i <= 5000} {incr i} {
        set t [expr {$i * 10e-12}]
        set vs [expr {0.01 * sin(2 * $pi * 1e9 * $t)}]
        lappend rows [list $t [expr {0.1 + $gain / 2.0 * $vs + 0.002 * cos(4 * $pi * 1e9 * $t)}] $vs]
    }
    write_table $path {time vod vs} $rows
}

# Both plans, TRIM pins that end on code 5 and GSTEP that ends high, on a
# 1.2 V rail.
proc write_tone_plan {folder} {
    set channel [open [file join $folder whole_plan.txt] w]
    puts $channel "frequency 1E+09\nstart 2E-08\nstop 5E-08\ncode 5\nstep 1\nvdd 1.2"
    close $channel
    set channel [open [file join $folder whole_code8_plan.txt] w]
    puts $channel "frequency 1E+09\nstart 2E-08\nstop 5E-08"
    close $channel
    write_pins $folder {{0 7e-5 0 1.2 0 0 0} {1e-6 7e-5 1.17 0.01 1.19 0.02 1.2}}
}

proc write_pins {folder rows} {
    write_table [file join $folder whole_pins.dat] {time itest pinstep pin3 pin2 pin1 pin0} $rows
}

test whole-1 {gain of 5 trimmed and 3 at code 8} -body {
    set folder [fresh_folder whole]
    write_tone [file join $folder whole.dat] 5.0
    write_tone [file join $folder whole_code8.dat] 3.0
    write_tone_plan $folder
    lassign [run_script whole.tcl $folder] status output
    list $status \
        [near [figure $output tone_gain_db] [expr {20 * log10(5)}] 1e-3] \
        [near [figure $output tone_gain_code8_db] [expr {20 * log10(3)}] 1e-3] \
        [figure $output trim_code] \
        [near [figure $output gstep_pin_v] 1.17 1e-6]
} -result {0 1 1 5 1}

test whole-5 {TRIM pins off the written code} -body {
    set folder [fresh_folder whole_wrong_code]
    write_tone [file join $folder whole.dat] 5.0
    write_tone [file join $folder whole_code8.dat] 3.0
    write_tone_plan $folder
    write_pins $folder {{0 7e-5 1.2 0 0 0 0} {1e-6 7e-5 1.2 1.2 0 1.2 0}}
    lassign [run_script whole.tcl $folder] status output
    list [expr {$status != 0}] [figures $output] [string match {*code 10, not the written 5*} $output]
} -result {1 0 1}

test whole-6 {GSTEP low after a written gain-step bit of 1} -body {
    set folder [fresh_folder whole_wrong_step]
    write_tone [file join $folder whole.dat] 5.0
    write_tone [file join $folder whole_code8.dat] 3.0
    write_tone_plan $folder
    write_pins $folder {{0 7e-5 1.2 1.2 0 0 0} {1e-6 7e-5 0.03 0 1.2 0 1.2}}
    lassign [run_script whole.tcl $folder] status output
    list [expr {$status != 0}] [figures $output] [string match {*GSTEP holds 0, not*} $output]
} -result {1 0 1}

test whole-7 {GSTEP left between the rails, and a record without it} -body {
    set folder [fresh_folder whole_floating_step]
    write_tone [file join $folder whole.dat] 5.0
    write_tone [file join $folder whole_code8.dat] 3.0
    write_tone_plan $folder
    write_pins $folder {{0 7e-5 0.6 1.2 0 0 0} {1e-6 7e-5 0.67 0 1.2 0 1.2}}
    lassign [run_script whole.tcl $folder] status floating
    write_table [file join $folder whole_pins.dat] {time itest pin3 pin2 pin1 pin0} \
        {{0 7e-5 1.2 0 0 0} {1e-6 7e-5 0 1.2 0 1.2}}
    lassign [run_script whole.tcl $folder] status_missing missing
    list [expr {$status != 0}] [figures $floating] [string match {*neither low nor high*} $floating] \
         [expr {$status_missing != 0}] [figures $missing] [string match {*no column pinstep*} $missing]
} -result {1 0 1 1 0 1}

test whole-2 {no plan file} -body {
    set folder [fresh_folder whole_missing]
    file copy [file join $cases garbled.dat] [file join $folder whole.dat]
    lassign [run_script whole.tcl $folder] status output
    list [expr {$status != 0}] [figures $output]
} -result {1 0}

test whole-3 {no code 8 record} -body {
    set folder [fresh_folder whole_no_code8]
    write_tone [file join $folder whole.dat] 5.0
    write_tone_plan $folder
    lassign [run_script whole.tcl $folder] status output
    list [expr {$status != 0}] [figures $output]
} -result {1 0}

test whole-4 {garbled code 8 record} -body {
    set folder [fresh_folder whole_garbled_code8]
    write_tone [file join $folder whole.dat] 5.0
    file copy [file join $cases garbled.dat] [file join $folder whole_code8.dat]
    write_tone_plan $folder
    lassign [run_script whole.tcl $folder] status output
    list [expr {$status != 0}] [figures $output]
} -result {1 0}

# -------------------------------------------------------------------- pins --

test pins-1 {codes 5 and 10 read MSB first} -body {
    list [measure::pin_code {0.02 1.18 0.0 1.2} 1.2] [measure::pin_code {1.2 0.0 1.15 0.05} 1.2]
} -result {5 10}

test pins-2 {a pin halfway between the rails} -body {
    measure::pin_code {0 0.6 0 0} 1.2
} -returnCodes error -match glob -result {*neither low nor high*}

test pins-3 {a garbled level and no levels} -body {
    list [catch {measure::pin_code {0 x 0 0} 1.2}] [catch {measure::pin_code {} 1.2}] \
         [catch {measure::pin_code {0 0 0 0} 0}]
} -result {1 1 1}

# ----------------------------------------------------------------- startup --

# Start-up records of 150 us in 0.1 us steps, rails and ITEST as first-order
# settling. A record without ITEST leaves its column out.
proc write_startup {path vddc vcm {itest none}} {
    set header {time vddc vcm}
    if {$itest ne "none"} {
        lappend header itest
    }
    set rows {}
    for {set i 0} {$i <= 1500} {incr i} {
        set t [expr {$i * 0.1e-6}]
        set row [list $t [expr $vddc] [expr $vcm]]
        if {$itest ne "none"} {
            lappend row [expr $itest]
        }
        lappend rows $row
    }
    write_table $path $header $rows
}

set rail_last  {{1.2 * (1 - exp(-$t / 10e-6))} {0.5 * (1 - exp(-$t / 5e-6))} {69e-6 * (1 - exp(-$t / 2e-6))}}
set cm_last    {{1.2 * (1 - exp(-$t / 3e-6))} {0.5 + 0.3 * exp(-$t / 12e-6)} {69e-6 * (1 - exp(-$t / 2e-6))}}
set rail_slow  {{1.2 * (1 - exp(-$t / 60e-6))} {0.5 * (1 - exp(-$t / 5e-6))} {69e-6 * (1 - exp(-$t / 2e-6))}}

# core current last, rising and from above
set current_last  {{1.2 * (1 - exp(-$t / 3e-6))} {0.5 * (1 - exp(-$t / 5e-6))} {69e-6 * (1 - exp(-$t / 15e-6))}}
set current_above {{1.2 * (1 - exp(-$t / 3e-6))} {0.5 * (1 - exp(-$t / 5e-6))} {69e-6 * (1 + 0.5 * exp(-$t / 16e-6))}}
set current_none  {{1.2 * (1 - exp(-$t / 3e-6))} {0.5 * (1 - exp(-$t / 5e-6))} {-1e-9 * (1 - exp(-$t / 2e-6))}}

test startup-1 {core rail last when trimmed, output common mode last at code 8} -body {
    set folder [fresh_folder startup_rail_first]
    write_startup [file join $folder startup.dat] {*}$rail_last
    write_startup [file join $folder startup_code8.dat] {*}$cm_last
    lassign [run_script settle.tcl $folder] status output
    list $status \
        [near [figure $output settle_us] [expr {10 * log(120)}] 0.01] \
        [near [figure $output settle_code8_us] [expr {12 * log(30)}] 0.01]
} -result {0 1 1}

test startup-2 {output common mode last when trimmed, from above} -body {
    set folder [fresh_folder startup_cm_first]
    write_startup [file join $folder startup.dat] {*}$cm_last
    write_startup [file join $folder startup_code8.dat] {*}$rail_last
    lassign [run_script settle.tcl $folder] status output
    list $status \
        [near [figure $output settle_us] [expr {12 * log(30)}] 0.01] \
        [near [figure $output settle_code8_us] [expr {10 * log(120)}] 0.01]
} -result {0 1 1}

test startup-3 {a rail still moving at the end of the record} -body {
    set folder [fresh_folder startup_moving]
    write_startup [file join $folder startup.dat] {*}$rail_slow
    write_startup [file join $folder startup_code8.dat] {*}$rail_last
    lassign [run_script settle.tcl $folder] status output
    list [expr {$status != 0}] [figures $output]
} -result {1 0}

test startup-4 {no record} -body {
    lassign [run_script settle.tcl [fresh_folder startup_missing]] status output
    list [expr {$status != 0}] [figures $output]
} -result {1 0}

test startup-5 {code 8 record still moving} -body {
    set folder [fresh_folder startup_moving_code8]
    write_startup [file join $folder startup.dat] {*}$rail_last
    write_startup [file join $folder startup_code8.dat] {*}$rail_slow
    lassign [run_script settle.tcl $folder] status output
    list [expr {$status != 0}] [figures $output]
} -result {1 0}

test startup-6 {no code 8 record} -body {
    set folder [fresh_folder startup_no_code8]
    write_startup [file join $folder startup.dat] {*}$rail_last
    lassign [run_script settle.tcl $folder] status output
    list [expr {$status != 0}] [figures $output]
} -result {1 0}

test startup-7 {core current last, 2 % of its final value} -body {
    set folder [fresh_folder startup_current_last]
    write_startup [file join $folder startup.dat] {*}$current_last
    write_startup [file join $folder startup_code8.dat] {*}$current_above
    lassign [run_script settle.tcl $folder] status output
    # The final value is the sample at 150 us, not the asymptote.
    set rise [expr {exp(-150.0 / 15)}]
    set fall [expr {exp(-150.0 / 16)}]
    list $status \
        [near [figure $output settle_us] [expr {-15 * log(0.02 * (1 - $rise) + $rise)}] 0.01] \
        [near [figure $output settle_code8_us] [expr {-16 * log(0.04 * (1 + 0.5 * $fall) + $fall)}] 0.01]
} -result {0 1 1}

test startup-8 {a record without the core current} -body {
    set folder [fresh_folder startup_no_current]
    write_startup [file join $folder startup.dat] {*}[lrange $rail_last 0 1]
    write_startup [file join $folder startup_code8.dat] {*}$rail_last
    lassign [run_script settle.tcl $folder] status output
    list [expr {$status != 0}] [figures $output] [string match {*no column itest*} $output]
} -result {1 0 1}

test startup-9 {a core current that ends at nothing} -body {
    set folder [fresh_folder startup_dead_current]
    write_startup [file join $folder startup.dat] {*}$rail_last
    write_startup [file join $folder startup_code8.dat] {*}$current_none
    lassign [run_script settle.tcl $folder] status output
    list [expr {$status != 0}] [figures $output] [string match {*no core current*} $output]
} -result {1 0 1}

# ------------------------------------------------------------------- noise --

test noise-1 {devices by share, generators folded into their device} -body {
    set folder [fresh_folder noise]
    file copy [file join $cases noise_terms.dat] $folder
    lassign [run_script noise.tcl $folder] status output
    list $status [regexp -all -inline {\d+\.\d+ %  \S+} $output]
} -result {0 {{36.00 %  r.xdut.rin} {16.00 %  n.xm1.nsg13_lv_nmos} {4.00 %  n.xrl.nr1}}}

test noise-2 {header and values that disagree} -body {
    set folder [fresh_folder noise_garbled]
    file copy [file join $cases noise_garbled.dat] [file join $folder noise_terms.dat]
    lassign [run_script noise.tcl $folder] status output
    list [expr {$status != 0}] [string match "*share*" $output]
} -result {1 0}

# ------------------------------------------------------------- trim search --

# Runs the row testbenches' trim search on the stepped ITEST of trim_ramp.cir
# at a corner temperature. Returns the printed code, the temperature after
# the search, whether ngspice printed an error, and ITEST in uA afterwards.
proc run_search {name temperature base step target {force ""}} {
    set folder [fresh_folder $name]
    set deck [file join $folder search.sp]
    set channel [open $deck w]
    puts $channel "* trim search test"
    puts $channel ".include [file join $::cases trim_ramp.cir]"
    puts $channel ".param base=$base step=$step"
    if {$target ne ""} {
        puts $channel ".csparam itest_target = $target"
    }
    puts $channel ".temp $temperature"
    puts $channel ".control"
    if {$force ne ""} {
        puts $channel "set trim_force = $force"
    }
    puts $channel {.include $ROOT/benches/trim_search.ctl}
    puts $channel "op"
    puts $channel {let temp_after = @rsp[temp]}
    puts $channel {echo "temp_after = $&temp_after"}
    puts $channel {let itest_after = 1e6*i(vitest)}
    puts $channel {echo "itest_after = $&itest_after"}
    puts $channel ".endc\n.end"
    close $channel

    set ::env(ROOT) $::root
    catch {exec ngspice -b $deck 2>@1} output
    unset ::env(ROOT)
    set itest [figure $output itest_after]
    if {[string is double -strict $itest]} {
        set itest [format %.3f $itest]
    }
    list [figure $output trim_code] [figure $output temp_after] [regexp -line {^\s*Error} $output] $itest
}

# Every reading is 0.884 of its 27 C value at 85 C, and 1.134 at -40 C.
test trim-1 {searched at 27 C, where code 8 is nearest, then held at 85 C} -body {
    run_search trim_hot 85 32 1 40.4e-6
} -result {8 85 0 35.360}

test trim-2 {rising readings, nearer the upper code} -body {
    lindex [run_search trim_rising_upper 85 32 1 40.6e-6] 0
} -result 9

test trim-3 {rising readings, a tie keeps the lower code} -body {
    lindex [run_search trim_rising_tie 85 32 1 40.5e-6] 0
} -result 8

test trim-4 {falling readings, nearer either code} -body {
    list [lindex [run_search trim_falling_upper 85 48 -1 40.4e-6] 0] \
         [lindex [run_search trim_falling_lower 85 48 -1 40.6e-6] 0]
} -result {8 7}

test trim-5 {falling readings, a tie keeps the lower code} -body {
    lindex [run_search trim_falling_tie 85 48 -1 40.5e-6] 0
} -result 7

test trim-6 {targets beyond the range take the end codes} -body {
    list [lindex [run_search trim_above 85 32 1 100e-6] 0] \
         [lindex [run_search trim_below 85 32 1 1e-6] 0]
} -result {15 0}

test trim-7 {cold corner, searched at 27 C and held at -40 C} -body {
    run_search trim_cold -40 32 1 43.4e-6
} -result {11 -40 0 48.762}

test trim-8 {no target gives an error and no code} -body {
    set result [run_search trim_no_target 85 32 1 ""]
    list [lindex $result 0] [lindex $result 2]
} -result {none 1}

test trim-9 {a forced code is held without a search} -body {
    run_search trim_forced 85 32 1 40.4e-6 5
} -result {5 85 0 32.708}

# --------------------------------------------------------------- crossings --

test crossings-1 {corners among other tables, defaults and parameters} -body {
    set corners [crossings::read_corners [file join $cases crossings_corners.toml]]
    list [lmap corner $corners {dict get $corner name}] \
         [lmap corner $corners {dict get $corner res}] \
         [crossings::iref_text [lindex $corners 0]] [crossings::iref_text [lindex $corners 1]] \
         [crossings::vdd33_text [lindex $corners 1]] \
         [lmap corner $corners {crossings::runs_of $corner}]
} -result {{ss_bcs_hot iref_low} {bcs typ} 10 8.5 3.3 {{{{} {ac noise p1db psrr trim dac filter buffer cmblock}} {--schematic op}} {{{} {ac noise p1db psrr trim}} {--schematic op}}}}

test crossings-2 {a corner line without a value is refused} -body {
    crossings::read_corners [file join $cases crossings_garbled.toml]
} -returnCodes error -match glob -result {*cannot read 'vdd 1.14'*}

test crossings-3 {values of one run and of mismatch samples in either order} -body {
    set values [crossings::read_values [file join $cases crossings_values.csv]]
    list [crossings::value_cell [dict get $values gain]] \
         [crossings::value_cell [dict get $values trim_icore]] \
         [crossings::value_cell [dict get $values out_offset]] \
         [crossings::value_cell [lreverse [dict get $values out_offset]]] \
         [crossings::value_cell {}]
} -result {15.26 {0.0625 to 3.816 (3 samples)} {-6.25 to 4.5 (2 samples)} {-6.25 to 4.5 (2 samples)} none}

test crossings-4 {a value that is not a number is refused} -body {
    crossings::read_values [file join $cases crossings_values_garbled.csv]
} -returnCodes error -match glob -result {*'nan%' is not a number*}

test crossings-5 {row lines and the table, stretch and limits} -body {
    set rows [crossings::read_table [file join $cases crossings_table.md] \
        [crossings::read_rows [crossings::read_text [file join $cases crossings_output.txt]]]]
    lmap row $rows {
        list [dict get $row name] [crossings::limit_cell [dict get $row limit]] \
             [crossings::status_cell $row] [crossings::failed $row]
    }
} -result {{gain {at least 11} {met on the schematic} 0} {trim_icore {at most 2.5} {missed on the schematic} 1} {s11_typ_stretch {at most -12} {missed on the schematic (stretch)} 0} {ac_code none recorded 0} {dac_ibr none {not measured} 1}}

test crossings-6 {a description that holds a bar} -body {
    set rows [crossings::read_table [file join $cases crossings_table.md] \
        [crossings::read_rows [crossings::read_text [file join $cases crossings_output.txt]]]]
    dict get [lindex $rows 0] about
} -result {differential voltage gain | least from 54 MHz to 1.5 GHz}

test crossings-7 {a table with fewer rows than signoff printed is refused} -body {
    set output [crossings::read_text [file join $cases crossings_output.txt]]
    append output "row extra, met on the schematic: 1 (at least 0) at iref_low\n"
    crossings::read_table [file join $cases crossings_table.md] [crossings::read_rows $output]
} -returnCodes error -match glob -result {*5 rows where signoff printed 6*}

test crossings-8 {extracted and schematic cells, a stray comment left out} -body {
    crossings::read_netlists [list [file join $cases crossings_cells.spice]]
} -result {lna_core {supply_filter trim_dac}}

test crossings-9 {a run without cell headers is refused} -body {
    crossings::read_netlists [list [file join $cases crossings_values.csv]]
} -returnCodes error -match glob -result {no cell headers*}

# ------------------------------------------------------------- held tones --

test held-1 {straight compression line through 1 dB at -21 dBm} -body {
    near [measure::held_compression_point {-21.5 0.85} {-20.5 1.15}] -21.0 1e-9
} -result 1

test held-2 {unequal slopes place the point by interpolation} -body {
    near [measure::held_compression_point {-21.316 0.881} {-20.316 1.223}] -20.968 0.001
} -result 1

test held-3 {levels given the wrong way round are refused} -body {
    measure::held_compression_point {-20.5 1.15} {-21.5 0.85}
} -returnCodes error -result {the upper held level is not above the lower one}

test held-4 {compression that falls between the levels is refused} -body {
    measure::held_compression_point {-21.5 1.15} {-20.5 0.85}
} -returnCodes error -result {compression does not rise between the held levels}

test held-5 {levels far below the compression point are refused} -body {
    measure::held_compression_point {-30 0.1} {-29 0.12}
} -returnCodes error -match glob -result {*do not bracket 1 dB of compression}

test held-6 {a garbled level is refused} -body {
    measure::held_compression_point {-21.5 x} {-20.5 1.15}
} -returnCodes error -match glob -result {*is not numeric}

# ------------------------------------------------------------------ decks --

test deck-1 {includes spliced, files after the title, corner and overrides before the end} -body {
    set target [file join [temporaryDirectory] deck_1.sp]
    set header [makeFile "* corner\n.temp 27\n.param iref=8.5e-06\n.param vdd=1.2" deck_header.spice]
    measure::compose_deck [file join $cases deck_main.sp] $cases $target \
        $header /corner/cells.spice {level -21.5}
    set channel [open $target r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    list [lindex $lines 0] [expr {[lindex $lines 1] eq ".include $header"}] [lindex $lines 2] \
        [expr {[lsearch -exact $lines op] > [lsearch -exact $lines .control]}] \
        [expr {[lsearch -exact $lines "echo \"folder $cases\""] >= 0}] \
        [lrange $lines end-3 end]
} -result [list {* deck_main.sp  a bench deck with a control include} \
               1 {.include /corner/cells.spice} 1 1 \
               {{.param iref=8.5e-06} {.param vdd=1.2} {.param level = -21.5} .end}]

test deck-2 {a deck without an end line is refused} -body {
    measure::compose_deck [file join $cases deck_no_end.sp] $cases \
        [file join [temporaryDirectory] deck_2.sp] [makeFile "" deck_header.spice] c.spice {}
} -returnCodes error -match glob -result {*has no .end line}

test deck-3 {a missing include is refused} -body {
    measure::compose_deck [file join $cases deck_main.sp] [temporaryDirectory] \
        [file join [temporaryDirectory] deck_3.sp] h.spice c.spice {}
} -returnCodes error -match glob -result {no deck file *deck_part.ctl}

test deck-4 {a missing corner header is refused} -body {
    measure::compose_deck [file join $cases deck_main.sp] $cases \
        [file join [temporaryDirectory] deck_4.sp] [file join [temporaryDirectory] no_header.spice] c.spice {}
} -returnCodes error -match glob -result {no corner header *no_header.spice}

test simulate-1 {a clean deck returns its output, an extra pattern fails it} -body {
    set folder [temporaryDirectory]
    makeFile "* one resistor\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"probe = \$&v(a)\"\necho marker line\n.endc\n.end" simulate_1.sp
    set output [measure::simulate $folder simulate_1.sp]
    list [measure::printed $output probe] \
        [catch {measure::simulate $folder simulate_1.sp {marker line}} message] \
        [string match {simulate_1.sp: marker line*} $message]
} -result {1 1 1}

test simulate-2 {a deck with an error line fails} -body {
    makeFile "* broken\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho Error: forced\n.endc\n.end" simulate_2.sp
    measure::simulate [temporaryDirectory] simulate_2.sp
} -returnCodes error -match glob -result {simulate_2.sp: Error: forced*}

test corner-1 {the corner's files in order, and a missing one} -body {
    set header [makeFile "* corner" corner_header.spice]
    set cells [makeFile "* cells" corner_cells.spice]
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $cells
    set found [expr {[measure::corner_files] eq [list $header $cells]}]
    set ::env(SIGNOFF_NETLIST) [file join [temporaryDirectory] no_cells.spice]
    set missing [catch {measure::corner_files} message]
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    array set ::env $saved
    list $found $missing $message
} -result {1 1 {SIGNOFF_NETLIST does not name the corner's file}}

test printed-1 {a printed figure, a missing one and a garbled one} -body {
    set output "trim_code = 15\ngain = 1.5x\n"
    list [measure::printed $output trim_code] \
        [catch {measure::printed $output p1db_in_dbm}] \
        [catch {measure::printed $output gain}]
} -result {15 1 1}

# -------------------------------------------------------------------- mode --

# One record of mode.sp on a 1.2 V rail: a power-up in 0.5 us steps to the
# tone at 60 us, then steps of 50 ps. At the switch time, 25 ns after the edge,
# the pins go from the word before to the word after, the gain in dB moves
# exponentially from before to after, and the common mode jumps by bump and
# decays. A settings dict overrides the defaults below.
proc write_mode {folder sequence settings} {
    set pi [expr {acos(-1)}]
    set s [dict merge {tone 60e-6 latch 60.2e-6 stop 60.7e-6 reset 1 first 0 second 1 code 5
                       before_word 5 after_word 21 edge 60.2e-6
                       gain_before 20 gain_after 14 gain_tau 10e-9 bump 0 cm_tau 10e-9
                       cm 0.75 itest 52e-6 step 50e-12} $settings]
    dict with s {}
    set switch [expr {$edge + 25e-9}]

    set channel [open [file join $folder mode_${sequence}_plan.txt] w]
    foreach key {tone latch reset stop code first second} {
        puts $channel "$key [dict get $s $key]"
    }
    puts $channel "frequency 1E+09\nramp 1E-05\nwritten 1E-05\nvdd 1.2"
    close $channel

    set times {}
    for {set i 0} {$i * 0.5e-6 < $tone} {incr i} {
        lappend times [expr {$i * 0.5e-6}]
    }
    for {set i 0} {$tone + $i * $step <= $stop * (1 + 1e-12)} {incr i} {
        lappend times [expr {$tone + $i * $step}]
    }
    set rows {}
    foreach t $times {
        set vs [expr {$t < $tone ? 0.0 : 0.01 * sin(2 * $pi * 1e9 * ($t - $tone))}]
        set gain [expr {$t < $switch ? $gain_before
                        : $gain_after + ($gain_before - $gain_after) * exp(-($t - $switch) / $gain_tau)}]
        set vod [expr {pow(10, $gain / 20.0) * $vs / 2}]
        set vcm [expr {$cm * (1 - exp(-$t / 4e-6)) + ($t < $switch ? 0.0 : $bump * exp(-($t - $switch) / $cm_tau))}]
        set vddc [expr {1.3 * (1 - exp(-$t / 5e-6))}]
        set current [expr {$itest * (1 - exp(-$t / 6e-6))}]
        set word [expr {$t < $switch ? $before_word : $after_word}]
        set pins {}
        foreach weight {16 8 4 2 1} {
            lappend pins [expr {($word / $weight) % 2 ? 1.19 : 0.01}]
        }
        lappend rows [list $t $vod $vcm $vs $vddc $current {*}$pins]
    }
    write_table [file join $folder mode_${sequence}.dat] \
        {time vod vcm vs vddc itest pinstep pin3 pin2 pin1 pin0} $rows
}

# Both changes, the reset sequence and the plain power-up. The change to low
# gain settles in its common mode, the change to high gain in its tone, and
# the low-gain power-up reads 0.1 dB above the change.
proc write_mode_run {folder {down {}} {up {}} {reset {}} {plain {}}} {
    write_mode $folder 1 [dict merge {bump 0.05 cm_tau 40e-9} $down]
    write_mode $folder 2 [dict merge {first 1 second 0 before_word 21 after_word 5
                                      gain_before 14.1 gain_after 20 gain_tau 40e-9
                                      bump -0.03} $up]
    write_mode $folder 3 [dict merge {tone 60e-6 latch 1.00000275 stop 60.06e-6 reset 30e-6
                                      first 1 second 1 before_word 21 after_word 8 edge 30e-6
                                      gain_before 14 gain_after 20 itest 52e-6} $reset]
    write_mode $folder 4 [dict merge {tone 60e-6 latch 1.00000275 stop 60.06e-6 first 0 second 0
                                      code 8 before_word 8 after_word 8 gain_before 20.1
                                      gain_after 20.1 cm 0.752 itest 52.52e-6} $plain]
}

test mode-1 {common mode last to low gain, tone last to high gain} -body {
    set folder [fresh_folder mode]
    write_mode_run $folder
    lassign [run_script mode.tcl $folder] status output
    list $status \
        [near [figure $output settle_to_low_us] [expr {0.025 + 0.040 * log(5)}] 0.002] \
        [near [figure $output settle_to_high_us] [expr {0.025 + 0.040 * log(5.9 / 0.5)}] 0.002] \
        [near [figure $output mode_settle_us] [expr {0.025 + 0.040 * log(5.9 / 0.5)}] 0.002] \
        [near [figure $output step_to_low_db] 6.0 0.01] \
        [near [figure $output step_to_high_db] 5.9 0.01] \
        [near [figure $output powerup_low_settle_us] [expr {5 * log(130)}] 0.05] \
        [near [figure $output powerup_low_gain_diff_db] 0.1 0.01] \
        [near [figure $output reset_cm_diff_mv] 2.0 0.05] \
        [near [figure $output reset_itest_diff_pct] [expr {0.52 / 0.5252}] 0.001] \
        [near [figure $output reset_gain_diff_db] 0.1 0.01]
} -result {0 1 1 1 1 1 1 1 1 1 1}

test mode-2 {tone last to low gain, common mode last to high gain} -body {
    set folder [fresh_folder mode_swapped]
    write_mode_run $folder {bump 0.005 gain_tau 40e-9} {gain_tau 10e-9 bump -0.05 cm_tau 40e-9}
    lassign [run_script mode.tcl $folder] status output
    list $status \
        [near [figure $output settle_to_low_us] [expr {0.025 + 0.040 * log(12)}] 0.002] \
        [near [figure $output settle_to_high_us] [expr {0.025 + 0.040 * log(5)}] 0.002] \
        [near [figure $output mode_settle_us] [expr {0.025 + 0.040 * log(12)}] 0.002]
} -result {0 1 1 1}

test mode-3 {GSTEP that never follows the written bit} -body {
    set folder [fresh_folder mode_stuck]
    write_mode_run $folder {after_word 5}
    lassign [run_script mode.tcl $folder] status output
    list [expr {$status != 0}] [figures $output] [string match {*GSTEP and TRIM hold 0 and code 5, not 1*} $output]
} -result {1 0 1}

test mode-4 {a common mode still moving at the end of the record} -body {
    set folder [fresh_folder mode_moving]
    write_mode_run $folder {bump 1.0 cm_tau 100e-9}
    lassign [run_script mode.tcl $folder] status output
    list [expr {$status != 0}] [figures $output] [string match {*still moving*} $output]
} -result {1 0 1}

test mode-5 {a reset that leaves the written code} -body {
    set folder [fresh_folder mode_no_reset]
    write_mode_run $folder {} {} {after_word 5}
    lassign [run_script mode.tcl $folder] status output
    list [expr {$status != 0}] [figures $output] [string match {*reset sequence at the end*} $output]
} -result {1 0 1}

test mode-7 {a plain power-up stepped over its tone} -body {
    set folder [fresh_folder mode_stepped_over]
    write_mode_run $folder {} {} {} {step 30e-9}
    lassign [run_script mode.tcl $folder] status output
    list [expr {$status != 0}] [figures $output] [string match {*fewer than 4*} $output]
} -result {1 0 1}

test mode-6 {no plain power-up, and a garbled change record} -body {
    set folder [fresh_folder mode_missing]
    write_mode_run $folder
    file delete [file join $folder mode_4.dat]
    lassign [run_script mode.tcl $folder] status missing
    write_mode_run $folder
    file copy -force [file join $cases garbled.dat] [file join $folder mode_2.dat]
    lassign [run_script mode.tcl $folder] status_garbled garbled
    list [expr {$status != 0}] [figures $missing] [expr {$status_garbled != 0}] [figures $garbled]
} -result {1 0 1 0}

# ---------------------------------------------------------------- results --

# ------------------------------------------------------- parallel decks --

# A stand-in ngspice on PATH echoes its deck, whose first line is the exit
# status that it returns.
proc fake_ngspice_folder {name} {
    set folder [fresh_folder $name]
    set bin [file join $folder bin]
    file mkdir $bin
    set channel [open [file join $bin ngspice] w]
    puts $channel "#!/bin/sh\ntail -n +2 \"\$2\"\nexit \$(head -n 1 \"\$2\")"
    close $channel
    file attributes [file join $bin ngspice] -permissions 0755
    return $folder
}

proc write_deck {folder name status text} {
    set channel [open [file join $folder $name] w]
    puts $channel $status
    puts $channel $text
    close $channel
}

proc with_fake_ngspice {folder body} {
    set saved $::env(PATH)
    set ::env(PATH) [file join $folder bin]:$saved
    set status [catch {uplevel 1 $body} result]
    set ::env(PATH) $saved
    return -code $status $result
}

test parallel-1 {two decks, logs returned in the order given} -body {
    set folder [fake_ngspice_folder parallel_order]
    write_deck $folder b.sp 0 "value = 2"
    write_deck $folder a.sp 0 "value = 1"
    with_fake_ngspice $folder {
        set outputs [measure::simulate_parallel $folder {b.sp a.sp}]
    }
    list [measure::printed [lindex $outputs 0] value] [measure::printed [lindex $outputs 1] value]
} -result {2 1}

test parallel-2 {an error line in the second log} -body {
    set folder [fake_ngspice_folder parallel_error]
    write_deck $folder a.sp 0 "value = 1"
    write_deck $folder b.sp 0 "Error: no such vector"
    with_fake_ngspice $folder {
        catch {measure::simulate_parallel $folder {a.sp b.sp}} message
    }
    string match {b.sp: Error*} $message
} -result 1

test parallel-3 {a process that stops with a clean log} -body {
    set folder [fake_ngspice_folder parallel_status]
    write_deck $folder a.sp 1 "value = 1"
    write_deck $folder b.sp 0 "value = 2"
    with_fake_ngspice $folder {
        catch {measure::simulate_parallel $folder {a.sp b.sp}} message
    }
    string match {ngspice stopped*} $message
} -result 1

test parallel-5 {a deck in a subfolder runs there and keeps its log there} -body {
    set folder [fake_ngspice_folder parallel_subfolder]
    file mkdir [file join $folder low_gain]
    write_deck $folder a.sp 0 "value = 1"
    write_deck [file join $folder low_gain] a.sp 0 "value = 2"
    with_fake_ngspice $folder {
        set outputs [measure::simulate_parallel $folder {a.sp low_gain/a.sp}]
    }
    list [measure::printed [lindex $outputs 0] value] [measure::printed [lindex $outputs 1] value] \
         [file exists [file join $folder low_gain a.log]]
} -result {1 2 1}

test parallel-4 {no deck} -body {
    catch {measure::simulate_parallel [temporaryDirectory] {}} message
} -result 1


set failed $::tcltest::numTests(Failed)
file delete -force [temporaryDirectory]
cleanupTests
exit [expr {$failed > 0}]
