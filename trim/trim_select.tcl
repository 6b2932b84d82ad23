#!/usr/bin/env tclsh
# ============================================================================
# trim_select.tcl  nearest trim code from wafer-sort ITEST readings
# ============================================================================

namespace eval trim {
    variable codes 16
    variable usage {usage: trim_select.tcl -target AMPS READINGS

Prints the trim code (0 to 15) whose ITEST reading at 27 C lies nearest the
target. A tie goes to the lower code: a higher code must be nearer by more
than a millionth of the gap to win.

READINGS is a text file with one line for each code, in any order:

    # code  ITEST in A
    0       61.12e-6
    1       62.05e-6
    ...
    15      78.40e-6

Each line holds the code (a decimal integer from 0 to 15) and its reading (a
positive current in amperes), separated by blanks. Text from a # to the end
of the line is a comment, and blank lines are skipped. Every code must appear
exactly once.

AMPS is the target reading in amperes. The trim range spans the lowest to the
highest reading, widened by half a mean step (the span over 15) at each end.
A target outside it gives no code.

Any error is written to stderr and the exit status is 1, with no code printed.}
}

# ---------------------------------------------------------------- readings --

proc trim::number {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    expr {$text == $text && abs($text) < 1e300}
}

# Returns a dict of code to reading from the text of a readings file.
proc trim::parse {text source} {
    variable codes
    set readings [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$source line $number: expected a code and a reading, got '[string trim $line]'"
        }
        lassign $fields code reading
        if {![regexp {^[0-9]+$} $code] || [scan $code %d] >= $codes} {
            error "$source line $number: '$code' is not a code from 0 to [expr {$codes - 1}]"
        }
        set code [scan $code %d]
        if {![trim::number $reading] || $reading <= 0} {
            error "$source line $number: reading '$reading' is not a positive current"
        }
        if {[dict exists $readings $code]} {
            error "$source line $number: code $code is read twice"
        }
        dict set readings $code [expr {double($reading)}]
    }

    set missing {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $readings $code]} {
            lappend missing $code
        }
    }
    if {[llength $missing]} {
        error "$source has no reading for code [join $missing {, }]"
    }
    return $readings
}

# ------------------------------------------------------------------ choice --

# Nearest code to the target. A later code must be nearer by a millionth,
# so a tie keeps the lower code, as the testbenches' own search does.
proc trim::select {readings target} {
    variable codes
    set values [dict values $readings]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high == $low} {
        error "the readings do not change with the code"
    }
    set step [expr {($high - $low) / ($codes - 1)}]
    if {$target < $low - $step / 2 || $target > $high + $step / 2} {
        error [format "target %.6g A lies outside the trim range %.6g to %.6g A" \
            $target [expr {$low - $step / 2}] [expr {$high + $step / 2}]]
    }

    set best -1
    for {set code 0} {$code < $codes} {incr code} {
        set gap [expr {abs([dict get $readings $code] - $target)}]
        if {$best < 0 || $gap < $best_gap * 0.999999} {
            set best $code
            set best_gap $gap
        }
    }
    return $best
}

# -------------------------------------------------------------------- main --

proc trim::main {arguments} {
    variable usage
    if {[llength $arguments] != 3 || [lindex $arguments 0] ne "-target"} {
        puts stderr $usage
        return 1
    }
    lassign $arguments -> target path
    if {[catch {
        if {![trim::number $target] || $target <= 0} {
            error "target '$target' is not a positive current in amperes"
        }
        if {[catch {open $path r} channel]} {
            error "can't read $path"
        }
        set text [read $channel]
        close $channel
        set code [trim::select [trim::parse $text $path] $target]
    } message]} {
        puts stderr "trim_select: $message"
        return 1
    }
    puts $code
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [trim::main $::argv]
}
