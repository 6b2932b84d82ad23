# ============================================================================
# model_run.tcl  model fitted to the transistors, then its tone records
# ============================================================================

source [file join [file dirname [info script]] model_fit.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# ------------------------------------------------------------------- plan --
# The fit window is three levels from the fourth of the staircase (-37, -34
# and -31 dBm) on, where the ss_cold compression is still a straight line
# against power. It moves up a level where a level compresses by less than
# model::least_compression, which only the linear ff_cold corner does. The
# -40 dBm level is left out because the step up from the reference adds
# about 1e-5 of gain change of its own there, which the reference's repeat
# does not see (0.3 dB of IIP3 at ff_cold). The levels above the window are
# printed to show where the compression bends. The low-gain mode is more
# linear and has a ninth level, -22 dBm, which its window reaches at ff_cold.
set fit_first     3
set fit_count     3
set pole_points   {1e8 1e9 2e9}
set sample_s      5e-12
set settle        2000
set record        10000
set tone_dbm      -35
set small_dbm     -50
set tones_hz      {1.00e9 1.02e9}
set spacing_hz    20e6

# Mode of each deck: file tag and GSTEP level.
set modes         {high 0 low 1}

# IIP3 of the model from a two-tone record at the trim code.
proc model_iip3 {folder name parameters code gain_step} {
    global sample_s settle record tone_dbm tones_hz spacing_hz
    lassign $tones_hz lower upper
    set amplitude [model::source_amplitude $tone_dbm]
    set samples [model::run $folder $name $parameters $code \
                     [list [list $lower $amplitude 0] [list $upper $amplitude 0]] \
                     $settle $record $gain_step]
    set powers {}
    foreach frequency [list $lower $upper [expr {$lower - $spacing_hz}] [expr {$upper + $spacing_hz}]] {
        lappend powers [model::load_dbm [model::tone $samples $sample_s $frequency]]
    }
    model::two_tone_iip3 $tone_dbm {*}$powers
}

# Gain of the model at 1 GHz from a small tone at the trim code.
proc model_gain_1g_db {folder name parameters code gain_step} {
    global sample_s settle record small_dbm
    set amplitude [model::source_amplitude $small_dbm]
    set samples [model::run $folder $name $parameters $code \
                     [list [list 1e9 $amplitude 0]] $settle $record $gain_step]
    expr {20 * log10([model::tone $samples $sample_s 1e9] / ($amplitude / 2))}
}

# Gain and poles at the trim code, the gain step a code and the gain at
# 1 GHz from the ac records of one mode.
proc ac_fit {folder mode code} {
    global pole_points
    set ac [measure::read_table [file join $folder model_${mode}_ac_$code] {frequency gain}]
    set fit [model::fit_poles $ac $pole_points]
    set step_code [expr {$code == 8 ? 9 : $code}]
    set other [model::fit_poles \
                   [measure::read_table [file join $folder model_${mode}_ac_$step_code] \
                        {frequency gain}] $pole_points]
    set code8 [model::fit_poles \
                   [measure::read_table [file join $folder model_${mode}_ac_8] {frequency gain}] \
                   $pole_points]
    dict set fit step_db [expr {([dict get $other gain_db] - [dict get $code8 gain_db])
                                / ($step_code - 8)}]
    dict set fit ac_1g_db [expr {20 * log10([model::gain_at $ac 1e9])}]
    set records [list $code $fit]
    if {$step_code != $code} {
        lappend records $step_code $other
    }
    if {$code != 8} {
        lappend records 8 $code8
    }
    foreach {record_code record} $records {
        if {[dict get $record poles] == 1} {
            puts [format "%-4s code %2d  one pole at %.4g Hz, as no two real poles fit;\
                    it misses %g Hz by %.2f dB" $mode $record_code [dict get $record pole1_hz] \
                      [lindex $pole_points end] [dict get $record miss_db]]
        }
    }
    return $fit
}

# Cubic term of the low-gain mode from its top level alone, where no three
# levels compress by model::least_compression. At ff_cold that mode's gain
# rises by up to 2e-4 from -37 to -28 dBm before it compresses, so its cubic
# term is small and of either sign below -25 dBm. The top level's
# compression gives the term that matters for strong signals, and the fit
# spread is then not measured. A top level that does not compress fails.
proc top_level_cubic {mode stair_code levels reason} {
    variable ::model::least_compression
    set reference [expr {([lindex $levels 0 2] + [lindex $levels 1 2]) / 2}]
    set xref [expr {([lindex $levels 0 1] + [lindex $levels 1 1]) / 2}]
    set index 0
    foreach level $levels {
        lassign $level power x gain
        puts [format "%-4s code %2d  level %d  %7.2f dBm  gain %8.4f dB  compression %10.3e" \
                  $mode $stair_code $index $power [expr {20 * log10($gain)}] \
                  [expr {$gain / $reference - 1}]]
        incr index
    }
    lassign [lindex $levels end] power x gain
    set compression [expr {$gain / $reference - 1}]
    if {$compression > -$least_compression} {
        error "$reason, and the top level compresses by [format %.1e [expr {-$compression}]] only"
    }
    set a3 [expr {$compression / (0.75 * ($x * $x - $xref * $xref))}]
    puts [format "%-4s code %2d  %s: a3 %.3f /V^2 from the %.2f dBm level alone,\
            fit spread not measured" $mode $stair_code $reason $a3 $power]
    dict create a3 $a3 spread_db {} agreed 1 pair {} floor [expr {abs([lindex $levels 1 2]
                                                                   / [lindex $levels 0 2] - 1)}]
}

# Cubic term of one staircase, with its levels printed. A window or a fit
# that cannot be had is an error, which the caller judges.
proc cubic_fit {folder mode stair_code} {
    global fit_first fit_count
    set plan [measure::read_plan [file join $folder model_${mode}_plan.txt] \
                  {frequency step window levels}]
    set data [measure::read_table [file join $folder model_${mode}_stair_$stair_code] \
                  {time vod vs}]
    set levels [model::staircase_levels $data [dict get $plan frequency] \
                    [dict get $plan step] [dict get $plan window] [dict get $plan levels]]
    if {[catch {model::fit_window $levels $fit_first $fit_count} fit_window]} {
        if {$mode ne "low" || ![string match "no * levels from level * on compress by *" $fit_window]} {
            error $fit_window
        }
        return [top_level_cubic $mode $stair_code $levels $fit_window]
    }

    set reference [expr {([lindex $levels 0 2] + [lindex $levels 1 2]) / 2}]
    set xref [expr {([lindex $levels 0 1] + [lindex $levels 1 1]) / 2}]
    set index 0
    foreach level $levels {
        lassign $level power x gain
        set line [format "%-4s code %2d  level %d  %7.2f dBm  gain %8.4f dB" \
                      $mode $stair_code $index $power [expr {20 * log10($gain)}]]
        if {$index >= 2} {
            set compression [expr {$gain / $reference - 1}]
            set a3 [expr {$compression / (0.75 * ($x * $x - $xref * $xref))}]
            append line [format "  compression %10.3e  a3 %8.3f /V^2  IIP3 %6.2f dBm" \
                             $compression $a3 [model::cubic_iip3_dbm $a3]]
            if {$index in $fit_window} {
                append line "  fit"
            }
        }
        puts $line
        incr index
    }

    set result [model::fit_cubic $levels $fit_window]
    puts [format "%-4s code %2d  fit spread %.3f dB between %.2f and %.2f dBm, bound %.2f dB" \
              $mode $stair_code [dict get $result spread_db] {*}[dict get $result pair] \
              $model::agreement_db]
    puts [format "%-4s code %2d  reference repeat moves the gain by %.2e" $mode $stair_code \
              [dict get $result floor]]
    return $result
}

measure::report {
    set folder [measure::run_folder]
    set files [measure::corner_files]

    # transistors in both modes, side by side
    # Each deck runs ac at three codes and the staircase trimmed, the high
    # gain one at code 8 as well.
    set decks {}
    foreach {mode gain_step} $modes {
        measure::compose_deck [file join $root benches model.sp] $root \
            [file join $folder model_$mode.sp] {*}$files [list gstep $gain_step]
        lappend decks model_$mode.sp
    }
    set outputs [measure::simulate_parallel $folder $decks]
    set codes {}
    foreach {mode gain_step} $modes output $outputs {
        set pin [measure::pin_code [list [measure::printed $output gstep_pin]] \
                     [measure::printed $output gstep_rail]]
        if {[measure::printed $output gain_step] != $gain_step || $pin != $gain_step} {
            error "the $mode gain deck ran with GSTEP at [measure::printed $output gstep_pin] V"
        }
        lappend codes [expr {int([measure::printed $output trim_code])}]
    }
    if {[llength [lsort -unique $codes]] != 1} {
        error "the modes trimmed to different codes ($codes), so the model has no one CODE_FIT"
    }
    set code [lindex $codes 0]

    # gain, poles and gain step
    set high [ac_fit $folder high $code]
    set low [ac_fit $folder low $code]

    # cubic term, trimmed in both modes
    # A failed fit at the trimmed code ends the run in either mode.
    # Disagreeing levels only raise the fit spread, which its own row judges
    # in high gain and which is a record in low gain. The model then keeps
    # the least-squares a3 of the whole window, which lies between the
    # levels' own figures, so the IIP3 is still printed beside the spread.
    set cubic_high [cubic_fit $folder high $code]
    set cubic_low [cubic_fit $folder low $code]
    foreach {mode result} [list high $cubic_high low $cubic_low] {
        if {![dict get $result agreed]} {
            puts [format "%-4s code %2d  levels disagree, the model takes the window's\
                    least-squares a3" $mode $code]
        }
    }

    # cubic term at code 8, high gain
    # A code 8 fit that fails or whose levels disagree leaves the untrimmed
    # figures unmeasured and says so.
    set cubic_code8 {}
    if {$code == 8} {
        set cubic_code8 $cubic_high
    } elseif {[catch {cubic_fit $folder high 8} result]} {
        puts "high code  8  fit refused, no untrimmed IIP3: $result"
    } else {
        set cubic_code8 $result
    }
    if {$cubic_code8 ne "" && ![dict get $cubic_code8 agreed]} {
        puts "high code  8  fit refused, no untrimmed IIP3: levels disagree"
    }

    # model records
    set parameters [dict create \
        GAIN_DB [dict get $high gain_db] POLE1_HZ [dict get $high pole1_hz] \
        POLE2_HZ [dict get $high pole2_hz] A3 [dict get $cubic_high a3] \
        STEP_DB [dict get $high step_db] \
        GAIN_LG_DB [dict get $low gain_db] POLE1_LG_HZ [dict get $low pole1_hz] \
        POLE2_LG_HZ [dict get $low pole2_hz] A3_LG [dict get $cubic_low a3] \
        STEP_LG_DB [dict get $low step_db] \
        CODE_FIT $code SAMPLE_S $sample_s]
    model::write_parameters [file join $folder model_parameters.txt] $parameters
    set two_tone [model_iip3 $folder two_tone $parameters $code 0]
    set two_tone_low [model_iip3 $folder two_tone_lg $parameters $code 1]
    set model_1g_db [model_gain_1g_db $folder small_tone $parameters $code 0]
    set model_1g_low_db [model_gain_1g_db $folder small_tone_lg $parameters $code 1]

    set low_spread {}
    if {[dict get $cubic_low spread_db] ne ""} {
        set low_spread [list fit_spread_lg_db [dict get $cubic_low spread_db]]
    }

    set untrimmed_figures {}
    if {$cubic_code8 ne ""} {
        lappend untrimmed_figures fit_spread_code8_db [dict get $cubic_code8 spread_db]
        if {[dict get $cubic_code8 agreed]} {
            set untrimmed [dict replace $parameters A3 [dict get $cubic_code8 a3]]
            set two_tone8 [model_iip3 $folder two_tone_code8 $untrimmed 8 0]
            lappend untrimmed_figures iip3_code8_dbm [dict get $two_tone8 iip3_dbm] \
                a3_code8_per_v2 [dict get $cubic_code8 a3]
        }
    }

    list iip3_dbm [dict get $two_tone iip3_dbm] \
         fit_spread_db [dict get $cubic_high spread_db] \
         gain_err_1g_db [expr {abs($model_1g_db - [dict get $high ac_1g_db])}] \
         gain_err_1g_lg_db [expr {abs($model_1g_low_db - [dict get $low ac_1g_db])}] \
         trim_code $code \
         {*}$untrimmed_figures \
         gain_1g_model_db $model_1g_db gain_1g_ac_db [dict get $high ac_1g_db] \
         gain_db [dict get $high gain_db] pole1_hz [dict get $high pole1_hz] \
         pole2_hz [dict get $high pole2_hz] a3_per_v2 [dict get $cubic_high a3] \
         step_db [dict get $high step_db] \
         iip3_lg_dbm [dict get $two_tone_low iip3_dbm] \
         {*}$low_spread \
         gain_1g_model_lg_db $model_1g_low_db gain_1g_ac_lg_db [dict get $low ac_1g_db] \
         gain_lg_db [dict get $low gain_db] pole1_lg_hz [dict get $low pole1_hz] \
         pole2_lg_hz [dict get $low pole2_hz] a3_lg_per_v2 [dict get $cubic_low a3] \
         step_lg_db [dict get $low step_db]
}
