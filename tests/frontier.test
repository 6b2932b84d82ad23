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
    return [frontier::read_text [file join $::cases $name]]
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
        [dict create code 8 rt 600 r1 950 ic_ma 0.4021 nf_tt 4.8913 \
            nf_ss_hot 5.0087 p1db_ss_cold -22.498 gain_tt 15.306 s11_tt -15.525] \
        [dict create code 15 rt 1000 r1 950 ic_ma failed nf_tt failed \
            nf_ss_hot failed p1db_ss_cold failed gain_tt failed s11_tt failed]]
    set path [file join [temporaryDirectory] frontier.rst]
    frontier::write_table $path $rows
    set lines [split [string trimright [frontier::read_text $path]] \n]
    expr {[join [lrange $lines end-5 end] \n] eq [string trimright [case_text frontier_table.txt]]}
} -result 1

test table-2 {a cell that is not a number is written failed} -body {
    lmap value {0.5 {} 1.2.3 -} {frontier::cell $value %.2f}
} -result {0.50 failed failed failed}

# ---------------------------------------------------------------- results --

set failed $::tcltest::numTests(Failed)
file delete -force [temporaryDirectory]
cleanupTests
exit [expr {$failed > 0}]
