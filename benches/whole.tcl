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

# The GSTEP and TRIM pins at the end of the trimmed record must hold the
# written bit and code, so that a register that never ran can't pass. The
# level of GSTEP is returned with the code.
proc measure::held_pins {path plan} {
    set data [measure::read_table $path {time pinstep pin3 pin2 pin1 pin0}]
    set rail [dict get $plan vdd]

    set levels {}
    foreach pin {pin3 pin2 pin1 pin0} {
        lappend levels [lindex [dict get $data $pin] end]
    }
    set code [measure::pin_code $levels $rail]
    if {$code != [dict get $plan code]} {
        error "the TRIM pins hold code $code, not the written [dict get $plan code]"
    }

    set level [lindex [dict get $data pinstep] end]
    set step [measure::pin_code [list $level] $rail]
    if {$step != [dict get $plan step]} {
        error "GSTEP holds $step, not the written gain-step bit [dict get $plan step]"
    }
    list $code $level
}

measure::report {
    set folder [measure::run_folder]
    set plan [measure::read_plan [file join $folder whole_plan.txt] {frequency start stop code step vdd}]
    set plan8 [measure::read_plan [file join $folder whole_code8_plan.txt] {frequency start stop}]
    lassign [measure::held_pins [file join $folder whole_pins.dat] $plan] code level
    list tone_gain_db [measure::tone_gain [file join $folder whole.dat] $plan] \
         trim_code $code \
         gstep_pin_v $level \
         tone_gain_code8_db [measure::tone_gain [file join $folder whole_code8.dat] $plan8]
}
