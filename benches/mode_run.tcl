# ============================================================================
# mode_run.tcl  gain-step change, power-up and reset through nyala_ctrl
# ============================================================================

# CPU time at tt: 660 s in 370 s of wall time, of which the change to low
# gain takes 340 s and the change to high gain 260 s, lna_core, lna_xcap and
# cm_sense extracted (one ngspice thread a deck, signoff sim at tt). ss_hot
# takes 680 s and ss_cold 740 s.

source [file join [file dirname [info script]] measure.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

measure::report {
    set folder [measure::run_folder]
    set files [measure::corner_files]
    set deck [file join $root benches mode.sp]

    measure::register_image $folder $root

    # trim search at 27 C
    measure::compose_deck [file join $root benches mode_code.sp] $root \
        [file join $folder code.sp] {*}$files {}
    set code [measure::printed [measure::simulate $folder code.sp] trim_code]

    # high to low and low to high gain, side by side
    measure::compose_deck $deck $root [file join $folder to_low.sp] {*}$files \
        [list sequence 1 code $code first 0 second 1]
    measure::compose_deck $deck $root [file join $folder to_high.sp] {*}$files \
        [list sequence 2 code $code first 1 second 0]
    # A co-simulation that did not start leaves these lines.
    set failed {mismatched XSPICE|can not be reused}
    measure::simulate_parallel $folder {to_low.sp to_high.sp} $failed

    # A reset 50 us before the tone in the low-gain mode, and a power-up that
    # writes nothing, read in the same window side by side. The plain
    # power-up runs the register too, so that both take the same time steps.
    set stop 150e-6
    set timing [list tframe 1 ttone [expr {$stop - 60e-9}] tstop $stop]
    measure::compose_deck $deck $root [file join $folder reset.sp] {*}$files \
        [list sequence 3 code $code first 1 second 1 treset [expr {$stop - 50e-6}] {*}$timing]
    measure::compose_deck $deck $root [file join $folder plain.sp] {*}$files \
        [list sequence 4 code 8 first 0 second 0 tfirst 1 {*}$timing]
    measure::simulate_parallel $folder {reset.sp plain.sp} $failed

    set figures [exec [info nameofexecutable] [file join $root benches mode.tcl] 2>@1]
    set result [list trim_code $code]
    foreach name {mode_settle_us settle_to_low_us settle_to_high_us step_to_low_db
                  step_to_high_db powerup_low_settle_us powerup_low_gain_diff_db
                  reset_cm_diff_mv reset_itest_diff_pct reset_gain_diff_db} {
        lappend result $name [measure::printed $figures $name]
    }
    set result
}
