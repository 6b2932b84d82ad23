# ============================================================================
# whole.tcl    gain of one tone over whole periods
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

# Gain in dB of the tone over Vs/2 in the plan's window of one record.
proc measure::tone_gain {path plan} {
    set data [measure::read_table $path {time vod vs}]
    dict with plan {}
    set times [dict get $data time]

    set output [measure::fundamental $times [dict get $data vod] $frequency $start $stop]
    set source [measure::fundamental $times [dict get $data vs] $frequency $start $stop]
    if {$source <= 0 || $output <= 0} {
        error "no tone in the window of $path"
    }
    expr {20 * log10($output / ($source / 2))}
}

# The TRIM pins at the end of the trimmed record must hold the written code,
# so that a register that never ran can't pass.
proc measure::held_code {path plan} {
    set data [measure::read_table $path {time pin3 pin2 pin1 pin0}]
    set levels {}
    foreach pin {pin3 pin2 pin1 pin0} {
        lappend levels [lindex [dict get $data $pin] end]
    }
    set code [measure::pin_code $levels [dict get $plan vdd]]
    if {$code != [dict get $plan code]} {
        error "the TRIM pins hold code $code, not the written [dict get $plan code]"
    }
    return $code
}

measure::report {
    set folder [measure::run_folder]
    set plan [measure::read_plan [file join $folder whole_plan.txt] {frequency start stop code vdd}]
    set plan8 [measure::read_plan [file join $folder whole_code8_plan.txt] {frequency start stop}]
    list tone_gain_db [measure::tone_gain [file join $folder whole.dat] $plan] \
         trim_code [measure::held_code [file join $folder whole_pins.dat] $plan] \
         tone_gain_code8_db [measure::tone_gain [file join $folder whole_code8.dat] $plan8]
}
