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
# printed to show where the compression bends.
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

# IIP3 of the model from a two-tone record at the trim code.
proc model_iip3 {folder name parameters code} {
    global sample_s settle record tone_dbm tones_hz spacing_hz
    lassign $tones_hz lower upper
    set amplitude [model::source_amplitude $tone_dbm]
    set samples [model::run $folder $name $parameters $code \
                     [list [list $lower $amplitude 0] [list $upper $amplitude 0]] $settle $record]
    set powers {}
    foreach frequency [list $lower $upper [expr {$lower - $spacing_hz}] [expr {$upper + $spacing_hz}]] {
        lappend powers [model::load_dbm [model::tone $samples $sample_s $frequency]]
    }
    model::two_tone_iip3 $tone_dbm {*}$powers
}

measure::report {
    set folder [measure::run_folder]
    set files [measure::corner_files]

    # transistors: ac at three codes, staircase trimmed and at code 8
    measure::compose_deck [file join $root benches model.sp] $root \
        [file join $folder model.sp] {*}$files {}
    set output [measure::simulate $folder model.sp]
    set code [expr {int([measure::printed $output trim_code])}]

    # gain, poles and gain step
    set ac [measure::read_table [file join $folder model_ac_$code] {frequency gain}]
    set fit [model::fit_poles $ac $pole_points]
    set step_code [expr {$code == 8 ? 9 : $code}]
    set other [model::fit_poles \
                   [measure::read_table [file join $folder model_ac_$step_code] {frequency gain}] \
                   $pole_points]
    set code8 [model::fit_poles \
                   [measure::read_table [file join $folder model_ac_8] {frequency gain}] \
                   $pole_points]
    set step_db [expr {([dict get $other gain_db] - [dict get $code8 gain_db]) / ($step_code - 8)}]
    set ac_1g_db [expr {20 * log10([model::gain_at $ac 1e9])}]

    # cubic term, trimmed and at code 8
    set plan [measure::read_plan [file join $folder model_plan.txt] {frequency step window levels}]
    set cubic {}
    foreach stair_code [lsort -unique [list $code 8]] {
        set data [measure::read_table [file join $folder model_stair_$stair_code] {time vod vs}]
        set levels [model::staircase_levels $data [dict get $plan frequency] \
                        [dict get $plan step] [dict get $plan window] [dict get $plan levels]]
        if {[catch {model::fit_window $levels $fit_first $fit_count} fit_window]} {
            if {$stair_code == $code} {
                error $fit_window
            }
            puts "code  8  fit refused, no untrimmed IIP3: $fit_window"
            continue
        }
        set reference [expr {([lindex $levels 0 2] + [lindex $levels 1 2]) / 2}]
        set xref [expr {([lindex $levels 0 1] + [lindex $levels 1 1]) / 2}]
        set index 0
        foreach level $levels {
            lassign $level power x gain
            set line [format "code %2d  level %d  %7.2f dBm  gain %8.4f dB" \
                          $stair_code $index $power [expr {20 * log10($gain)}]]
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
        # A code 8 fit that fails or whose levels disagree leaves the
        # untrimmed figures unmeasured and says so. At the trimmed code a
        # failed fit ends the run, but disagreeing levels only raise
        # fit_spread_db, which its own row judges. The model then keeps the
        # least-squares a3 of the whole window, which lies between the
        # levels' own figures, so iip3_dbm is still printed beside the
        # spread.
        if {[catch {model::fit_cubic $levels $fit_window} result]} {
            if {$stair_code == $code} {
                error $result
            }
            puts "code  8  fit refused, no untrimmed IIP3: $result"
            continue
        }
        dict set cubic $stair_code $result
        set spread [dict get $result spread_db]
        puts [format "code %2d  fit spread %.3f dB between %.2f and %.2f dBm, bound %.2f dB" \
                  $stair_code $spread {*}[dict get $result pair] $model::agreement_db]
        if {![dict get $result agreed]} {
            if {$stair_code == $code} {
                puts [format "code %2d  levels disagree, the model takes the window's\
                        least-squares a3" $stair_code]
            }
            if {$stair_code == 8} {
                puts "code  8  fit refused, no untrimmed IIP3: levels disagree"
            }
        }
        puts [format "code %2d  reference repeat moves the gain by %.2e" $stair_code \
                  [dict get $result floor]]
    }

    # model records
    set parameters [dict create GAIN_DB [dict get $fit gain_db] \
                        POLE1_HZ [dict get $fit pole1_hz] POLE2_HZ [dict get $fit pole2_hz] \
                        A3 [dict get $cubic $code a3] STEP_DB $step_db CODE_FIT $code \
                        SAMPLE_S $sample_s]
    model::write_parameters [file join $folder model_parameters.txt] $parameters
    set two_tone [model_iip3 $folder two_tone $parameters $code]
    set untrimmed_figures {}
    if {[dict exists $cubic 8]} {
        lappend untrimmed_figures fit_spread_code8_db [dict get $cubic 8 spread_db]
        if {[dict get $cubic 8 agreed]} {
            set untrimmed [dict replace $parameters A3 [dict get $cubic 8 a3]]
            set two_tone8 [model_iip3 $folder two_tone_code8 $untrimmed 8]
            lappend untrimmed_figures iip3_code8_dbm [dict get $two_tone8 iip3_dbm] \
                a3_code8_per_v2 [dict get $cubic 8 a3]
        }
    }

    set amplitude [model::source_amplitude $small_dbm]
    set samples [model::run $folder small_tone $parameters $code \
                     [list [list 1e9 $amplitude 0]] $settle $record]
    set model_1g_db [expr {20 * log10([model::tone $samples $sample_s 1e9] / ($amplitude / 2))}]

    list iip3_dbm [dict get $two_tone iip3_dbm] \
         fit_spread_db [dict get $cubic $code spread_db] \
         gain_err_1g_db [expr {abs($model_1g_db - $ac_1g_db)}] \
         trim_code $code \
         {*}$untrimmed_figures \
         gain_1g_model_db $model_1g_db gain_1g_ac_db $ac_1g_db \
         gain_db [dict get $fit gain_db] pole1_hz [dict get $fit pole1_hz] \
         pole2_hz [dict get $fit pole2_hz] a3_per_v2 [dict get $cubic $code a3] \
         step_db $step_db
}
