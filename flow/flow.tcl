# ============================================================================
# flow.tcl  stock OpenROAD flow of nyala_ctrl and its slack
# ============================================================================

# Wall time: 86 s on two cores, of which the flow takes 74 s.

namespace eval flow {
    variable corners {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
}

proc flow::read_file {path} {
    if {![file readable $path]} {
        error "no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Violations left by detailed routing, from the router's own metrics.
proc flow::route_violations {path} {
    set text [flow::read_file $path]
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)} $text -> count]
        || ![string is integer -strict $count] || $count < 0} {
        error "$path holds no count of routing violations"
    }
    return $count
}

# Setup and hold slack in ns from the STA log, which prints them in seconds.
# An unconstrained design reports an infinite slack, which fails here.
proc flow::slacks {text} {
    set slacks {}
    foreach check {setup hold} {
        if {![regexp -line "^${check}_slack (\\S+)\\s*$" $text -> value]
            || ![string is double -strict $value]} {
            error "the timing run printed no $check slack"
        }
        set value [expr {$value * 1e9}]
        if {abs($value) >= 1e6} {
            error "the $check slack is unbounded: no constrained path"
        }
        lappend slacks $value
    }
    return $slacks
}

# Runs a command in folder with its output in log, and fails with it.
proc flow::run {folder log args} {
    set status [catch {exec sh -c "cd '$folder' && \"\$@\" > '$log' 2>&1" sh {*}$args} result]
    if {$status} {
        error "[lindex $args 0] stopped, see [file join $folder $log]: $result"
    }
    return [flow::read_file [file join $folder $log]]
}

proc flow::main {} {
    variable corners
    set root [file dirname [file dirname [file normalize [info script]]]]
    foreach name {FLOW_HOME SIGNOFF_DIR} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
            error "$name does not name a folder"
        }
    }
    set folder [file join $::env(SIGNOFF_DIR) flow]
    file mkdir $folder
    set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]

    # stock flow to the final database; its lvs target is broken as installed
    set start [clock seconds]
    flow::run $folder make.log make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] NYALA_ROOT=$root \
        WORK_HOME=. NUM_CORES=2 finish
    puts "flow wall time [expr {[clock seconds] - $start}] s"

    set results [file join $folder results ihp-sg13g2 nyala_ctrl base]
    set figures [list route_violations [flow::route_violations \
        [file join $folder logs ihp-sg13g2 nyala_ctrl base 5_2_route.json]]]

    # derated slack at each corner
    foreach {corner liberty} $corners {
        set ::env(FLOW_RESULTS) $results
        set ::env(FLOW_LIBERTY) [file join $platform lib $liberty]
        set text [flow::run $folder sta_$corner.log \
            openroad -no_init -exit [file join $root flow sta.tcl]]
        lassign [flow::slacks $text] setup hold
        lappend figures setup_slack_${corner}_ns $setup hold_slack_${corner}_ns $hold
    }
    return $figures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} figures]} {
        puts stderr "flow failed: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
