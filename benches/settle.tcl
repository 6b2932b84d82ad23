# ============================================================================
# settle.tcl   start-up settling of the core rail, current and output
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

# Start-up settling time in us of one record.
proc measure::startup_settle {path} {
    set data [measure::read_table $path {time vddc vcm itest}]
    expr {[measure::supply_settle $data $path] * 1e6}
}

measure::report {
    set folder [measure::run_folder]
    list settle_us [measure::startup_settle [file join $folder startup.dat]] \
         settle_code8_us [measure::startup_settle [file join $folder startup_code8.dat]]
}
