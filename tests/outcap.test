# ============================================================================
# outcap.test  tests of the core output capacitance table
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tools outcap.tcl]

configure -tmpdir [file join $root build tests]
file mkdir [temporaryDirectory]

proc case_text {name} {
    return [table::read_text [file join $::cases $name]]
}

# ------------------------------------------------------------------ wiring --

test wiring-1 {COP wiring, CON twice, other nets and cells left out} -body {
    format %.3f [outcap::wiring [case_text outcap_cells.spice]]
} -result 7.000

test wiring-2 {a garbled value fails} -body {
    outcap::wiring [case_text outcap_garbled.spice]
} -returnCodes error -result {wiring capacitor 'Cw2 INP COP 3.0.1e-15' has no plain value}

test wiring-3 {no core in the netlist fails} -body {
    outcap::wiring ".subckt out_buffer VDD VSS COP CON\nC9 COP VSS 40e-15\n.ends\n"
} -returnCodes error -result {no subcircuit lna_core}

test wiring-4 {a schematic core has no wiring} -body {
    outcap::wiring ".subckt lna_core VDDC VSS COP CON\nXR1P VDDC COP VSS rppd w=2e-6 l=7.04e-6 m=1 b=0\n.ends\n"
} -result 0.0

# ----------------------------------------------------------------- fingers --

test fingers-1 {M1 fingers on COP in both orientations, none from CON or dummies} -body {
    outcap::m1_fingers [case_text outcap_cells.spice]
} -result {x1 x2}

test fingers-2 {a core without M1 fails} -body {
    outcap::m1_fingers ".subckt lna_core VDDC VSS COP CON\n.ends\n"
} -returnCodes error -result {no M1 finger on COP}

# ----------------------------------------------------------------- control --

test control-1 {code 12 drives bits 3 and 2 high} -body {
    set lines [split [outcap::control {x1} 12 500e6] \n]
    lmap bit {3 2 1 0} {lsearch -inline $lines "let bit$bit = *"}
} -result {{let bit3 = rail*1} {let bit2 = rail*1} {let bit1 = rail*0} {let bit0 = rail*0}}

test control-2 {capacitances summed over every finger} -body {
    set lines [split [outcap::control {x1 x2} 5 500e6] \n]
    lsearch -inline $lines "let m1_junction = *"
} -result {let m1_junction = 1e15*(@n.xdut.xloop.xcore.x1.nsg13_lv_nmos[cjd]+@n.xdut.xloop.xcore.x2.nsg13_lv_nmos[cjd])}

test compose-1 {a folder without a composed deck fails} -body {
    set folder [file join [temporaryDirectory] outcap]
    file mkdir $folder
    file copy -force [file join $::cases outcap_cells.spice] [file join $folder cells.spice]
    table::write_text [file join $folder run.sp] "* no analyses\n.include cells.spice\n.end\n"
    outcap::compose $folder 12
} -returnCodes error -match glob -result {*is not a composed run deck}

# ---------------------------------------------------------------- results --

set failed $::tcltest::numTests(Failed)
file delete -force [temporaryDirectory]
cleanupTests
exit [expr {$failed > 0}]
