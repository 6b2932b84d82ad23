# ============================================================================
# p1db.tcl     input 1 dB compression from stepped tones
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

# Gain of each step and the compression point of one record, as a list of
# the small-signal gain and the input power at 1 dB compression.
proc measure::stepped_compression {path plan label} {
    set data [measure::read_table $path {time vod vs}]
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
            error "$label step $k has no tone"
        }

        # available power of a 100 ohm source, and gain over Vs/2
        set power [expr {10 * log10($source * $source / 800.0 / 1e-3)}]
        set gain [expr {20 * log10($output / ($source / 2))}]
        puts [format "%-9s step %2d  %7.2f dBm  %7.3f dB" $label $k $power $gain]
        lappend powers $power
        lappend gains $gain
    }
    list [lindex $gains 0] [measure::compression_point $powers $gains]
}

measure::report {
    set folder [measure::run_folder]
    set plan [measure::read_plan [file join $folder p1db_plan.txt] {frequency step settle steps}]
    lassign [measure::stepped_compression [file join $folder p1db.dat] $plan trimmed] gain p1db
    lassign [measure::stepped_compression [file join $folder p1db_code8.dat] $plan code8] gain8 p1db8

    list gain_small_db $gain p1db_in_dbm $p1db \
         gain_small_code8_db $gain8 p1db_in_code8_dbm $p1db8
}
