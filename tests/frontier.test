# ============================================================================
# frontier.test  tests of the frontier sweep's parser and table
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tools frontier.tcl]

configure -tmpdir [file join $root build tests]
file mkdir [temporaryDirectory]

# ---------------------------------------------------------------- helpers --

proc case_text {name} {
    return [table::read_text [file join $::cases $name]]
}

proc case_figure {name bench corner figure} {
    frontier::figure [frontier::parse_figures [case_text $name] $bench $corner] $figure
}

# ------------------------------------------------------------------ parser --

test parse-1 {figure of the asked corner} -body {
    case_figure frontier_noise.txt noise ss_hot nf_1g_db
} -result 5.0087

test parse-2 {figure of another corner is not taken} -body {
    case_figure frontier_noise.txt noise ss_cold nf_1g_db
} -result failed

test parse-3 {crashed run prints no figure} -body {
    case_figure frontier_failed.txt p1db ss_cold p1db_in_dbm
} -result failed

test parse-4 {garbled values give no number} -body {
    lmap name {gain_min_db s11_max_db gain_1g_db s11_inside} {
        case_figure frontier_garbled.txt ac tt $name
    }
} -result {failed failed failed failed}

test parse-5 {clean values beside garbled ones} -body {
    case_figure frontier_garbled.txt ac tt gain_54m
} -result 20.898

# ------------------------------------------------------------------- table --

test table-1 {known rows, one of them failed} -body {
    set rows [list \
        [dict create name built m1 96 r1 950 nf_ss_hot 4.8637 nf_bcs_hot 5.0912 \
            nf_1g5_tt 5.6093 gain_1g7_ss_hot 13.588 tilt_ss_hot 7.8804 \
            tilt_ss_cold 8.5 s11_ss_hot -14.013 s11_ss_cold -12.488 \
            p1db_ss_hot -20.975 p1db_ss_cold -20] \
        [dict create name m1_64_r900 m1 64 r1 900 nf_ss_hot failed nf_bcs_hot failed \
            nf_1g5_tt failed gain_1g7_ss_hot failed tilt_ss_hot failed \
            tilt_ss_cold failed s11_ss_hot failed s11_ss_cold failed \
            p1db_ss_hot failed p1db_ss_cold failed]]
    set path [file join [temporaryDirectory] frontier.rst]
    frontier::write_table $path $rows 52.4 0
    set lines [split [string trimright [table::read_text $path]] \n]
    expr {[join [lrange $lines end-5 end] \n] eq [string trimright [case_text frontier_table.txt]]}
} -result 1

test table-2 {a cell that is not a number is written failed} -body {
    lmap value {0.5 {} 1.2.3 -} {frontier::cell $value %.2f}
} -result {0.50 failed failed failed}

# ------------------------------------------------------------ sweep points --

test length-1 {rppd length of R1 as built and 10 % lower} -body {
    list [frontier::rppd_length 950] [frontier::rppd_length 855]
} -result {7.04 6.31}

test length-2 {R1 changed in both halves of the extracted core only} -body {
    set core [frontier::set_length [case_text frontier_core.spice] \
        {X\S+ (VDDC CO[PN]|CO[PN] VDDC) VSS rppd } 6.31u 4]
    list [regexp -all {rppd l=6.31u} $core] [regexp -all {rppd l=7.04u} $core] \
        [regexp -all {rppd l=4.35u} $core]
} -result {4 1 1}

test length-3 {a missing stripe fails} -body {
    set core [string map {"X146 VDDC CON" "X146 VDDC CONX"} [case_text frontier_core.spice]]
    frontier::set_length $core {X\S+ (VDDC CO[PN]|CO[PN] VDDC) VSS rppd } 6.31u 4
} -returnCodes error -result {3 of 4 resistors matching X\S+ (VDDC CO[PN]|CO[PN] VDDC) VSS rppd  were changed}

test fingers-1 {M1 narrowed in both halves, M2 and dummies kept} -body {
    set core [frontier::set_fingers [case_text frontier_fingers.spice] 32]
    list [regexp -all -line {^X\S+ \S+ G1P \S+ VSS sg13_lv_nmos } $core] \
        [regexp -all -line {^X\S+ \S+ G1N \S+ VSS sg13_lv_nmos } $core] \
        [regexp -all {sg13_lv_pmos} $core] [regexp -all {INP INP INP VSS} $core] \
        [regexp -all -line {^\.ends$} $core] [lindex [split [string trim $core] \n] end]
} -result {32 32 1 1 1 .ends}

test fingers-2 {M1 widened by repeated fingers with new names} -body {
    set core [frontier::set_fingers [case_text frontier_fingers.spice] 50]
    list [regexp -all -line {^X\S+ \S+ G1N \S+ VSS sg13_lv_nmos } $core] \
        [regexp -all -line {^X1_48 } $core] [regexp -all -line {^X3_49 } $core] \
        [regexp -all -line {^X1 } $core]
} -result {50 1 1 1}

test fingers-3 {halves with unequal fingers fail} -body {
    set text [case_text frontier_fingers.spice]
    regsub -line {^X\S+ CON G1N INN VSS .*$} $text {} text
    frontier::set_fingers $text 32
} -returnCodes error -result {M1 has 48 and 47 fingers in its halves}

test width-1 {replica M1R at an eighth} -body {
    frontier::set_width "XM1R D VB1 XR VSS sg13_lv_nmos w=12u l=0.13u ng=6 m=1\nXM2R TR1 VSS XR XR sg13_lv_pmos w=24u l=0.13u ng=12 m=1" {XM1R } 8 4
} -result "XM1R D VB1 XR VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1\nXM2R TR1 VSS XR XR sg13_lv_pmos w=24u l=0.13u ng=12 m=1"

test width-2 {no replica M1R fails} -body {
    frontier::set_width "XM2R TR1 VSS XR XR sg13_lv_pmos w=24u l=0.13u ng=12 m=1" {XM1R } 8 4
} -returnCodes error -result {0 instances matching XM1R  instead of 1}

test corner-1 {the crossing's table is taken whole} -body {
    set lines [split [string trim [frontier::corner_table [case_text crossings_corners.toml] ss_bcs_hot]] \n]
    list [llength $lines] [lindex $lines 1] [lindex $lines end]
} -result {8 {name = "ss_bcs_hot"} {params = {vdd33 = 3.0}}}

test corner-2 {an unknown crossing fails} -body {
    frontier::corner_table [case_text crossings_corners.toml] tt_nowhere
} -returnCodes error -result {corner tt_nowhere is not in the crossings}

# ---------------------------------------------------------------- results --

set failed $::tcltest::numTests(Failed)
file delete -force [temporaryDirectory]
cleanupTests
exit [expr {$failed > 0}]
