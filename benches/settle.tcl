# ============================================================================
# settle.tcl   start-up settling of the core rail, current and output
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

# Time in us after which the core rail and the output common mode of one
# record stay within 10 mV of their final values, and ITEST, the copy of the
# core rail current, within 2 % of its own.
proc measure::startup_settle {path} {
    set data [measure::read_table $path {time vddc vcm itest}]
    set times [dict get $data time]

    set settle [lindex $times 0]
    foreach name {vddc vcm} {
        set settle [expr {max($settle, [measure::settle_time $times [dict get $data $name] 0.01])}]
    }

    # core current
    set current [dict get $data itest]
    set final [lindex $current end]
    if {$final <= 0} {
        error "$path ends with no core current (ITEST [format %.3g $final] A)"
    }
    set settle [expr {max($settle, [measure::settle_time $times $current [expr {0.02 * $final}]])}]

    # The final value is the last sample, which means little if the record
    # ends while a signal is still moving.
    set end [lindex $times end]
    if {$settle > 0.8 * $end} {
        error "$path still moving after [format %.3g [expr {$settle * 1e6}]] us of a [format %.3g [expr {$end * 1e6}]] us record"
    }
    expr {$settle * 1e6}
}

measure::report {
    set folder [measure::run_folder]
    list settle_us [measure::startup_settle [file join $folder startup.dat]] \
         settle_code8_us [measure::startup_settle [file join $folder startup_code8.dat]]
}
