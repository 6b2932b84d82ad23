# ============================================================================
# plots.test  tests of the datasheet plots' readers
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tools plots.tcl]

configure -tmpdir [file join $root build tests]
file mkdir [temporaryDirectory]

# ---------------------------------------------------------------- readers --

test staircase-1 {trimmed steps only, in order} -body {
    plots::staircase [file join $cases plots_p1db.log]
} -result {{-35.00 14.300} {-34.00 14.298} {-33.00 14.250}}

test staircase-2 {one step or no log fails} -body {
    list [catch {plots::staircase [file join $cases plots_p1db_short.log]} message] $message \
         [catch {plots::staircase [file join $cases plots_nolog.log]}]
} -match glob -result {1 {*fewer than two staircase steps} 1}

test spectrum-1 {two-tone record} -body {
    plots::spectrum [file join $cases plots_twotone.dat]
} -result {{0.99e9 -20.1} {1.00e9 -5.2} {1.01e9 -5.3} {1.02e9 -48.7}}

test spectrum-2 {a garbled or missing record fails} -body {
    list [catch {plots::spectrum [file join $cases plots_twotone_garbled.dat]} message] $message \
         [catch {plots::spectrum [file join $cases plots_notwotone.dat]} message] $message
} -match glob -result {1 {*line 4: expected frequency and power*} 1 {no two-tone record *(made by make twotone)}}

test label-1 {extracted cells named from the cells file} -body {
    plots::netlist_label [file join $cases crossings_cells.spice]
} -result {lna_core extracted, other cells schematic}

test folders-1 {a run without the bench fails} -body {
    set run [file join [temporaryDirectory] empty_run]
    file mkdir [file join $run spec]
    list [catch {plots::corner_folders $run ac} message] $message \
         [catch {plots::sample_folders $run psrr tt}]
} -match glob -result {1 {the run * holds no ac folder of any corner} 1}

test folders-2 {corners in the run's order, samples in number order} -body {
    set run [file join [temporaryDirectory] some_run]
    foreach name {ac/ss_cold ac/tt psrr/tt_sample_10 psrr/tt_sample_2} {
        file mkdir [file join $run spec $name]
    }
    list [dict keys [plots::corner_folders $run ac]] \
         [lmap folder [plots::sample_folders $run psrr tt] {file tail $folder}]
} -result {{tt ss_cold} {tt_sample_2 tt_sample_10}}

# -------------------------------------------------------------------- tags --

test tag-1 {the comment goes after the header chunk} -body {
    set path [file join [temporaryDirectory] tiny.png]
    set header [binary format a8Ia4IIccccc "\x89PNG\r\n\x1a\n" 13 IHDR 1 1 8 2 0 0 0]
    set channel [open $path wb]
    puts -nonewline $channel "$header\x00\x00\x00\x00rest"
    close $channel
    plots::tag_png $path "made here"
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    binary scan [string range $data 33 end] Ia4 length type
    list $length $type [string range $data 41 [expr {41 + $length - 1}]] [string range $data end-3 end]
} -result "17 tEXt {Comment\0made here} rest"

# ---------------------------------------------------------------- results --

set failed $::tcltest::numTests(Failed)
file delete -force [temporaryDirectory]
cleanupTests
exit [expr {$failed > 0}]
