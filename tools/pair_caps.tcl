# ============================================================================
# pair_caps.tcl  wiring capacitance of the core's differential pairs
# ============================================================================

namespace eval pair_caps {
    variable pairs {COP CON  TP TN  G1P G1N  G2P G2N  INP INN}
    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18}
}

# A SPICE value in farads: plain, with an exponent, or with one scale letter.
proc pair_caps::value {text} {
    variable scale
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnuma])f?$} $text -> number letter]
            && [string is double -strict $number]} {
        return [expr {$number * [dict get $scale [string tolower $letter]]}]
    }
    error "not a capacitance: $text"
}

# Capacitance on each net, in farads. A capacitor counts in full on both its
# nets, so a coupling capacitor loads each side, as it does at one end when the
# other is held.
proc pair_caps::read_netlist {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set text [regsub -all {\n\+} $text " "]

    set totals [dict create]
    set count 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {![string match -nocase {c*} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            error "$path line $number: a capacitor needs two nets and a value"
        }
        lassign $fields name first second text
        if {[catch {value $text} farads]} {
            error "$path line $number: $farads"
        }
        foreach net [list $first $second] {
            if {$net eq "0"} continue
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
            dict set totals $net [expr {[dict get $totals $net] + $farads}]
        }
        incr count
    }
    if {$count == 0} {
        error "$path holds no capacitor"
    }
    return $totals
}

# Rows {P N cP cN percent}, in fF, the difference in percent of the pair's mean.
proc pair_caps::table {totals} {
    variable pairs
    set rows {}
    foreach {p n} $pairs {
        foreach net [list $p $n] {
            if {![dict exists $totals $net]} {
                error "net $net carries no capacitance in the extracted netlist"
            }
        }
        set cp [expr {[dict get $totals $p] * 1e15}]
        set cn [expr {[dict get $totals $n] * 1e15}]
        if {$cp + $cn <= 0} {
            error "pair $p/$n carries no capacitance"
        }
        lappend rows [list $p $n $cp $cn [expr {200.0 * ($cp - $cn) / ($cp + $cn)}]]
    }
    return $rows
}

proc pair_caps::format_table {rows} {
    set lines [list [format "%-5s %-5s %9s %9s %8s" Pair "" "P (fF)" "N (fF)" "P-N (%)"]]
    foreach row $rows {
        lassign $row p n cp cn percent
        lappend lines [format "%-5s %-5s %9.2f %9.2f %+8.1f" $p $n $cp $cn $percent]
    }
    return [join $lines \n]
}

proc pair_caps::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh tools/pair_caps.tcl EXTRACTED.spice"
        return 2
    }
    if {[catch {table [read_netlist [lindex $arguments 0]]} rows]} {
        puts stderr "pair_caps: $rows"
        return 1
    }
    puts [format_table $rows]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [pair_caps::main $::argv]
}
