# ============================================================================
# frontier.tcl  core output sweep over M1 and R1, cells extracted
# ============================================================================

source [file join [file dirname [info script]] table.tcl]

namespace eval frontier {

    # ------------------------------------------------------------ points --
    #        name        M1 (um)  R1 (ohm)
    variable points {
             built       96       950
             m1_80       80       950
             m1_80_r900  80       900
             m1_64_r900  64       900
    }

    # --------------------------------------------------------------- runs --
    # bench, corner, figure and the table column that it fills
    variable runs {
        noise  ss_hot      nf_1g_db        nf_ss_hot
        noise  ss_bcs_hot  nf_1g_db        nf_bcs_hot
        noise  tt          nf_1g5_db       nf_1g5_tt
        ac     ss_hot      gain_1g7_db     gain_1g7_ss_hot
        ac     ss_hot      tilt_db         tilt_ss_hot
        ac     ss_cold     tilt_db         tilt_ss_cold
        ac     ss_hot      s11_max_1g7_db  s11_ss_hot
        ac     ss_cold     s11_max_1g7_db  s11_ss_cold
        p1db   ss_hot      p1db_in_dbm     p1db_ss_hot
        p1db   ss_cold     p1db_in_dbm     p1db_ss_cold
    }

    variable config     signoff/nyala_front.toml
    variable crossings  crossings/crossings.toml
    variable parallel   2
    variable table_path doc/frontier.rst

    # drawn cells and the configurations that extract them
    variable drawn {
        lna_core  signoff/lna_core.toml
        lna_xcap  signoff/lna_xcap.toml
        cm_sense  signoff/cm_sense.toml
    }
}

# ==========================================================================
# Figures
# ==========================================================================

# Only plain decimal numbers are taken. Tcl's own test would also pass hex,
# Inf and NaN, which no testbench prints on purpose.
proc frontier::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Returns the name=value figures of the line that signoff prints for one
# bench at one corner, or an empty dictionary.
proc frontier::parse_figures {output bench corner} {
    set figures [dict create]
    foreach line [split $output \n] {
        set prefix "$bench $corner: "
        if {[string first $prefix $line] != 0} {
            continue
        }
        foreach item [split [string range $line [string length $prefix] end] ,] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)\s*$} $item -> name value]
                    && [is_number $value]} {
                dict set figures $name $value
            }
        }
    }
    return $figures
}

proc frontier::figure {figures name} {
    if {[dict exists $figures $name]} {
        return [dict get $figures $name]
    }
    return failed
}

# ==========================================================================
# Table
# ==========================================================================

proc frontier::cell {value format} {
    if {![is_number $value]} {
        return failed
    }
    return [format $format $value]
}

# Each row is a dictionary with the point's name, M1 and R1 and the figures of
# the columns, where a figure may be "failed".
proc frontier::table_lines {rows} {
    set columns {
        name             "Point"                  %s
        m1               "M1 (um)"                %d
        r1               "R1 (ohm)"               %d
        nf_ss_hot        "NF ss_hot"              %.2f
        nf_bcs_hot       "NF ss_bcs_hot"          %.2f
        nf_1g5_tt        "NF 1.5 GHz tt"          %.2f
        gain_1g7_ss_hot  "Gain 1.7 GHz ss_hot"    %.2f
        tilt_ss_hot      "Tilt ss_hot"            %.2f
        tilt_ss_cold     "Tilt ss_cold"           %.2f
        s11_ss_hot       "S11 ss_hot"             %.2f
        s11_ss_cold      "S11 ss_cold"            %.2f
        p1db_ss_hot      "P1dB ss_hot"            %.2f
        p1db_ss_cold     "P1dB ss_cold"           %.2f
    }

    set header {}
    set body {}
    foreach {key title format} $columns {
        lappend header $title
    }
    foreach row $rows {
        set cells {}
        foreach {key title format} $columns {
            set value [dict get $row $key]
            if {$format ne "%s"} {
                set value [cell $value $format]
            }
            lappend cells $value
        }
        lappend body $cells
    }

    set widths {}
    foreach title $header {
        lappend widths [string length $title]
    }
    foreach cells $body {
        set index 0
        foreach text $cells {
            lset widths $index [expr {max([lindex $widths $index], [string length $text])}]
            incr index
        }
    }

    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set lines [list [join $rule "  "] [table::pad $header $widths] [join $rule "  "]]
    foreach cells $body {
        lappend lines [table::pad $cells $widths]
    }
    lappend lines [join $rule "  "]
    return $lines
}

proc frontier::write_table {path rows minutes started} {
    set date [clock format $started -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set text [format {Core output frontier
====================

This page is generated by ``make frontier`` (tools/frontier.tcl). The run
that wrote it started at %s and took %.0f minutes with two ngspice
processes.

1. Sweep
--------

Each point sets the width of M1 and R1 in both halves of the core, with the
bias replica's M1R at an eighth of M1 and its seven R1 units at R1, so the
replica keeps tracking. The drawn cells (lna_core, lna_xcap and cm_sense)
are extracted once and their extracted netlists stand in for the
schematics, so the wiring of the drawn core is in every figure. M1's width
is set by leaving fingers out of the extracted core or by repeating them.
The wiring of a missing finger stays on COP and CON, and a repeated finger
brings its junctions but no wiring, so a narrower M1 than drawn leans to
the pessimistic side of a redrawn cell and a wider one to the optimistic
side. Every bench runs its
own trim search at 27 C, without mismatch (``--samples 0``). The hot
crossing ss_bcs_hot comes from the crossings configuration. P1dB is the
compression bench's held-tone figure. A run that failed or printed no figure
is marked failed.

2. Results
----------

The table gives the noise figure at 1 GHz (dB) at ss_hot and ss_bcs_hot and
at 1.5 GHz at tt, the gain at 1.7 GHz (dB), the tilt from 54 MHz to 1.5 GHz
(dB), the worst S11 up to 1.7 GHz (dB) and the input 1 dB compression point
at 1 GHz (dBm) at every point.

} $date $minutes]
    append text [join [table_lines $rows] \n] \n

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ==========================================================================
# Sweep points
# ==========================================================================

# rppd length at w = 2 um, from R = 35 ohm + 130 ohm/um * l
proc frontier::rppd_length {ohms} {
    format %.2f [expr {($ohms - 35.0) / 130.0}]
}

# Sets l= on the lines that match pattern, and fails unless exactly count
# lines were changed.
proc frontier::set_length {text pattern length count} {
    set lines {}
    set changed 0
    foreach line [split $text \n] {
        if {[regexp "^($pattern)" $line]} {
            if {[regsub {\ml=\S+} $line "l=$length" line]} {
                incr changed
            }
        }
        lappend lines $line
    }
    if {$changed != $count} {
        error "$changed of $count resistors matching $pattern were changed"
    }
    return [join $lines \n]
}

# Sets the number of 2 um M1 fingers in each half of the extracted core:
# the first count are kept, or the drawn ones repeated until there are
# count. Repeated fingers carry their junctions but no wiring.
proc frontier::set_fingers {text count} {
    set lines {}
    set fingers [dict create COP {} CON {}]
    foreach line [split $text \n] {
        if {[regexp {^X\S+ (\S+) G1[PN] (\S+) VSS sg13_lv_nmos } $line -> drain source]} {
            dict lappend fingers [expr {$drain in {COP CON} ? $drain : $source}] $line
            continue
        }
        lappend lines $line
    }
    set drawn [llength [dict get $fingers COP]]
    if {$drawn == 0 || [llength [dict get $fingers CON]] != $drawn} {
        error "M1 has $drawn and [llength [dict get $fingers CON]] fingers in its halves"
    }

    set body {}
    foreach output {COP CON} {
        set drawn_lines [dict get $fingers $output]
        for {set index 0} {$index < $count} {incr index} {
            set line [lindex $drawn_lines [expr {$index % $drawn}]]
            if {$index >= $drawn} {
                regsub {^(X\S+)} $line "\\1_$index" line
            }
            lappend body $line
        }
    }
    set end [lsearch -regexp $lines {^\.ends}]
    if {$end < 0} {
        error "the extracted core has no .ends"
    }
    return [join [concat [lrange $lines 0 [expr {$end - 1}]] $body [lrange $lines $end end]] \n]
}

# Sets w= and ng= on the one instance whose line starts with pattern.
proc frontier::set_width {text pattern width fingers} {
    set lines {}
    set changed 0
    foreach line [split $text \n] {
        if {[regexp "^($pattern)" $line]} {
            regsub {\mw=\S+} $line "w=${width}u" line
            regsub {\mng=\S+} $line "ng=$fingers" line
            incr changed
        }
        lappend lines $line
    }
    if {$changed != 1} {
        error "$changed instances matching $pattern instead of 1"
    }
    return [join $lines \n]
}

# The [[corner]] table of one corner, taken from a configuration's text.
proc frontier::corner_table {text name} {
    set pattern "\\\[\\\[corner\\\]\\\]\\s*\\nname = \"$name\"\\n(\[^\\\[\]*)"
    if {![regexp $pattern $text table]} {
        error "corner $name is not in the crossings"
    }
    return [string trimright $table]\n
}

# Writes the netlists and configuration of one point and returns the path
# of the configuration.
proc frontier::prepare_point {folder m1 r1} {
    variable config
    variable crossings
    variable drawn

    file delete -force $folder
    file mkdir $folder
    set length [rppd_length $r1]

    # core, two parallel 1 um stripes a side as drawn, and replica
    set core [table::read_text build/extracted/lna_core.spice]
    set core [set_length $core {X\S+ (VDDC CO[PN]|CO[PN] VDDC) VSS rppd } ${length}u 4]
    set core [set_fingers $core [expr {$m1 / 2}]]
    table::write_text [file join $folder lna_core.spice] $core

    set replica [table::read_text build/xschem/cg_replica.spice]
    set replica [set_length $replica {XR1R[0-9]+ } ${length}e-6 7]
    set replica [set_width $replica {XM1R } [expr {$m1 / 8}] [expr {$m1 / 16}]]
    table::write_text [file join $folder cg_replica.spice] $replica

    # configuration
    set text [table::read_text $config]
    set paths [list build/xschem/lna_core.spice $folder/lna_core.spice \
                    build/xschem/cg_replica.spice $folder/cg_replica.spice]
    foreach {cell drawn_config} $drawn {
        if {$cell ne "lna_core"} {
            lappend paths build/xschem/$cell.spice build/extracted/$cell.spice
        }
    }
    foreach {old new} $paths {
        if {[regsub -all [string map {. \\.} "\"$old\""] $text "\"$new\"" text] != 1} {
            error "$old is not in $config exactly once"
        }
    }
    append text \n [corner_table [table::read_text $crossings] ss_bcs_hot]
    set copy [file join $folder [file tail $config]]
    table::write_text $copy $text
    return $copy
}

# ==========================================================================
# Runner
# ==========================================================================

# Runs the jobs, at most parallel at once, and returns a dictionary from
# job key to everything signoff printed. A missed row makes signoff exit
# non-zero, so the exit status is logged but only the figures decide.
proc frontier::run_jobs {jobs} {
    variable parallel
    variable pending $jobs
    variable active 0
    variable outputs [dict create]

    while {[llength $pending] > 0 || $active > 0} {
        while {$active < $parallel && [llength $pending] > 0} {
            set pending [lassign $pending key command log]
            set channel [open |[concat $command [list 2>@1]] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list frontier::collect $channel $key $log]
            set ::frontier::buffer($channel) ""
            incr active
        }
        vwait ::frontier::active
    }
    return $outputs
}

proc frontier::collect {channel key log} {
    variable buffer
    variable outputs
    variable active

    append buffer($channel) [read $channel]
    if {![eof $channel]} {
        return
    }

    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set text $buffer($channel)
    unset buffer($channel)
    table::write_text $log "$text\nexit status $status\n"
    dict set outputs $key $text
    puts "[lindex $key 0]  [lindex [split $text \n] 0]"
    flush stdout
    incr active -1
}

# ==========================================================================
# Main
# ==========================================================================

proc frontier::main {} {
    variable points
    variable runs
    variable drawn
    variable table_path

    cd [file dirname [file dirname [file normalize [info script]]]]
    set started [clock seconds]

    foreach {cell drawn_config} $drawn {
        exec signoff extract $drawn_config $cell >@stdout 2>@1
    }

    # points and their runs
    set jobs {}
    foreach {name m1 r1} $points {
        set folder build/frontier/$name
        set copy [prepare_point $folder $m1 $r1]
        set done {}
        foreach {bench corner figure column} $runs {
            if {"$bench $corner" in $done} {
                continue
            }
            lappend done "$bench $corner"
            set command [list signoff sim $copy $bench --corner $corner \
                --samples 0 --schematic -j 1 --out $folder/${bench}_$corner]
            lappend jobs [list $name $bench $corner] $command \
                $folder/${bench}_$corner.log
        }
    }

    # The held-tone runs are the longest, so they start first.
    set long {}
    set short {}
    foreach {key command log} $jobs {
        if {[lindex $key 1] eq "p1db"} {
            lappend long $key $command $log
        } else {
            lappend short $key $command $log
        }
    }
    set outputs [run_jobs [concat $long $short]]

    # table
    set rows {}
    set failures 0
    foreach {name m1 r1} $points {
        set row [dict create name $name m1 $m1 r1 $r1]
        foreach {bench corner figure column} $runs {
            set output [dict get $outputs [list $name $bench $corner]]
            set value [figure [parse_figures $output $bench $corner] $figure]
            if {$value eq "failed"} {
                puts stderr "frontier: $name $bench $corner gave no $figure"
                incr failures
            }
            dict set row $column $value
        }
        lappend rows $row
    }
    set minutes [expr {([clock seconds] - $started) / 60.0}]
    write_table $table_path $rows $minutes $started

    puts [format "frontier: %d points, %d figures missing, %.1f min" \
        [expr {[llength $points] / 3}] $failures $minutes]
    return [expr {$failures > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [frontier::main]
}
