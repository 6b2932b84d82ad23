# ============================================================================
# whole_run.tcl  whole circuit, trim search then TRIM through nyala_ctrl
# ============================================================================

# CPU time at tt: 106 s with the trim search, code 8 record and the written
# code's 5.65 us run, lna_core, lna_xcap and cm_sense extracted (one ngspice
# thread, signoff sim at tt).

source [file join [file dirname [info script]] measure.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

measure::report {
    set folder [measure::run_folder]
    set files [measure::corner_files]

    measure::register_image $folder $root

    # trim search and code 8 through the code sources
    measure::compose_deck [file join $root benches whole_code8.sp] $root \
        [file join $folder code8.sp] {*}$files {}
    set code [measure::printed [measure::simulate $folder code8.sp] trim_code]

    # reset, serial write of the code, tone
    measure::compose_deck [file join $root benches whole.sp] $root \
        [file join $folder trimmed.sp] {*}$files [list code $code]
    # A co-simulation that did not start leaves these lines.
    measure::simulate $folder trimmed.sp {mismatched XSPICE|can not be reused}

    set tones [exec [info nameofexecutable] [file join $root benches whole.tcl] 2>@1]
    list tone_gain_db [measure::printed $tones tone_gain_db] \
         trim_code [measure::printed $tones trim_code] \
         gstep_pin_v [measure::printed $tones gstep_pin_v] \
         tone_gain_code8_db [measure::printed $tones tone_gain_code8_db]
}
