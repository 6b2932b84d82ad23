# ============================================================================
# p1db_run.tcl  input 1 dB compression, staircase then held tones
# ============================================================================
# CPU time at tt in the low-gain mode (argument low_gain): 3.6 min for the two
# staircases side by side, then 14 min for the held tones side by side.

source [file join [file dirname [info script]] measure.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# Power and gain of the tone in one window of a record.
proc window_gain {data frequency start stop} {
    set times [dict get $data time]
    set output [measure::fundamental $times [dict get $data vod] $frequency $start $stop]
    set source [measure::fundamental $times [dict get $data vs] $frequency $start $stop]
    if {$source <= 0 || $output <= 0} {
        error "no tone in the window from $start to $stop"
    }
    list [expr {10 * log10($source * $source / 800.0 / 1e-3)}] \
         [expr {20 * log10($output / ($source / 2))}]
}

# Compression point between the two held levels of one record.
proc held_point {folder name} {
    set plan [measure::read_plan [file join $folder ${name}_plan.txt] \
                  {frequency reference_start reference_stop low_stop high_stop window}]
    dict with plan {}
    set data [measure::read_table [file join $folder $name.dat] {time vod vs}]
    set small [lindex [window_gain $data $frequency $reference_start $reference_stop] 1]
    set points {}
    foreach stop [list $low_stop $high_stop] {
        lassign [window_gain $data $frequency [expr {$stop - $window}] $stop] power held
        puts [format "held      %7.2f dBm  %6.3f dB compression  (%s)" \
                  $power [expr {$small - $held}] $name]
        lappend points [list $power [expr {$small - $held}]]
    }
    list $small [measure::held_compression_point {*}$points]
}

set mode high_gain
if {[llength $argv] > 0} {
    set mode [lindex $argv 0]
}
if {$mode ni {high_gain low_gain}} {
    puts stderr "p1db_run.tcl: unknown mode '$mode'"
    exit 1
}

# The low-gain mode runs the 1 GHz and 100 MHz staircases side by side, each
# with its own trim search, then holds both tones near their estimates.
if {$mode eq "low_gain"} {
    measure::report {
        set folder [measure::run_folder]
        set files [measure::corner_files]

        measure::compose_deck [file join $root benches p1db.sp] $root \
            [file join $folder staircase.sp] {*}$files {gstep 1 code8 0}
        measure::compose_deck [file join $root benches p1db_low.sp] $root \
            [file join $folder low.sp] {*}$files {gstep 1 code -1}
        lassign [measure::simulate_parallel $folder {staircase.sp low.sp}] output low_output
        set code [measure::printed $output trim_code]
        if {[measure::printed $low_output trim_code] != $code} {
            error "the two staircases found different trim codes"
        }
        set plan [measure::read_plan [file join $folder p1db_plan.txt] {frequency step settle steps}]
        set fast [lindex [measure::stepped_compression [file join $folder p1db.dat] $plan 1GHz] 1]
        set plan [measure::read_plan [file join $folder p1db_low_plan.txt] {frequency step settle steps}]
        set slow [lindex [measure::stepped_compression [file join $folder p1db_low.dat] $plan 100MHz] 1]

        measure::compose_deck [file join $root benches p1db_held.sp] $root \
            [file join $folder held.sp] {*}$files \
            [list gstep 1 code $code low [format %.3f [expr {$fast - 1.5}]]]
        measure::compose_deck [file join $root benches p1db_held.sp] $root \
            [file join $folder held_100m.sp] {*}$files \
            [list gstep 1 code $code low [format %.3f [expr {$slow - 1.5}]] \
                 fin 100e6 tref 200e-9 window 100e-9 tmax 250e-12]
        measure::simulate_parallel $folder {held.sp held_100m.sp}
        lassign [held_point $folder p1db_held] small point
        lassign [held_point $folder p1db_held_100m] small_100m point_100m

        list gain_small_db $small p1db_in_dbm $point p1db_staircase_dbm $fast \
             gain_small_100m_db $small_100m p1db_100m_dbm $point_100m \
             p1db_100m_staircase_dbm $slow trim_code $code
    }
    exit 0
}

measure::report {
    set folder [measure::run_folder]
    set files [measure::corner_files]

    # staircase, trimmed and at code 8
    measure::compose_deck [file join $root benches p1db.sp] $root \
        [file join $folder staircase.sp] {*}$files {}
    set output [measure::simulate $folder staircase.sp]
    set code [measure::printed $output trim_code]
    set stair [exec [info nameofexecutable] [file join $root benches p1db.tcl] 2>@1]
    foreach line [split $stair "\n"] {
        if {![regexp {^\w+ = } $line]} {
            puts $line
        }
    }
    set fast [measure::printed $stair p1db_in_dbm]

    # held tones 1.5 dB below and 0.5 dB above the trimmed staircase estimate
    # A held tone compresses from about as much as the staircase shows (ss_cold)
    # to 1.1 dB more (hot corners at high VDD), so the pair spans 2 dB.
    # The 100 MHz staircase, a record without a limit, runs beside them.
    measure::compose_deck [file join $root benches p1db_held.sp] $root \
        [file join $folder held.sp] {*}$files \
        [list code $code low [format %.3f [expr {$fast - 1.5}]]]
    measure::compose_deck [file join $root benches p1db_low.sp] $root \
        [file join $folder low.sp] {*}$files [list code $code]
    measure::simulate_parallel $folder {held.sp low.sp}
    lassign [held_point $folder p1db_held] small point

    set plan [measure::read_plan [file join $folder p1db_low_plan.txt] {frequency step settle steps}]
    lassign [measure::stepped_compression [file join $folder p1db_low.dat] $plan 100MHz] \
        gain_low p1db_low

    list gain_small_db $small p1db_in_dbm $point \
         gain_small_100m_db $gain_low p1db_100m_staircase_dbm $p1db_low \
         trim_code $code p1db_staircase_dbm $fast \
         gain_small_code8_db [measure::printed $stair gain_small_code8_db] \
         p1db_in_code8_dbm [measure::printed $stair p1db_in_code8_dbm]
}
