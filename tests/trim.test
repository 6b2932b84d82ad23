# ============================================================================
# trim.test  tests of the wafer-sort trim code selection
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root trim trim_select.tcl]

# ---------------------------------------------------------------- helpers --

# Runs the selection script as a tester does and returns its exit status,
# what it printed on stdout and what it wrote on stderr.
proc select {target name} {
    set arguments [list $::script -target $target [file join $::cases $name]]
    lassign [chan pipe] errors writer
    set status [catch {exec [info nameofexecutable] {*}$arguments 2>@ $writer} output options]
    close $writer
    set message [string trim [read $errors]]
    close $errors
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list -1 {} $output]
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output $message]
}

proc code {target name} {
    lindex [select $target $name] 1
}

# ----------------------------------------------------------- known answers --

test known-1 {a target near the reading of code 8} -body {
    select 69.35e-6 trim_ascending.txt
} -result {0 8 {}}

test known-2 {codes near both ends and inside} -body {
    lmap target {51.0e-6 58.0e-6 74.9e-6 85.0e-6} {
        code $target trim_ascending.txt
    }
} -result {0 3 10 15}

test known-3 {half a step beyond either end is still in range} -body {
    lmap target {49.9e-6 86.6e-6} {
        code $target trim_ascending.txt
    }
} -result {0 15}

# ------------------------------------------------------------------- ties --

test tie-1 {midway between codes 4 and 5 keeps code 4} -body {
    select 61.35e-6 trim_ascending.txt
} -result {0 4 {}}

test tie-2 {just either side of the midpoint} -body {
    list [code 61.34e-6 trim_ascending.txt] \
         [code 61.36e-6 trim_ascending.txt]
} -result {4 5}

test tie-3 {readings falling with code, midway keeps the lower code} -body {
    list [code 63.65e-6 trim_descending.txt] \
         [code 63.64e-6 trim_descending.txt] \
         [code 63.66e-6 trim_descending.txt]
} -result {9 10 9}

# ------------------------------------------------------------------ orders --

test order-1 {readings falling with code} -body {
    lmap target {69.35e-6 85.0e-6 58.0e-6 51.0e-6} {
        code $target trim_descending.txt
    }
} -result {7 0 12 15}

test order-2 {lines from code 15 down, with comments and a blank line} -body {
    lmap target {69.35e-6 58.0e-6 85.0e-6} {
        code $target trim_reversed.txt
    }
} -result {8 3 15}

# -------------------------------------------------------------- bad inputs --

test bad-1 {a missing code} -body {
    select 69.35e-6 trim_missing.txt
} -match glob -result {1 {} {trim_select: *has no reading for code 11}}

test bad-2 {a line with three fields} -body {
    select 69.35e-6 trim_garbled.txt
} -match glob -result {1 {} {trim_select: *line 9: expected a code and a reading*}}

test bad-3 {a code read twice} -body {
    select 69.35e-6 trim_duplicate.txt
} -match glob -result {1 {} {trim_select: *line 9: code 5 is read twice}}

test bad-4 {a reading that is not a number} -body {
    select 69.35e-6 trim_nonnumeric.txt
} -match glob -result {1 {} {trim_select: *line 12: reading 'n/a' is not a positive current}}

test bad-5 {a code beyond 15} -body {
    select 69.35e-6 trim_code_range.txt
} -match glob -result {1 {} {trim_select: *'16' is not a code from 0 to 15}}

test bad-6 {a zero reading} -body {
    select 69.35e-6 trim_zero.txt
} -match glob -result {1 {} {trim_select: *line 3: reading '0' is not a positive current}}

test bad-7 {target more than half a step beyond either end} -body {
    list [select 86.7e-6 trim_ascending.txt] [select 49.8e-6 trim_ascending.txt] \
         [select 86.7e-6 trim_descending.txt]
} -match glob -result {{1 {} {trim_select: target 8.67e-05 A lies outside the trim range 4.985e-05 to 8.665e-05 A}} {1 {} *outside*} {1 {} *outside*}}

test bad-8 {readings that do not change with the code} -body {
    select 69.38e-6 trim_flat.txt
} -match glob -result {1 {} {trim_select: the readings do not change with the code}}

test bad-9 {a target that is not a positive number} -body {
    list [select 69.4uA trim_ascending.txt] [select -69.35e-6 trim_ascending.txt] \
         [select NaN trim_ascending.txt]
} -match glob -result {{1 {} {*'69.4uA' is not a positive*}} {1 {} *not a positive*} {1 {} *not a positive*}}

test bad-10 {a readings file that does not exist} -body {
    select 69.35e-6 trim_nofile.txt
} -match glob -result {1 {} {trim_select: can't read *trim_nofile.txt}}

test bad-11 {no target argument} -body {
    set status [catch {exec [info nameofexecutable] $script \
        [file join $cases trim_ascending.txt] 2>@1} output]
    list $status [string match usage:* $output]
} -result {1 1}

# --------------------------------------------------------------- testbench --

source [file join $root benches trim_run.tcl]
configure -tmpdir [file join $root build tests]
file mkdir [temporaryDirectory]

# Feeds text to session::wait as if ngspice had printed it.
proc session_output {text mark} {
    lassign [chan pipe] reader writer
    puts -nonewline $writer $text
    close $writer
    set session::pipe $reader
    set session::log [open /dev/null w]
    set status [catch {session::wait $mark} result]
    close $reader
    close $session::log
    list $status $result
}

test bench-1 {written readings give the production script's code} -body {
    set path [file join [temporaryDirectory] readings.txt]
    set readings {}
    for {set code 0} {$code < 16} {incr code} {
        lappend readings $code [expr {85.5e-6 - 2.3e-6 * $code}]
    }
    write_readings $path $readings "a falling ramp"
    exec [info nameofexecutable] $script -target 62.0e-6 $path
} -result 10

test bench-2 {session output up to the mark} -body {
    session_output "print itest\nitest = 6.9e-05\ntrim step 1 done\nlater\n" "trim step 1 done"
} -result {0 {print itest
itest = 6.9e-05
}}

test bench-3 {an error line or a session that ends fails} -body {
    list [lindex [session_output "Error: no such vector\ntrim step 2 done\n" "trim step 2 done"] 0] \
         [lindex [session_output "itest = 6.9e-05\n" "trim step 3 done"] 0] \
         [lindex [session_output "op\nbadcommand: no such command available in ngspice\ntrim step 4 done\n" "trim step 4 done"] 0]
} -result {1 1 1}

# ---------------------------------------------------------------- results --

set failed $::tcltest::numTests(Failed)
file delete -force [temporaryDirectory]
cleanupTests
exit [expr {$failed > 0}]
