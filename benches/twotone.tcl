# ============================================================================
# twotone.tcl  IIP3 of the transistors from a two-tone record
# ============================================================================

source [file join [file dirname [info script]] model_fit.tcl]

measure::report {
    set folder [measure::run_folder]
    set plan [measure::read_plan [file join $folder twotone_plan.txt] \
                  {lower upper power start stop}]
    dict with plan {}
    set data [measure::read_table [file join $folder twotone.dat] {time vod vs}]
    set times [dict get $data time]
    set spacing [expr {$upper - $lower}]

    # output power of the tones and of both third-order products
    set powers {}
    foreach frequency [list $lower $upper [expr {$lower - $spacing}] [expr {$upper + $spacing}]] {
        set amplitude [measure::fundamental $times [dict get $data vod] $frequency $start $stop]
        lappend powers [model::load_dbm $amplitude]
    }
    set source [measure::fundamental $times [dict get $data vs] $lower $start $stop]
    set input [model::source_dbm $source]
    set result [model::two_tone_iip3 $input {*}$powers]
    puts [format "tones %.2f dBm each, out %.2f and %.2f dBm, products %.2f and %.2f dBm" \
              $input {*}$powers]

    list iip3_dbm [dict get $result iip3_dbm] iip3_low_dbm [dict get $result low_dbm] \
         iip3_high_dbm [dict get $result high_dbm] tone_dbm $input
}
