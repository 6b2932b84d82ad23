# ============================================================================
# measure.test  tests of the testbench measurement scripts
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches measure.tcl]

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
proc write_steps {folder gain cubic} {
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
    write_table [file join $folder p1db.dat] {time vod vs} $rows
    set channel [open [file join $folder p1db_plan.txt] w]
    puts $channel "frequency 1E+09\nstep 5E-09\nsettle 2E-09\nsteps 16"
    close $channel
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

test p1db-1 {cubic amplifier, 1 dB fall placed at -20 dBm} -body {
    set folder [fresh_folder p1db]
    set ratio [expr {pow(10, -0.05)}]
    set cubic [expr {4 * (1 - $ratio) / (0.75 * (0.002 - 0.0002 * $ratio))}]
    write_steps $folder 4.0 $cubic
    lassign [run_script p1db.tcl $folder] status output
    list $status \
        [near [figure $output p1db_in_dbm] -20.0 0.01] \
        [near [figure $output gain_small_db] [expr {20 * log10(4 - 0.75 * $cubic * 0.0002)}] 0.001]
} -result {0 1 1}

test p1db-2 {no data file} -body {
    set folder [fresh_folder p1db_missing]
    file copy [file join $cases plan_no_settle.txt] [file join $folder p1db_plan.txt]
    lassign [run_script p1db.tcl $folder] status output
    list [expr {$status != 0}] [figures $output]
} -result {1 0}

test p1db-3 {plan without a settling time} -body {
    set folder [fresh_folder p1db_plan]
    write_steps $folder 4.0 100.0
    file copy -force [file join $cases plan_no_settle.txt] [file join $folder p1db_plan.txt]
    lassign [run_script p1db.tcl $folder] status output
    list [expr {$status != 0}] [figures $output]
} -result {1 0}

foreach {name file} {4 garbled.dat 5 short_row.dat 6 no_column.dat} {
    test p1db-$name "damaged data file $file" -body {
        set folder [fresh_folder p1db_$name]
        write_steps $folder 4.0 100.0
        file copy -force [file join $cases $file] [file join $folder p1db.dat]
        lassign [run_script p1db.tcl $folder] status output
        list [expr {$status != 0}] [figures $output]
    } -result {1 0}
}

test p1db-7 {a linear amplifier has no compression point} -body {
    set folder [fresh_folder p1db_linear]
    write_steps $folder 4.0 0.0
    lassign [run_script p1db.tcl $folder] status output
    list [expr {$status != 0}] [figures $output]
} -result {1 0}

# ------------------------------------------------------------------- whole --

test whole-1 {gain of 5 over vs/2 with offset and second harmonic} -body {
    set folder [fresh_folder whole]
    set pi [expr {acos(-1)}]
    set rows {}
    for {set i 0} {$i <= 5000} {incr i} {
        set t [expr {$i * 10e-12}]
        set vs [expr {0.01 * sin(2 * $pi * 1e9 * $t)}]
        lappend rows [list $t [expr {0.1 + 2.5 * $vs + 0.002 * cos(4 * $pi * 1e9 * $t)}] $vs]
    }
    write_table [file join $folder whole.dat] {time vod vs} $rows
    set channel [open [file join $folder whole_plan.txt] w]
    puts $channel "frequency 1E+09\nstart 2E-08\nstop 5E-08"
    close $channel
    lassign [run_script whole.tcl $folder] status output
    list $status [near [figure $output tone_gain_db] [expr {20 * log10(5)}] 1e-3]
} -result {0 1}

test whole-2 {no plan file} -body {
    set folder [fresh_folder whole_missing]
    file copy [file join $cases garbled.dat] [file join $folder whole.dat]
    lassign [run_script whole.tcl $folder] status output
    list [expr {$status != 0}] [figures $output]
} -result {1 0}

# ----------------------------------------------------------------- startup --

# Start-up records of 150 us in 0.1 us steps, rails as first-order settling.
proc write_startup {name vddc vcm} {
    set folder [fresh_folder $name]
    set rows {}
    for {set i 0} {$i <= 1500} {incr i} {
        set t [expr {$i * 0.1e-6}]
        lappend rows [list $t [expr $vddc] [expr $vcm]]
    }
    write_table [file join $folder startup.dat] {time vddc vcm} $rows
    return $folder
}

test startup-1 {core rail settles last} -body {
    set folder [write_startup startup_vddc_last \
        {1.2 * (1 - exp(-$t / 10e-6))} {0.5 * (1 - exp(-$t / 5e-6))}]
    lassign [run_script settle.tcl $folder] status output
    list $status [near [figure $output settle_us] [expr {10 * log(120)}] 0.01]
} -result {0 1}

test startup-2 {output common mode settles last, from above} -body {
    set folder [write_startup startup_vcm_last \
        {1.2 * (1 - exp(-$t / 3e-6))} {0.5 + 0.3 * exp(-$t / 12e-6)}]
    lassign [run_script settle.tcl $folder] status output
    list $status [near [figure $output settle_us] [expr {12 * log(30)}] 0.01]
} -result {0 1}

test startup-3 {a rail still moving at the end of the record} -body {
    set folder [write_startup startup_moving \
        {1.2 * (1 - exp(-$t / 60e-6))} {0.5 * (1 - exp(-$t / 5e-6))}]
    lassign [run_script settle.tcl $folder] status output
    list [expr {$status != 0}] [figures $output]
} -result {1 0}

test startup-4 {no record} -body {
    lassign [run_script settle.tcl [fresh_folder startup_missing]] status output
    list [expr {$status != 0}] [figures $output]
} -result {1 0}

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

# ---------------------------------------------------------------- results --

set failed $::tcltest::numTests(Failed)
file delete -force [temporaryDirectory]
cleanupTests
exit [expr {$failed > 0}]
