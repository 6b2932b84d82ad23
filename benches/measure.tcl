# ============================================================================
# measure.tcl  tone, compression and settling measurements
# ============================================================================

namespace eval measure {}

# ------------------------------------------------------------------ inputs --

# Reads a wrdata table written with wr_singlescale and wr_vecnames and
# returns a dict of the wanted columns. Every row must be complete and
# numeric, and the first column (time) must never fall.
proc measure::read_table {path wanted} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set indices {}
    foreach name $wanted {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path has no column $name"
        }
        lappend indices $index
    }

    set columns [dict create]
    foreach name $wanted {
        dict set columns $name {}
    }
    set count 0
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "$path: row [expr {$count + 2}] has [llength $fields] fields, not [llength $header]"
        }
        foreach name $wanted index $indices {
            set value [lindex $fields $index]
            if {![string is double -strict $value]} {
                error "$path: '$value' in column $name is not a number"
            }
            dict lappend columns $name $value
        }
        incr count
    }
    if {$count < 2} {
        error "$path holds fewer than two rows"
    }

    set time [dict get $columns [lindex $wanted 0]]
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $time $i] < [lindex $time [expr {$i - 1}]]} {
            error "$path: [lindex $wanted 0] falls at row [expr {$i + 2}]"
        }
    }
    return $columns
}

# Reads "key value" lines and returns them as a dict with numeric values.
proc measure::read_plan {path keys} {
    if {![file readable $path]} {
        error "no plan file $path"
    }
    set channel [open $path r]
    set plan [dict create]
    foreach line [split [read $channel] "\n"] {
        if {[llength $line] == 2} {
            dict set plan [lindex $line 0] [lindex $line 1]
        }
    }
    close $channel
    foreach key $keys {
        if {![dict exists $plan $key]} {
            error "$path has no $key"
        }
        if {![string is double -strict [dict get $plan $key]]} {
            error "$path: $key is not a number"
        }
    }
    return $plan
}

# ------------------------------------------------------------- fundamental --

# Linear interpolation of a sampled signal at one instant.
proc measure::sample_at {times values at} {
    set last [expr {[llength $times] - 1}]
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Peak amplitude of the component at frequency over the window from start,
# which is cut to a whole number of periods. The samples need not be evenly
# spaced, so the Fourier integrals are taken by the trapezoid rule.
proc measure::fundamental {times values frequency start stop} {
    set periods [expr {int(floor(($stop - $start) * $frequency + 1e-6))}]
    if {$periods < 1} {
        error "window from $start to $stop holds no whole period"
    }
    set stop [expr {$start + $periods / double($frequency)}]
    if {$start < [lindex $times 0] || $stop > [lindex $times end] * (1 + 1e-9)} {
        error "window from $start to $stop lies outside the record"
    }
    set stop [expr {min($stop, [lindex $times end])}]

    set points [list [list $start [measure::sample_at $times $values $start]]]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $stop [measure::sample_at $times $values $stop]]

    set omega [expr {2 * acos(-1) * $frequency}]
    set cosine 0.0
    set sine 0.0
    lassign [lindex $points 0] tp vp
    foreach point [lrange $points 1 end] {
        lassign $point t v
        set h [expr {$t - $tp}]
        set cosine [expr {$cosine + 0.5 * $h * ($vp * cos($omega * $tp) + $v * cos($omega * $t))}]
        set sine [expr {$sine + 0.5 * $h * ($vp * sin($omega * $tp) + $v * sin($omega * $t))}]
        set tp $t
        set vp $v
    }
    set length [expr {$stop - $start}]
    return [expr {2.0 / $length * hypot($cosine, $sine)}]
}

# Mean and peak amplitude at frequency of every whole period from start on,
# as a list of {end mean amplitude}, one for each period, taken in one pass.
# Each period is integrated by the trapezoid rule, with its ends interpolated,
# and must hold four samples or more, because a simulator step that skips
# over the tone would otherwise give a plausible number.
proc measure::period_series {times values frequency start stop} {
    set period [expr {1.0 / $frequency}]
    set count [expr {int(floor(($stop - $start) * $frequency + 1e-6))}]
    if {$count < 1} {
        error "window from $start to $stop holds no whole period"
    }
    if {$start < [lindex $times 0] || $start + $count * $period > [lindex $times end] * (1 + 1e-9)} {
        error "window from $start to $stop lies outside the record"
    }

    set omega [expr {2 * acos(-1) * $frequency}]
    set series {}
    set index 0
    set boundary [expr {$start + $period}]
    set tp $start
    set vp [measure::sample_at $times $values $start]
    set mean 0.0
    set cosine 0.0
    set sine 0.0
    set samples 0
    foreach t $times v $values {
        if {$t <= $tp} {
            continue
        }
        # Periods that end at or before this sample, or a rounding error
        # short of it, are closed.
        while {$index < $count && $t >= $boundary - 1e-6 * $period} {
            set vb [expr {$vp + ($v - $vp) * ($boundary - $tp) / ($t - $tp)}]
            set h [expr {$boundary - $tp}]
            set mean [expr {$mean + 0.5 * $h * ($vp + $vb)}]
            set cosine [expr {$cosine + 0.5 * $h * ($vp * cos($omega * $tp) + $vb * cos($omega * $boundary))}]
            set sine [expr {$sine + 0.5 * $h * ($vp * sin($omega * $tp) + $vb * sin($omega * $boundary))}]
            if {$samples < 4} {
                error "period [expr {$index + 1}] from $start has $samples samples inside, fewer than 4"
            }
            lappend series [list $boundary [expr {$mean / $period}] \
                                [expr {2.0 / $period * hypot($cosine, $sine)}]]
            set mean 0.0
            set cosine 0.0
            set sine 0.0
            set samples 0
            set tp $boundary
            set vp $vb
            incr index
            set boundary [expr {$start + ($index + 1) * $period}]
        }
        if {$index >= $count} {
            break
        }
        incr samples
        set h [expr {$t - $tp}]
        set mean [expr {$mean + 0.5 * $h * ($vp + $v)}]
        set cosine [expr {$cosine + 0.5 * $h * ($vp * cos($omega * $tp) + $v * cos($omega * $t))}]
        set sine [expr {$sine + 0.5 * $h * ($vp * sin($omega * $tp) + $v * sin($omega * $t))}]
        set tp $t
        set vp $v
    }
    if {$index < $count} {
        error "the record ends inside period [expr {$index + 1}] of $count"
    }
    return $series
}

# ------------------------------------------------------------ compression --

# Input power where the gain has fallen 1 dB below the first step's gain,
# interpolated linearly between the steps around the first such fall.
proc measure::compression_point {powers gains} {
    if {[llength $powers] != [llength $gains] || [llength $powers] < 2} {
        error "compression needs two or more steps with a gain each"
    }
    set target [expr {[lindex $gains 0] - 1.0}]
    for {set k 1} {$k < [llength $gains]} {incr k} {
        set gain [lindex $gains $k]
        if {$gain < $target} {
            set p0 [lindex $powers [expr {$k - 1}]]
            set g0 [lindex $gains [expr {$k - 1}]]
            set p1 [lindex $powers $k]
            return [expr {$p0 + ($p1 - $p0) * ($g0 - $target) / ($g0 - $gain)}]
        }
    }
    error "gain never fell 1 dB below its first step"
}

# Gain of each step and the compression point of one record, as a list of
# the small-signal gain and the input power at 1 dB compression.
proc measure::stepped_compression {path plan label} {
    set data [measure::read_table $path {time vod vs}]
    dict with plan {}
    set times [dict get $data time]

    set powers {}
    set gains {}
    for {set k 0} {$k < int($steps)} {incr k} {
        set start [expr {$k * $step + $settle}]
        set stop [expr {($k + 1) * $step}]
        set output [measure::fundamental $times [dict get $data vod] $frequency $start $stop]
        set source [measure::fundamental $times [dict get $data vs] $frequency $start $stop]
        if {$source <= 0 || $output <= 0} {
            error "$label step $k has no tone"
        }

        # available power of a 100 ohm source, and gain over Vs/2
        set power [expr {10 * log10($source * $source / 800.0 / 1e-3)}]
        set gain [expr {20 * log10($output / ($source / 2))}]
        puts [format "%-9s step %2d  %7.2f dBm  %7.3f dB" $label $k $power $gain]
        lappend powers $power
        lappend gains $gain
    }
    list [lindex $gains 0] [measure::compression_point $powers $gains]
}

# Input power of 1 dB compression between two held levels, each given as
# power and compression. The pair must rise, and the point may lie at most
# half a dB outside it, because the levels sit 0.5 dB either side of the
# staircase's estimate.
proc measure::held_compression_point {low high} {
    foreach point [list $low $high] {
        if {[llength $point] != 2} {
            error "a held level needs a power and a compression"
        }
        foreach value $point {
            if {![string is double -strict $value]} {
                error "held level '$point' is not numeric"
            }
        }
    }
    lassign $low p0 c0
    lassign $high p1 c1
    if {$p1 <= $p0} {
        error "the upper held level is not above the lower one"
    }
    if {$c1 <= $c0} {
        error "compression does not rise between the held levels"
    }
    set point [expr {$p0 + ($p1 - $p0) * (1.0 - $c0) / ($c1 - $c0)}]
    if {$point < $p0 - 0.5 || $point > $p1 + 0.5} {
        error "the held levels at $p0 and $p1 dBm do not bracket 1 dB of compression"
    }
    return $point
}

# ------------------------------------------------------------------ pins --

# Code held by digital pins given MSB first. Each pin must lie within a
# tenth of the rail of 0 or of the rail.
proc measure::pin_code {levels rail} {
    if {![string is double -strict $rail] || $rail <= 0} {
        error "rail '$rail' is not a positive voltage"
    }
    if {[llength $levels] == 0} {
        error "no pin levels"
    }
    set code 0
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "pin level '$level' is not a number"
        }
        if {abs($level) <= 0.1 * $rail} {
            set bit 0
        } elseif {abs($level - $rail) <= 0.1 * $rail} {
            set bit 1
        } else {
            error "pin level $level V is neither low nor high on a $rail V rail"
        }
        set code [expr {2 * $code + $bit}]
    }
    return $code
}

# --------------------------------------------------------------- settling --

# Last time after which the signal stays within tolerance of its final
# value, taken at the band edge crossing between samples.
proc measure::settle_time {times values tolerance} {
    set final [lindex $values end]
    for {set i [expr {[llength $values] - 1}]} {$i >= 0} {incr i -1} {
        set error [expr {abs([lindex $values $i] - $final)}]
        if {$error > $tolerance} {
            break
        }
    }
    if {$i < 0} {
        return [lindex $times 0]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set e0 [expr {abs([lindex $values $i] - $final)}]
    set e1 [expr {abs([lindex $values [expr {$i + 1}]] - $final)}]
    return [expr {$t0 + ($t1 - $t0) * ($e0 - $tolerance) / ($e0 - $e1)}]
}

# Time after which the core rail and the output common mode stay within
# 10 mV of their final values, and ITEST, the copy of the core rail current,
# within 2 % of its own. The data holds the columns time, vddc, vcm and itest.
proc measure::supply_settle {data label} {
    set times [dict get $data time]

    set settle [lindex $times 0]
    foreach name {vddc vcm} {
        set settle [expr {max($settle, [measure::settle_time $times [dict get $data $name] 0.01])}]
    }

    # core current
    set current [dict get $data itest]
    set final [lindex $current end]
    if {$final <= 0} {
        error "$label ends with no core current (ITEST [format %.3g $final] A)"
    }
    set settle [expr {max($settle, [measure::settle_time $times $current [expr {0.02 * $final}]])}]

    # The final value is the last sample, which means little if the record
    # ends while a signal is still moving.
    set end [lindex $times end]
    if {$settle > 0.8 * $end} {
        error "$label still moving after [format %.3g [expr {$settle * 1e6}]] us of a [format %.3g [expr {$end * 1e6}]] us record"
    }
    return $settle
}

# ---------------------------------------------------------------- register --

# nyala_ctrl compiled by Icarus into the run folder, for d_cosim.
proc measure::register_image {folder root} {
    set image [file join $folder nyala_ctrl_cosim.vvp]
    if {[catch {exec iverilog -g2012 -o $image [file join $root rtl nyala_ctrl.sv] \
                    [file join $root benches nyala_ctrl_cosim.sv] 2>@1} result]} {
        error "iverilog stopped: $result"
    }
}

# ------------------------------------------------------------------- decks --

# Text of a bench deck with every $ROOT include spliced in and $ROOT replaced
# by root, so that includes inside a control block reach ngspice too.
proc measure::expand_deck {path root} {
    if {![file readable $path]} {
        error "no deck file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set text {}
    foreach line $lines {
        if {[regexp {^\.include\s+\$ROOT/(\S+)\s*$} $line -> name]} {
            append text [measure::expand_deck [file join $root $name] $root]
        } else {
            append text [string map [list {$ROOT} $root] $line] "\n"
        }
    }
    return $text
}

# Writes a runnable deck from a bench deck: its title line, the header and
# cells files, the deck's body, then parameters that override its own.
proc measure::compose_deck {path root target header cells overrides} {
    set body [measure::expand_deck $path $root]
    set title [lindex [split $body "\n"] 0]
    set body [string range $body [expr {[string length $title] + 1}] end]
    if {![regexp -indices -line {^\.end\s*$} $body end]} {
        error "$path has no .end line"
    }
    # The corner's parameters come again after the deck's own defaults (the
    # harness sets iref), because ngspice keeps the last definition.
    if {![file readable $header]} {
        error "no corner header $header"
    }
    set channel [open $header r]
    set params [join [regexp -all -inline -line {^\.param\s.*$} [read $channel]] "\n"]
    close $channel
    if {$params ne ""} {
        append params "\n"
    }
    foreach {name value} $overrides {
        append params ".param $name = $value\n"
    }
    set channel [open $target w]
    puts $channel $title
    puts $channel ".include $header"
    puts $channel ".include $cells"
    puts -nonewline $channel "[string range $body 0 [expr {[lindex $end 0] - 1}]]$params.end\n"
    close $channel
}

# Runs one deck of a run folder and returns what it printed. A non-zero exit,
# an error line or a line matching the extra patterns fails the bench.
proc measure::simulate {folder deck {extra {}}} {
    set log [file rootname $deck].log
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '$deck' > '$log' 2>&1"} result]
    if {$status} {
        error "ngspice stopped on $deck: $result"
    }
    measure::read_log $folder $deck $extra
}

# Runs several decks of one folder as parallel ngspice processes and returns
# their logs in the same order. A deck named with a subfolder runs in that
# subfolder and leaves its log and records there, so two runs of one deck
# keep their files apart. Every process is waited for before a failed one is
# reported.
proc measure::simulate_parallel {folder decks {extra {}}} {
    if {[llength $decks] == 0} {
        error "no deck to simulate"
    }
    set script "cd '$folder' || exit 1\nstatus=0\n"
    set index 0
    foreach deck $decks {
        set where [file dirname $deck]
        set name [file tail $deck]
        append script "(cd '$where' && exec ngspice -b '$name' > '[file rootname $name].log' 2>&1) &\n"
        append script "pid$index=\$!\n"
        incr index
    }
    for {set k 0} {$k < $index} {incr k} {
        append script "wait \$pid$k || status=1\n"
    }
    append script "exit \$status\n"
    set status [catch {exec sh -c $script} result]
    set outputs {}
    foreach deck $decks {
        lappend outputs [measure::read_log $folder $deck $extra]
    }
    if {$status} {
        error "ngspice stopped on one of $decks: $result"
    }
    return $outputs
}

# The log of one deck, refused where ngspice reported an error.
proc measure::read_log {folder deck extra} {
    set path [file join $folder [file rootname $deck].log]
    if {![file readable $path]} {
        error "no log of $deck"
    }
    set channel [open $path r]
    set output [read $channel]
    close $channel
    set pattern {^\s*error|simulation interrupted|timestep too small}
    if {$extra ne ""} {
        append pattern |$extra
    }
    foreach line [split $output "\n"] {
        if {[regexp -nocase $pattern $line]} {
            error "$deck: $line"
        }
    }
    return $output
}

# Value of a "name = number" line in a run's output.
proc measure::printed {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value]
        || ![string is double -strict $value]} {
        error "the run printed no $name"
    }
    return $value
}

# ---------------------------------------------------------------- figures --

# Runs body, which returns a list of name and value pairs, and prints them
# only when every one was measured. Any error ends the script non-zero.
proc measure::report {body} {
    if {[catch {uplevel 1 $body} figures]} {
        puts stderr "measurement failed: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# The corner's header and cell netlist that signoff gives a command.
proc measure::corner_files {} {
    set files {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || ![file readable $::env($name)]} {
            error "$name does not name the corner's file"
        }
        lappend files $::env($name)
    }
    return $files
}

proc measure::run_folder {} {
    if {![info exists ::env(SIGNOFF_DIR)] || ![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR does not name a run folder"
    }
    return $::env(SIGNOFF_DIR)
}
