# ============================================================================
# mode.tcl     gain-step change, power-up and reset records
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

# Record and plan of one sequence of mode.sp.
proc measure::mode_record {folder sequence} {
    set plan [measure::read_plan [file join $folder mode_${sequence}_plan.txt] \
                  {frequency ramp written tone latch reset stop code first second vdd}]
    set data [measure::read_table [file join $folder mode_${sequence}.dat] \
                  {time vod vcm vs vddc itest pinstep pin3 pin2 pin1 pin0}]
    list $data $plan
}

# Gain in dB of the tone over Vs/2 between start and stop. The period series
# refuses a window that the simulator stepped over.
proc measure::window_gain {data frequency start stop} {
    set times [dict get $data time]
    measure::period_series $times [dict get $data vod] $frequency $start $stop
    set output [measure::fundamental $times [dict get $data vod] $frequency $start $stop]
    set source [measure::fundamental $times [dict get $data vs] $frequency $start $stop]
    if {$source <= 0 || $output <= 0} {
        error "no tone in the window from $start to $stop"
    }
    expr {20 * log10($output / ($source / 2))}
}

# Mean of one column between start and stop, over whole tone periods.
proc measure::window_mean {data name frequency start stop} {
    set series [measure::period_series [dict get $data time] [dict get $data $name] \
                    $frequency $start $stop]
    set sum 0.0
    foreach period $series {
        set sum [expr {$sum + [lindex $period 1]}]
    }
    expr {$sum / [llength $series]}
}

# The gain-step bit and code that the pins hold at one instant. Either must
# equal the expected value, so that a register that never ran can't pass.
proc measure::mode_pins {data plan at step code label} {
    set times [dict get $data time]
    set rail [dict get $plan vdd]
    set levels {}
    foreach pin {pinstep pin3 pin2 pin1 pin0} {
        lappend levels [measure::sample_at $times [dict get $data $pin] $at]
    }
    set word [measure::pin_code $levels $rail]
    set expected [expr {16 * $step + $code}]
    if {$word != $expected} {
        error "$label: GSTEP and TRIM hold [expr {$word / 16}] and code [expr {$word % 16}], not $step and code $code"
    }
}

# Settling of one mode change, as a list of the time in s from the latch
# edge, the gain before the edge and the final gain. The latch edge is the
# rise of the latch pin, half a bit ahead of the clock edge that loads the
# register. The output common mode
# and the tone amplitude are taken period by period, each against its last
# period. A record that settles in its last 100 ns can't show that it stays.
proc measure::mode_change {data plan label} {
    dict with plan {}
    set code [expr {int($code)}]
    measure::mode_pins $data $plan $latch [expr {int($first)}] $code "$label before the latch edge"
    measure::mode_pins $data $plan $stop [expr {int($second)}] $code "$label at the end"

    set times [dict get $data time]
    set levels {}
    set means {}
    set ends {}
    foreach period [measure::period_series $times [dict get $data vod] $frequency $latch $stop] {
        lappend ends [lindex $period 0]
        if {[lindex $period 2] <= 0} {
            error "$label has no tone at [lindex $period 0] s"
        }
        lappend levels [expr {20 * log10([lindex $period 2])}]
    }
    foreach period [measure::period_series $times [dict get $data vcm] $frequency $latch $stop] {
        lappend means [lindex $period 1]
    }
    set settle [expr {max([measure::settle_time $ends $levels 0.5],
                          [measure::settle_time $ends $means 0.01]) - $latch}]
    if {$settle > $stop - $latch - 100e-9} {
        error "$label still moving [format %.3g [expr {$settle * 1e6}]] us after the latch edge"
    }

    set before [measure::window_gain $data $frequency [expr {$latch - 100e-9}] $latch]
    set after [measure::window_gain $data $frequency [expr {$stop - 100e-9}] $stop]
    list $settle $before $after
}

# Power-up of one record up to its tone, in s.
proc measure::powerup_settle {data plan label} {
    set tone [dict get $plan tone]
    set cut [dict create]
    foreach name {time vddc vcm itest} {
        dict set cut $name {}
    }
    foreach t [dict get $data time] vddc [dict get $data vddc] vcm [dict get $data vcm] \
            itest [dict get $data itest] {
        if {$t > $tone} {
            break
        }
        foreach name {time vddc vcm itest} value [list $t $vddc $vcm $itest] {
            dict lappend cut $name $value
        }
    }
    measure::supply_settle $cut $label
}

# Common mode in V, ITEST in A and gain in dB over the last 50 ns.
proc measure::end_state {data plan} {
    dict with plan {}
    set start [expr {$stop - 50e-9}]
    if {$start < $tone + 5e-9} {
        error "the tone starts too late to be read before $stop s"
    }
    list [measure::window_mean $data vcm $frequency $start $stop] \
         [measure::window_mean $data itest $frequency $start $stop] \
         [measure::window_gain $data $frequency $start $stop]
}

measure::report {
    set folder [measure::run_folder]

    # high to low gain, low to high gain
    lassign [measure::mode_record $folder 1] down down_plan
    lassign [measure::mode_record $folder 2] up up_plan
    if {[dict get $down_plan first] != 0 || [dict get $down_plan second] != 1
        || [dict get $up_plan first] != 1 || [dict get $up_plan second] != 0} {
        error "sequences 1 and 2 do not write high to low and low to high gain"
    }
    lassign [measure::mode_change $down $down_plan "high to low gain"] \
        settle_low high_before low_after
    lassign [measure::mode_change $up $up_plan "low to high gain"] \
        settle_high low_before high_after

    # power-up with the gain-step bit written
    set powerup [measure::powerup_settle $up $up_plan "power-up in low gain"]

    # reset in the low-gain mode against a plain power-up
    lassign [measure::mode_record $folder 3] reset_data reset_plan
    lassign [measure::mode_record $folder 4] plain plain_plan
    measure::mode_pins $reset_data $reset_plan [dict get $reset_plan reset] \
        1 [expr {int([dict get $reset_plan code])}] "reset sequence before the reset"
    measure::mode_pins $reset_data $reset_plan [dict get $reset_plan stop] 0 8 "reset sequence at the end"
    measure::mode_pins $plain $plain_plan [dict get $plain_plan stop] 0 8 "plain power-up at the end"
    if {[dict get $reset_plan stop] != [dict get $plain_plan stop]} {
        error "the reset sequence and the plain power-up end at different times"
    }
    lassign [measure::end_state $reset_data $reset_plan] cm_reset itest_reset gain_reset
    lassign [measure::end_state $plain $plain_plan] cm_plain itest_plain gain_plain
    if {$itest_plain <= 0} {
        error "the plain power-up ends with no core current"
    }

    list mode_settle_us [expr {max($settle_low, $settle_high) * 1e6}] \
         settle_to_low_us [expr {$settle_low * 1e6}] \
         settle_to_high_us [expr {$settle_high * 1e6}] \
         step_to_low_db [expr {$high_before - $low_after}] \
         step_to_high_db [expr {$high_after - $low_before}] \
         powerup_low_settle_us [expr {$powerup * 1e6}] \
         powerup_low_gain_diff_db [expr {abs($low_before - $low_after)}] \
         reset_cm_diff_mv [expr {abs($cm_reset - $cm_plain) * 1e3}] \
         reset_itest_diff_pct [expr {abs($itest_reset - $itest_plain) / $itest_plain * 100}] \
         reset_gain_diff_db [expr {abs($gain_reset - $gain_plain)}]
}
