# ============================================================================
# p1db.tcl     input 1 dB compression from stepped tones
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

measure::report {
    set folder [measure::run_folder]
    set plan [measure::read_plan [file join $folder p1db_plan.txt] {frequency step settle steps}]
    lassign [measure::stepped_compression [file join $folder p1db.dat] $plan trimmed] gain p1db
    lassign [measure::stepped_compression [file join $folder p1db_code8.dat] $plan code8] gain8 p1db8

    list gain_small_db $gain p1db_in_dbm $p1db \
         gain_small_code8_db $gain8 p1db_in_code8_dbm $p1db8
}
