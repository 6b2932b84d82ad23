# ============================================================================
# p1db_hold.tcl  gain of a held tone against the small-signal gain
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

measure::report {
    set folder [measure::run_folder]
    set plan [measure::read_plan [file join $folder p1db_hold_plan.txt] \
                  {frequency small_start small_stop held_start held_stop}]
    set data [measure::read_table [file join $folder p1db_hold.dat] {time vod vs}]
    dict with plan {}
    set times [dict get $data time]

    set gains {}
    foreach {start stop} [list $small_start $small_stop $held_start $held_stop] {
        set output [measure::fundamental $times [dict get $data vod] $frequency $start $stop]
        set source [measure::fundamental $times [dict get $data vs] $frequency $start $stop]
        if {$source <= 0 || $output <= 0} {
            error "no tone in the window from $start to $stop"
        }
        lappend gains [expr {20 * log10($output / ($source / 2))}]
        lappend powers [expr {10 * log10($source * $source / 800.0 / 1e-3)}]
    }
    lassign $gains small held
    list gain_small_db $small gain_held_db $held \
         held_power_dbm [lindex $powers 1] held_compression_db [expr {$small - $held}]
}
