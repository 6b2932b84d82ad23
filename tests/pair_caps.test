# ============================================================================
# pair_caps.test  tests of the pair capacitance table
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tools pair_caps.tcl]

proc rounded {rows} {
    lmap row $rows {
        lassign $row p n cp cn percent
        list $p $n [format %.2f $cp] [format %.2f $cn] [format %.1f $percent]
    }
}

# ----------------------------------------------------------------- values --

test value-1 {plain, exponent and scale letters} -body {
    lmap text {1e-15 2.5f 0.03p 4fF 7} {format %.3g [pair_caps::value $text]}
} -result {1e-15 2.5e-15 3e-14 4e-15 7}

test value-2 {a word is no value} -body {
    pair_caps::value ten
} -returnCodes error -result {not a capacitance: ten}

# ------------------------------------------------------------------ table --

test table-1 {coupling loads both nets, ground node skipped, continuations joined} -body {
    rounded [pair_caps::table [pair_caps::read_netlist [file join $cases pair_caps.spice]]]
} -result {{COP CON 13.00 9.00 36.4} {TP TN 30.00 30.00 0.0} {G1P G1N 12.00 13.00 -8.0} {G2P G2N 20.00 25.00 -22.2} {INP INN 3.00 4.00 -28.6}}

test table-2 {a missing net fails} -body {
    pair_caps::table [pair_caps::read_netlist [file join $cases pair_caps_no_tn.spice]]
} -returnCodes error -result {net TN carries no capacitance in the extracted netlist}

test read-1 {a garbled value fails with its line} -body {
    pair_caps::read_netlist [file join $cases pair_caps_garbled.spice]
} -returnCodes error -match glob -result {*pair_caps_garbled.spice line 4: not a capacitance: ten}

test read-2 {a missing file or one without capacitors fails} -body {
    list [catch {pair_caps::read_netlist [file join $cases pair_caps_none.spice]} message] $message \
         [catch {pair_caps::read_netlist [file join $cases deck_main.sp]} message] $message
} -match glob -result {1 {cannot read *pair_caps_none.spice} 1 {*deck_main.sp holds no capacitor}}

test main-1 {the command prints the table and fails on a missing file} -body {
    set ok [exec tclsh [file join $root tools pair_caps.tcl] [file join $cases pair_caps.spice]]
    list [lindex [split $ok \n] 1] \
         [catch {exec tclsh [file join $root tools pair_caps.tcl] [file join $cases pair_caps_none.spice]}]
} -result {{COP   CON       13.00      9.00    +36.4} 1}

cleanupTests
