# ============================================================================
# p1db_run.tcl  input 1 dB compression, staircase then held tones
# ============================================================================
# CPU time at tt: 2.5 min for the trimmed and code 8 staircases, then 11 min
# for the held 1 GHz tones. At ss_hot and ss_cold the low-gain mode runs
# beside them: 1.4 and 2.9 min for its 1 GHz and 100 MHz staircases, then
# 11 and 1.3 min for its held tones, so about 14 min of wall time on four
# processes. With the argument records, the low-gain mode and the high-gain
# 100 MHz staircase run at any corner: about 20 min of CPU time.

source [file join [file dirname [info script]] measure.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# Corners at which the sign-off run also holds the low-gain mode's tones:
# the two where the input side limits compression. The held tones take about
# 15 minutes a corner, so the low-gain rows stand at these corners only, and
# make records runs the others (R25).
set low_gain_corners {ss_hot ss_cold}

# The low-gain mode's decks run in this subfolder of the run folder, so
# their records keep apart from the high-gain mode's.
set low_folder low_gain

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

# The low-gain mode's 1 GHz and 100 MHz staircases, each with its own trim
# search, as decks of the low-gain subfolder.
proc low_gain_staircases {folder files} {
    global root low_folder
    set where [file join $folder $low_folder]
    file mkdir $where
    measure::compose_deck [file join $root benches p1db.sp] $root \
        [file join $where staircase.sp] {*}$files {gstep 1 code8 0}
    measure::compose_deck [file join $root benches p1db_low.sp] $root \
        [file join $where low.sp] {*}$files {gstep 1 code -1}
    list $low_folder/staircase.sp $low_folder/low.sp
}

# The low-gain mode's held tones, 1.5 dB below and 0.5 dB above each
# staircase's point. Returns the decks and the staircase figures.
proc low_gain_held {folder files outputs} {
    global root low_folder
    set where [file join $folder $low_folder]
    lassign $outputs output low_output
    set code [measure::printed $output trim_code]
    if {[measure::printed $low_output trim_code] != $code} {
        error "the two low-gain staircases found different trim codes"
    }
    set plan [measure::read_plan [file join $where p1db_plan.txt] {frequency step settle steps}]
    set fast [lindex [measure::stepped_compression [file join $where p1db.dat] $plan 1GHz] 1]
    set plan [measure::read_plan [file join $where p1db_low_plan.txt] {frequency step settle steps}]
    set slow [lindex [measure::stepped_compression [file join $where p1db_low.dat] $plan 100MHz] 1]

    measure::compose_deck [file join $root benches p1db_held.sp] $root \
        [file join $where held.sp] {*}$files \
        [list gstep 1 code $code low [format %.3f [expr {$fast - 1.5}]]]
    measure::compose_deck [file join $root benches p1db_held.sp] $root \
        [file join $where held_100m.sp] {*}$files \
        [list gstep 1 code $code low [format %.3f [expr {$slow - 1.5}]] \
             fin 100e6 tref 200e-9 window 100e-9 tmax 250e-12]
    list [list $low_folder/held.sp $low_folder/held_100m.sp] $code $fast $slow
}

# Figures of the low-gain mode once its held tones have run.
proc low_gain_figures {folder code fast slow} {
    global low_folder
    set where [file join $folder $low_folder]
    lassign [held_point $where p1db_held] small point
    lassign [held_point $where p1db_held_100m] small_100m point_100m
    list gain_small_lg_db $small p1db_lg_in_dbm $point p1db_lg_staircase_dbm $fast \
         gain_small_100m_lg_db $small_100m p1db_100m_lg_dbm $point_100m \
         p1db_100m_lg_staircase_dbm $slow trim_code_lg $code
}

set mode sign_off
if {[llength $argv] > 0} {
    set mode [lindex $argv 0]
}
if {$mode ni {sign_off records}} {
    puts stderr "p1db_run.tcl: unknown argument '$mode'"
    exit 1
}

# ---------------------------------------------------------------- records --
# The low-gain mode at any corner, and the high-gain 100 MHz staircase with
# its own trim search, side by side.
if {$mode eq "records"} {
    measure::report {
        set folder [measure::run_folder]
        set files [measure::corner_files]

        measure::compose_deck [file join $root benches p1db_low.sp] $root \
            [file join $folder low.sp] {*}$files {code -1}
        set decks [concat [low_gain_staircases $folder $files] low.sp]
        set outputs [measure::simulate_parallel $folder $decks]
        lassign [low_gain_held $folder $files [lrange $outputs 0 1]] held code fast slow
        measure::simulate_parallel $folder $held

        set plan [measure::read_plan [file join $folder p1db_low_plan.txt] \
                      {frequency step settle steps}]
        lassign [measure::stepped_compression [file join $folder p1db_low.dat] $plan 100MHz] \
            gain_low p1db_low
        list {*}[low_gain_figures $folder $code $fast $slow] \
             gain_small_100m_db $gain_low p1db_100m_staircase_dbm $p1db_low \
             trim_code [measure::printed [lindex $outputs 2] trim_code]
    }
    exit 0
}

# --------------------------------------------------------------- sign-off --
measure::report {
    set folder [measure::run_folder]
    set files [measure::corner_files]
    set low_gain [expr {[info exists ::env(SIGNOFF_CORNER)]
                        && $::env(SIGNOFF_CORNER) in $low_gain_corners}]

    # staircase, trimmed and at code 8, beside the low-gain staircases
    measure::compose_deck [file join $root benches p1db.sp] $root \
        [file join $folder staircase.sp] {*}$files {}
    set decks staircase.sp
    if {$low_gain} {
        lappend decks {*}[low_gain_staircases $folder $files]
    }
    set outputs [measure::simulate_parallel $folder $decks]
    set code [measure::printed [lindex $outputs 0] trim_code]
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
    measure::compose_deck [file join $root benches p1db_held.sp] $root \
        [file join $folder held.sp] {*}$files \
        [list code $code low [format %.3f [expr {$fast - 1.5}]]]
    set decks held.sp
    if {$low_gain} {
        lassign [low_gain_held $folder $files [lrange $outputs 1 2]] held code_lg fast_lg slow_lg
        if {$code_lg != $code} {
            error "the two modes trimmed to different codes ($code, $code_lg)"
        }
        lappend decks {*}$held
    }
    measure::simulate_parallel $folder $decks
    lassign [held_point $folder p1db_held] small point

    set figures [list gain_small_db $small p1db_in_dbm $point \
                     trim_code $code p1db_staircase_dbm $fast \
                     gain_small_code8_db [measure::printed $stair gain_small_code8_db] \
                     p1db_in_code8_dbm [measure::printed $stair p1db_in_code8_dbm]]
    if {$low_gain} {
        lappend figures {*}[low_gain_figures $folder $code_lg $fast_lg $slow_lg]
    }
    set figures
}
