# ============================================================================
# crossings.tcl  benches at the crossings of the specification's ranges
# ============================================================================

source [file join [file dirname [info script]] table.tcl]

namespace eval crossings {
    variable config      crossings/crossings.toml
    variable folder      build/crossings
    variable doc_path    doc/crossings.rst
    variable cores       3

    # A crossing that moves IREF runs only the benches on the shared harness,
    # because the block benches feed their own 10 uA. The op bench probes core
    # devices by their schematic names, which an extracted cell renumbers, so
    # it runs on the schematics.
    variable harness_benches   {ac noise p1db psrr trim}
    variable block_benches     {dac filter buffer cmblock}
    variable schematic_benches {op}
}

# ==========================================================================
# Inputs
# ==========================================================================

proc crossings::read_text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc crossings::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One TOML value of the few forms that the crossings file uses: a quoted
# string, a number, or an inline table of numbers.
proc crossings::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> word]} {
        return $word
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\{(.*)\}$} $text -> inside]} {
        set table [dict create]
        foreach item [split $inside ,] {
            if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $item -> key value]
                    || ![string is double -strict $value]} {
                error "cannot read '$item' in '$text'"
            }
            dict set table $key $value
        }
        return $table
    }
    error "cannot read the value '$text'"
}

# The [[corner]] entries of a configuration, in order, each a dictionary.
proc crossings::read_corners {path} {
    set corners {}
    set corner {}
    set inside 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim [regsub {\s#.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners $corner
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set corner [dict create res typ cap typ params {}]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: cannot read '$line'"
        }
        dict set corner $key [toml_value $value]
    }
    if {$inside} {
        lappend corners $corner
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
    }
    return $corners
}

# signoff's spec/values.csv as a dictionary from row name to a list of
# {where value unit}, in the order written.
proc crossings::read_values {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header of a table of values"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != 5 || [string first \" $line] >= 0} {
            error "$path:$number: '$line' is not five plain fields"
        }
        lassign $fields row where value unit
        if {![string is double -strict $value]} {
            error "$path:$number: '$value' is not a number"
        }
        dict lappend values $row [list $where $value $unit]
    }
    return $values
}

# The lines 'row NAME, STATUS: TEXT' that signoff sim prints.
proc crossings::read_rows {output} {
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> name status text]} {
            lappend rows [dict create name $name status $status text $text]
        }
    }
    return $rows
}

# The row descriptions, limits and stretch marks of signoff's spec/table.md,
# in the order of the row lines, which come from the same list.
proc crossings::read_table {path rows} {
    set lines [lrange [split [string trim [read_text $path]] \n] 2 end]
    if {[llength $lines] != [llength $rows]} {
        error "$path has [llength $lines] rows where signoff printed [llength $rows]"
    }
    set merged {}
    foreach line $lines row $rows {
        set inner [string map [list "\\|" \x01] [string range [string trim $line] 1 end-1]]
        set cells [lmap cell [split $inner |] {string map [list \x01 |] [string trim $cell]}]
        if {[llength $cells] != 8} {
            error "$path: cannot read '$line'"
        }
        set status [lindex $cells 7]
        set stretch [regsub { \(stretch\)$} $status "" status]
        if {$status ne [dict get $row status]} {
            error "$path: '$status' against '[dict get $row status]' for [dict get $row name]"
        }
        lappend merged [dict merge $row [dict create about [lindex $cells 0] \
            limit [lindex $cells 1] stretch $stretch]]
    }
    return $merged
}

# The cells that a run simulated from their extraction and from their
# schematic, from the header that signoff writes above each cell's .subckt
# in cells.spice.
proc crossings::read_netlists {paths} {
    set extracted {}
    set schematic {}
    foreach path $paths {
        set previous ""
        foreach line [split [read_text $path] \n] {
            if {[regexp {^\.subckt\s+(\w+)} $line -> cell]} {
                if {[regexp "^\\* $cell, extracted\\M" $previous]} {
                    lappend extracted $cell
                } elseif {$previous eq "* $cell"} {
                    lappend schematic $cell
                }
            }
            set previous [string trim $line]
        }
    }
    if {[llength $paths] == 0 || [llength $extracted] + [llength $schematic] == 0} {
        error "no cell headers in [join $paths {, }]"
    }
    list [lsort -unique $extracted] [lsort -unique $schematic]
}

# ==========================================================================
# Table cells
# ==========================================================================

proc crossings::number {value} {
    if {abs($value) >= 1e4 || (abs($value) < 1e-3 && $value != 0)} {
        return [format %.3e $value]
    }
    return [format %.4g $value]
}

# One value as it is, or the least and the greatest of the samples.
proc crossings::value_cell {entries} {
    if {[llength $entries] == 0} {
        return "none"
    }
    set numbers [lmap entry $entries {lindex $entry 1}]
    if {[llength $numbers] == 1} {
        return [number [lindex $numbers 0]]
    }
    set sorted [lsort -real $numbers]
    return "[number [lindex $sorted 0]] to [number [lindex $sorted end]] ([llength $numbers] samples)"
}

proc crossings::limit_cell {limit} {
    if {$limit eq "no limit"} {
        return "none"
    }
    return $limit
}

# A stretch row with no limit only records its figure.
proc crossings::status_cell {row} {
    set status [dict get $row status]
    if {![dict get $row stretch]} {
        return $status
    }
    if {[dict get $row limit] ne "no limit"} {
        return "$status (stretch)"
    }
    if {[string match measured* $status]} {
        return recorded
    }
    return $status
}

# A row fails at a crossing when its bench gave no figure, or when signoff
# found a binding row missed.
proc crossings::failed {row} {
    set status [dict get $row status]
    if {[string match "not measured*" $status]} {
        return 1
    }
    expr {![dict get $row stretch] && ![string match met* $status]}
}

# ==========================================================================
# Page
# ==========================================================================

# A simple reStructuredText table of a header and rows of cells.
proc crossings::table {header body} {
    set widths [lmap title $header {string length $title}]
    foreach cells $body {
        set index 0
        foreach text $cells {
            lset widths $index [expr {max([lindex $widths $index], [string length $text])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [table::pad $header $widths] $rule]
    foreach cells $body {
        lappend lines [table::pad $cells $widths]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc crossings::cell_list {cells} {
    if {[llength $cells] == 0} {
        return none
    }
    return [join $cells ", "]
}

proc crossings::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]\n"
}

proc crossings::iref_text {corner} {
    set params [dict get $corner params]
    if {[dict exists $params iref]} {
        return [format %.4g [expr {[dict get $params iref] * 1e6}]]
    }
    return 10
}

proc crossings::vdd33_text {corner} {
    set params [dict get $corner params]
    if {[dict exists $params vdd33]} {
        return [dict get $params vdd33]
    }
    return ""
}

# Words joined into lines of at most 76 characters, then a blank line.
proc crossings::paragraph {words} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $words] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return "[join $lines \n]\n\n"
}

# results holds, for each crossing, a list of runs, each a dictionary with
# command, status (the exit status of signoff sim), fault (why no table was
# read, or empty), rows (merged rows with their values) and netlists.
proc crossings::page {corners results date} {
    variable config

    set text [heading "Crossings of the specification's ranges" =]\n
    append text [paragraph "The macro's benches were run at the crossings of the
        specification's ranges of process, passives, supply, temperature and
        reference current, outside the locked corners. This page is generated by
        ``make crossings`` (tools/crossings.tcl) from the tables of values of the
        ``signoff sim`` runs listed in section 4, made on $date. Cells with a
        layout were simulated from their extraction and the others from their
        schematics, as section 4 lists. Every row testbench trims itself at
        27 C before its analysis, so its figures are trimmed, except those of the
        rows named code8, which are untrimmed at code 8. The block testbenches
        (dac, filter, buffer, cmblock) are not trimmed. The op testbench runs on
        the schematics, because it probes core devices by their schematic
        names."]

    append text [heading "1. Crossings" -]\n
    append text [paragraph "The crossings are the corners of $config, given in the
        table below. Passives names the kit's resistor and capacitor corner."]
    set body {}
    foreach corner $corners {
        lappend body [list [dict get $corner name] [dict get $corner process] \
            [dict get $corner res] [dict get $corner vdd] [vdd33_text $corner] \
            [dict get $corner temp] [iref_text $corner]]
    }
    append text [table {Crossing Process Passives "VDD (V)" "VDD33 (V)" "Temp (C)" "IREF (uA)"} $body] \n\n
    foreach corner $corners {
        set name [dict get $corner name]
        if {[config_of $name] ne $config} {
            append text [paragraph "The crossing $name has rows of its own, which
                are added by [config_of $name] and listed in section 2."]
        }
    }

    append text [heading "2. Rows" -]\n
    append text [paragraph "The rows of the result tables are described below.
        Rows with a limit are held to it by signoff. Rows marked recorded have
        no limit and only carry a figure into the tables."]
    set seen {}
    set body {}
    dict for {name runs} $results {
        foreach run $runs {
            foreach row [dict get $run rows] {
                if {[dict get $row name] ni $seen} {
                    lappend seen [dict get $row name]
                    lappend body [list [dict get $row name] [dict get $row about]]
                }
            }
        }
    }
    append text [table {Row Description} $body] \n\n

    append text [heading "3. Results" -]\n
    append text [paragraph "Each table gives the figures of one crossing, with
        the limit and the status that signoff printed for the row. Rows over
        mismatch samples give their least and greatest figure."]
    set failures {}
    set section 0
    foreach corner $corners {
        set name [dict get $corner name]
        append text [heading "3.[incr section]. $name" ~] \n
        set body {}
        foreach run [dict get $results $name] {
            if {[dict get $run fault] ne ""} {
                append text [paragraph "The run ``[dict get $run command]`` left no
                    table: [dict get $run fault]"]
                lappend failures [list $name run "not read" [dict get $run fault]]
                continue
            }
            foreach row [dict get $run rows] {
                lappend body [list [dict get $row name] [value_cell [dict get $row values]] \
                    [dict get $row unit] [limit_cell [dict get $row limit]] [status_cell $row]]
                if {[failed $row]} {
                    lappend failures [list $name [dict get $row name] [dict get $row status] [dict get $row text]]
                }
            }
        }
        append text "The figures at $name are given below.\n\n"
        append text [table {Row Figure Unit Limit Status} $body] \n\n
    }

    append text [heading "4. Runs and failures" -]\n
    append text [paragraph "Each crossing was run by the commands below, whose
        exit status is given. A status other than 0 means that signoff found a
        row missed or a run failed."]
    set body {}
    foreach corner $corners {
        foreach run [dict get $results [dict get $corner name]] {
            lappend body [list [dict get $corner name] "``[dict get $run command]``" [dict get $run status]]
        }
    }
    append text [table {Crossing Command Exit} $body] \n\n
    append text [paragraph "The runs simulated the cells from the netlists
        given below, in the order of the commands."]
    set body {}
    foreach corner $corners {
        foreach run [dict get $results [dict get $corner name]] {
            lassign [dict get $run netlists] extracted schematic
            lappend body [list [dict get $corner name] [cell_list $extracted] [cell_list $schematic]]
        }
    }
    append text [table {Crossing "Extracted layout" Schematic} $body] \n\n
    if {[llength $failures] == 0} {
        append text "No row was missed or left unmeasured at any crossing.\n"
    } else {
        append text [paragraph "The rows below were missed or not measured, in
            signoff's words."]
        foreach failure $failures {
            lassign $failure crossing row status words
            append text "- $crossing, $row, $status: $words\n"
        }
    }
    return $text
}

# ==========================================================================
# Runs
# ==========================================================================

# The configuration of a crossing: its own file where it has rows of its own.
proc crossings::config_of {name} {
    variable config
    set own [file join [file dirname $config] $name.toml]
    if {[file exists $own]} {
        return $own
    }
    return $config
}

# The runs of one crossing, each a list of signoff sim options and benches.
proc crossings::runs_of {corner} {
    variable harness_benches
    variable block_benches
    variable schematic_benches
    set benches $harness_benches
    if {![dict exists [dict get $corner params] iref]} {
        set benches [concat $benches $block_benches]
    }
    list [list {} $benches] [list --schematic $schematic_benches]
}

# Rows of one finished run, each with its values and unit from values.csv.
proc crossings::collect {out output} {
    set values [read_values [file join $out spec values.csv]]
    set rows [read_table [file join $out spec table.md] [read_rows $output]]
    set merged {}
    foreach row $rows {
        set entries {}
        set unit ""
        if {[dict exists $values [dict get $row name]]} {
            set entries [dict get $values [dict get $row name]]
            set unit [lindex $entries 0 2]
        }
        lappend merged [dict merge $row [dict create values $entries unit $unit]]
    }
    return $merged
}

proc crossings::main {} {
    variable config
    variable folder
    variable doc_path
    variable cores

    cd [file dirname [file dirname [file normalize [info script]]]]
    set started [clock seconds]
    set date [clock format $started -format %Y-%m-%d -gmt 1]
    set corners [read_corners $config]
    if {[llength $corners] == 0} {
        error "$config has no corner"
    }

    set results [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set runs {}
        foreach run [runs_of $corner] {
            lassign $run options benches
            set out $folder/$name[expr {[llength $options] ? ".schematic" : ""}]
            set command [list signoff sim [config_of $name] {*}$benches --corner $name \
                {*}$options -j $cores --out $out]
            puts "crossings: $command"
            flush stdout
            set status 0
            if {[catch {exec {*}$command 2>@1} output outcome]} {
                set code [dict get $outcome -errorcode]
                set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
            }
            write_text $out.log "$output\nexit status $status\n"

            set fault ""
            set rows {}
            set netlists {{} {}}
            if {[catch {
                set rows [collect $out $output]
                set netlists [read_netlists [glob -nocomplain $out/spec/*/*/cells.spice]]
            } message]} {
                set fault $message
                set rows {}
            }
            lappend runs [dict create command $command status $status rows $rows \
                fault $fault netlists $netlists]
        }
        dict set results $name $runs
    }

    write_text $doc_path [page $corners $results $date]
    set statuses 0
    set failures 0
    dict for {name runs} $results {
        foreach run $runs {
            incr statuses [expr {[dict get $run status] != 0}]
            incr failures [expr {[dict get $run fault] ne ""}]
            foreach row [dict get $run rows] {
                incr failures [failed $row]
            }
        }
    }
    puts [format "crossings: %d crossings, %d runs exited non-zero, %d rows missed or not measured, %.1f min; %s written" \
        [llength $corners] $statuses $failures [expr {([clock seconds] - $started) / 60.0}] $doc_path]
    return [expr {$statuses > 0 || $failures > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main} status]} {
        puts stderr "crossings: $status"
        exit 1
    }
    exit $status
}
