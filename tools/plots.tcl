# ============================================================================
# plots.tcl    datasheet curves from a sign-off run, drawn by gnuplot
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]

namespace eval plots {
    variable corners {tt ss_hot ss_cold ff_cold}
    variable usage "usage: tclsh tools/plots.tcl ?RUN? (default build/signoff/nyala_front)"
}

# ---------------------------------------------------------------- run data --

# Folders of one bench in a run, by corner, for the corners that it holds.
proc plots::corner_folders {run bench} {
    variable corners
    set found [dict create]
    foreach corner $corners {
        set folder [file join $run spec $bench $corner]
        if {[file isdirectory $folder]} {
            dict set found $corner $folder
        }
    }
    if {[dict size $found] == 0} {
        error "the run $run holds no $bench folder of any corner"
    }
    return $found
}

proc plots::sample_folders {run bench corner} {
    set folders [lsort -dictionary [glob -nocomplain -type d \
        [file join $run spec $bench ${corner}_sample_*]]]
    if {[llength $folders] == 0} {
        error "the run $run holds no $bench mismatch sample at $corner"
    }
    return $folders
}

# Which cells a run simulated from their layouts, read from its cells file.
proc plots::netlist_label {path} {
    if {![file readable $path]} {
        error "no cells file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set extracted [regexp -all -inline -line {^\* (\w+), extracted by Magic$} $text]
    set names [lmap {line name} $extracted {set name}]
    if {[llength $names] == 0} {
        return "schematics"
    }
    return "[join $names {, }] extracted, other cells schematic"
}

# Staircase steps of the trimmed record, as printed by the compression bench,
# in a list of input power and gain pairs.
proc plots::staircase {path} {
    if {![file readable $path]} {
        error "no compression log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set steps {}
    foreach {line power gain} [regexp -all -inline -line \
            {^trimmed\s+step\s+\d+\s+(\S+) dBm\s+(\S+) dB$} $text] {
        if {![string is double -strict $power] || ![string is double -strict $gain]} {
            error "$path: '$line' is not numeric"
        }
        lappend steps [list $power $gain]
    }
    if {[llength $steps] < 2} {
        error "$path holds fewer than two staircase steps"
    }
    return $steps
}

# The model's two-tone record: frequency in Hz and output power in dBm.
proc plots::spectrum {path} {
    if {![file readable $path]} {
        error "no two-tone record $path (made by make twotone)"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set points {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2
            || ![string is double -strict [lindex $fields 0]]
            || ![string is double -strict [lindex $fields 1]]} {
            error "$path line $number: expected frequency and power, got '[string trim $line]'"
        }
        lappend points $fields
    }
    if {[llength $points] < 2} {
        error "$path holds fewer than two points"
    }
    return $points
}

# ----------------------------------------------------------------- drawing --

# Writes one gnuplot data block for each curve, two blank lines apart.
proc plots::write_blocks {path blocks} {
    set channel [open $path w]
    foreach block $blocks {
        foreach row $block {
            puts $channel [join $row " "]
        }
        puts $channel "\n"
    }
    close $channel
}

# Rows of two columns of a wrdata table.
proc plots::columns {table first second} {
    lmap x [dict get $table $first] y [dict get $table $second] {list $x $y}
}

# Adds a tEXt chunk after the PNG header, so that the file says where it
# came from even when its caption is cropped.
proc plots::tag_png {path text} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    if {[string range $data 1 3] ne "PNG"} {
        error "$path is not a PNG"
    }
    set body "Comment\0$text"
    set chunk [binary format Ia4a*I [string length $body] tEXt $body \
        [zlib crc32 "tEXt$body"]]
    set header [expr {8 + 25}]
    set channel [open $path wb]
    puts -nonewline $channel "[string range $data 0 [expr {$header - 1}]]$chunk[string range $data $header end]"
    close $channel
}

proc plots::draw {build image title caption commands} {
    set script [file join $build [file rootname [file tail $image]].gp]
    set channel [open $script w]
    puts $channel "# generated by tools/plots.tcl"
    puts $channel "set terminal pngcairo noenhanced size 720,450 font 'sans,10'"
    puts $channel "set output '$image'"
    puts $channel "set title \"$title\""
    puts $channel "set label 99 \"$caption\" at screen 0.01, screen 0.015 font 'sans,7'"
    puts $channel "set bmargin 5"
    puts $channel "set grid"
    puts $channel $commands
    close $channel
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot stopped on $script: $message"
    }
    if {![file exists $image] || [file size $image] == 0} {
        error "gnuplot wrote no $image"
    }
    tag_png $image "$title. $caption"
}

# --------------------------------------------------------------- the plots --

proc plots::frequency_plot {context name quantity column ylabel {mode high}} {
    dict with context {}
    set curves [dict get {high ac_curves.dat low ac_curves_lg.dat} $mode]
    set blocks {}
    set titles {}
    foreach {corner folder} [plots::corner_folders $run ac] {
        set table [measure::read_table [file join $folder $curves] [list frequency $column]]
        lappend blocks [plots::columns $table frequency $column]
        lappend titles $corner
        set source $folder
    }
    set data [file join $build $name.dat]
    plots::write_blocks $data $blocks
    set lines {}
    set index 0
    foreach title $titles {
        lappend lines "'$data' index $index using 1:2 with lines lw 1.5 title '$title'"
        incr index
    }
    plots::draw $build [file join $images $name.png] \
        "$quantity, $mode-gain mode, trimmed, every corner of the run" \
        "tools/plots.tcl, bench ac of $label, [plots::netlist_label [file join $source cells.spice]]" \
        "set logscale x\nset xrange \[1e7:3e9\]\nset format x '%.0s%c'\nset xlabel 'frequency (Hz)'\nset ylabel '$ylabel'\nset arrow from 54e6, graph 0 to 54e6, graph 1 nohead dt 2\nset arrow from 1.5e9, graph 0 to 1.5e9, graph 1 nohead dt 2\nset arrow from 1.7e9, graph 0 to 1.7e9, graph 1 nohead dt 3\nplot [join $lines {, }]"
}

proc plots::noise_plot {context} {
    dict with context {}
    set blocks {}
    set lines {}
    set index 0
    set data [file join $build noise_figure.dat]
    foreach {corner folder} [plots::corner_folders $run noise] {
        set table [measure::read_table [file join $folder noise_curve.dat] {frequency nf}]
        lappend blocks [plots::columns $table frequency nf]
        lappend lines "'$data' index $index using 1:2 with lines lw 1.5 title '$corner'"
        incr index
        set source $folder
    }
    plots::write_blocks $data $blocks
    plots::draw $build [file join $images noise_figure.png] \
        "Noise figure, trimmed, every corner of the run" \
        "tools/plots.tcl, bench noise of $label, [plots::netlist_label [file join $source cells.spice]]" \
        "set logscale x\nset xrange \[1e7:2.5e9\]\nset xtics ('10M' 1e7, '20M' 2e7, '50M' 5e7, '100M' 1e8, '200M' 2e8, '500M' 5e8, '1G' 1e9, '2G' 2e9)\nset key top center\nset xlabel 'frequency (Hz)'\nset ylabel 'noise figure (dB)'\nset arrow from 54e6, graph 0 to 54e6, graph 1 nohead dt 2\nset arrow from 1.5e9, graph 0 to 1.5e9, graph 1 nohead dt 2\nplot [join $lines {, }]"
}

# Output power is the available input power plus the gain over Vs/2.
proc plots::compression_plot {context} {
    dict with context {}
    set folders [plots::corner_folders $run p1db]
    set blocks {}
    set lines {}
    set index 0
    set data [file join $build compression.dat]
    foreach corner {tt ss_hot ss_cold} {
        if {![dict exists $folders $corner]} {
            error "the run $run holds no p1db folder at $corner"
        }
        set folder [dict get $folders $corner]
        set steps [plots::staircase [file join $folder command.log]]
        lappend blocks [lmap step $steps {
            lassign $step power gain
            list $power [expr {$power + $gain}] $gain
        }]
        set color [expr {$index + 1}]
        lappend lines "'$data' index $index using 1:2 with linespoints lc $color pt 7 ps 0.6 title '$corner, output power'"
        lappend lines "'$data' index $index using 1:3 axes x1y2 with linespoints lc $color pt 6 ps 0.6 dt 2 title '$corner, gain'"
        incr index
    }
    plots::write_blocks $data $blocks
    plots::draw $build [file join $images compression.png] \
        "Compression at 1 GHz, trimmed staircase, tt, ss_hot and ss_cold" \
        "tools/plots.tcl, bench p1db of $label, [plots::netlist_label [file join $folder cells.spice]]" \
        "set xlabel 'available input power (dBm)'\nset ylabel 'input power plus gain (dBm)'\nset y2label 'gain (dB)'\nset y2tics\nset ytics nomirror\nset key at graph 0.02, graph 0.72 left top Left reverse\nplot [join $lines {, }]"
}

proc plots::psrr_plot {context rail} {
    dict with context {}
    set blocks {}
    set lines {}
    set index 0
    set data [file join $build psrr_$rail.dat]
    set folders [plots::sample_folders $run psrr tt]
    foreach folder $folders {
        set table [measure::read_table [file join $folder psrr_$rail.dat] {frequency rejection}]
        lappend blocks [plots::columns $table frequency rejection]
        lappend lines "'$data' index $index using 1:2 with lines lc rgb '#3060a0' notitle"
        incr index
    }
    plots::write_blocks $data $blocks
    set name [string toupper $rail]
    plots::draw $build [file join $images psrr_$rail.png] \
        "Rejection from $name, trimmed, [llength $folders] mismatch samples at tt" \
        "tools/plots.tcl, bench psrr of $label, [plots::netlist_label [file join [lindex $folders 0] cells.spice]]" \
        "set logscale x\nset xrange \[1e6:5e8\]\nset format x '%.0s%c'\nset xlabel 'frequency (Hz)'\nset ylabel 'rejection (dB)'\nplot [join $lines {, }]"
}

# Lines rise from below the weakest tone, because impulses would start at
# 0 dBm.
proc plots::twotone_plot {context} {
    dict with context {}
    set path [file join $::root build model twotone_tt.dat]
    set points [plots::spectrum $path]
    set floor [expr {10 * floor([tcl::mathfunc::min {*}[lmap point $points {lindex $point 1}]] / 10.0 - 1)}]
    set frequencies [lmap point $points {lindex $point 0}]
    set low [expr {[tcl::mathfunc::min {*}$frequencies] / 1e6}]
    set high [expr {[tcl::mathfunc::max {*}$frequencies] / 1e6}]
    set margin [expr {0.05 * ($high - $low)}]
    set data [file join $build twotone.dat]
    plots::write_blocks $data [list $points]
    set date [clock format [file mtime $path] -format %Y-%m-%d]
    plots::draw $build [file join $images twotone.png] \
        "Two-tone output spectrum of the model at tt" \
        "tools/plots.tcl, build/model/twotone_tt.dat of $date from make twotone, real-number model" \
        "set xrange \[[expr {$low - $margin}]:[expr {$high + $margin}]\]\nset yrange \[$floor:*\]\nset xlabel 'frequency (MHz)'\nset ylabel 'output power (dBm)'\nplot '$data' index 0 using (\$1/1e6):($floor):(0):(\$2 - $floor) with vectors nohead lw 2 notitle"
}

# -------------------------------------------------------------------- main --

proc plots::main {arguments} {
    variable usage
    if {[llength $arguments] > 1} {
        puts stderr $usage
        return 1
    }
    set run [expr {[llength $arguments] ? [lindex $arguments 0] : "build/signoff/nyala_front"}]
    if {[auto_execok gnuplot] eq ""} {
        puts stderr "plots: gnuplot is not installed (apt-get install gnuplot-nox)"
        return 1
    }
    if {![file isdirectory $run]} {
        puts stderr "plots: no run folder $run"
        return 1
    }
    set build [file join $::root build plots]
    set images [file join $::root doc img]
    file mkdir $build $images
    set values [file join $run spec values.csv]
    if {![file exists $values]} {
        puts stderr "plots: $run is not a signoff run folder (no spec/values.csv)"
        return 1
    }
    set date [clock format [file mtime $values] -format %Y-%m-%d]
    set context [dict create run $run label "$run of $date" build $build images $images]

    # Each plot stands alone, so a missing record stops only its own.
    set failures 0
    foreach {name command} {
        gain     {plots::frequency_plot $context ac_gain Gain gain {gain (dB)}}
        s11      {plots::frequency_plot $context ac_s11 S11 s11 {S11 (dB)}}
        gain_lg  {plots::frequency_plot $context ac_gain_lg Gain gain {gain (dB)} low}
        s11_lg   {plots::frequency_plot $context ac_s11_lg S11 s11 {S11 (dB)} low}
        noise    {plots::noise_plot $context}
        p1db     {plots::compression_plot $context}
        vdd33    {plots::psrr_plot $context vdd33}
        vdd      {plots::psrr_plot $context vdd}
        twotone  {plots::twotone_plot $context}
    } {
        if {[catch $command message]} {
            puts stderr "plots: $name: $message"
            incr failures
        } else {
            puts "plots: $name written"
        }
    }
    return [expr {$failures > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [plots::main $::argv]
}
