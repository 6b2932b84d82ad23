# ============================================================================
# p1db.tcl     input 1 dB compression from stepped tones
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

measure::report {
    set folder [measure::run_folder]
    set plan [measure::read_plan [file join $folder p1db_plan.txt] {frequency step settle steps}]
    set data [measure::read_table [file join $folder p1db.dat] {time vod vs}]
    dict with plan {}
    set times [dict get $data time]

    set powers {}
    set gains {}
    for {set k 0} {$k < int($steps)} {incr k} {
        set start [expr {$k * $step + $settle}]
        set stop [expr {($k + 1) * $step}]
        set output [measure::fundamental $times [dict get $data vod] $frequency $start $stop]
        set source [measure::fundamental $times [dict get $data vs] $frequency $start $stop]
        if {$source <= 0 || $output <= 0} {
            error "step $k has no tone"
        }

        # available power of a 100 ohm source, and gain over Vs/2
        set power [expr {10 * log10($source * $source / 800.0 / 1e-3)}]
        set gain [expr {20 * log10($output / ($source / 2))}]
        puts [format "step %2d  %7.2f dBm  %7.3f dB" $k $power $gain]
        lappend powers $power
        lappend gains $gain
    }

    list gain_small_db [lindex $gains 0] \
         p1db_in_dbm [measure::compression_point $powers $gains]
}
