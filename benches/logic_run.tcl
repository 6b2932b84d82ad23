# ============================================================================
# logic_run.tcl  nyala_ctrl benches in Icarus
# ============================================================================

# CPU time: under 1 s for both testbenches.

source [file join [file dirname [info script]] measure.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# Compiles the sources into folder, runs the result and returns what it
# printed. A failed compile or run fails the bench.
proc icarus {folder name sources} {
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources > $log 2>@1} result]} {
        error "iverilog stopped on $name: $result"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "vvp stopped on $name: $output"
    }
    set channel [open $log a]
    puts $channel $output
    close $channel
    foreach line [split $output "\n"] {
        if {![regexp {^\w+ = } $line]} {
            puts $line
        }
    }
    return $output
}

measure::report {
    set folder [measure::run_folder]
    set ctrl [file join $root rtl nyala_ctrl.sv]

    set bench [icarus $folder logic_tb [list $ctrl \
        [file join $root model nyala_front_model.sv] \
        [file join $root benches logic_tb.sv]]]
    set reset [icarus $folder logic_reset_tb [list $ctrl \
        [file join $root benches logic_reset_tb.sv]]]

    list failures [measure::printed $bench failures] \
         unknown_after_reset [measure::printed $reset unknown_after_reset]
}
