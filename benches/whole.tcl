# ============================================================================
# whole.tcl    gain of one tone over whole periods
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

measure::report {
    set folder [measure::run_folder]
    set plan [measure::read_plan [file join $folder whole_plan.txt] {frequency start stop}]
    set data [measure::read_table [file join $folder whole.dat] {time vod vs}]
    dict with plan {}
    set times [dict get $data time]

    set output [measure::fundamental $times [dict get $data vod] $frequency $start $stop]
    set source [measure::fundamental $times [dict get $data vs] $frequency $start $stop]
    if {$source <= 0 || $output <= 0} {
        error "no tone in the window"
    }
    list tone_gain_db [expr {20 * log10($output / ($source / 2))}]
}
