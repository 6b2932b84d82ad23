# ============================================================================
# outcap.tcl   capacitance on the core output, term by term
# ============================================================================

source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure.tcl]
source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval outcap {
    variable frequency 500e6
}

# ==========================================================================
# Netlist
# ==========================================================================

# The body of one subcircuit of a netlist, as a list of lines.
proc outcap::subckt_lines {text name} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            return $lines
        } elseif {$inside} {
            lappend lines $line
        }
    }
    error "no subcircuit $name"
}

# Extracted wiring capacitance on COP in fF. The coupling to CON counts
# twice, because CON swings against COP.
proc outcap::wiring {text} {
    set total 0.0
    foreach line [subckt_lines $text lna_core] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} {
            continue
        }
        if {"COP" ni [list $a $b]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "wiring capacitor '$line' has no plain value"
        }
        set other [expr {$a eq "COP" ? $b : $a}]
        set total [expr {$total + $value * ($other eq "CON" ? 2 : 1) * 1e15}]
    }
    return $total
}

# Instance names of the M1 fingers on COP, schematic or extracted.
proc outcap::m1_fingers {text} {
    set names {}
    foreach line [subckt_lines $text lna_core] {
        if {[regexp {^(X\S+)\s+(\S+)\s+G1P\s+(\S+)\s+VSS\s+sg13_lv_nmos\s} $line -> name drain source]
                && "COP" in [list $drain $source]} {
            lappend names [string tolower $name]
        }
    }
    if {[llength $names] == 0} {
        error "no M1 finger on COP"
    }
    return $names
}

# ==========================================================================
# Deck
# ==========================================================================

# The run's deck with its analyses replaced: the code it trimmed to, the
# operating point with M1's capacitances summed over its fingers, then a
# differential test current into COP and CON with the source off. C1's value
# is carried as a variable, because the ac plot cannot see the op plot.
proc outcap::control {fingers code frequency} {
    set lines {.control op {let rail = v(vdd)}}
    foreach bit {3 2 1 0} {
        set level [expr {($code >> $bit) & 1}]
        lappend lines "let bit$bit = rail*$level" "alter vcode$bit dc = \$&bit$bit"
    }
    lappend lines op
    foreach {name parameter} {m1_overlap cgdol m1_junction cjd m1_channel cdd} {
        set terms {}
        foreach finger $fingers {
            lappend terms "@n.xdut.xloop.xcore.$finger.nsg13_lv_nmos\[$parameter\]"
        }
        lappend lines "let $name = 1e15*([join $terms +])" "echo \"$name = \$&$name\""
    }
    lappend lines {let c1 = 1e15*@c.xdut.xloop.xbuf.xc1.c1[capacitance]} {echo "c1 = $&c1"} {set c1_value = "$&c1"} \
        {alter vs acmag = 0} \
        "ac lin 1 $frequency $frequency" \
        {let vout = v(xdut.xloop.cop) - v(xdut.xloop.con)} \
        {let ratio = (v(xdut.xloop.xbuf.gp) - v(xdut.xloop.xbuf.gn))/vout} \
        {let total = real(1e15*imag(2/vout)/(2*pi*frequency))} \
        {let follower = real($c1_value*real(1 - ratio))} \
        {echo "total = $&total"} {echo "follower = $&follower"} .endc .end
    return [join $lines \n]
}

proc outcap::compose {folder code} {
    variable frequency

    set cells [table::read_text [file join $folder cells.spice]]
    set probe "Iinjp VSS COP dc 0 ac 1\nIinjn VSS CON dc 0 ac -1\n.ends out_buffer"
    if {[regsub {(?n)^\.ends out_buffer\s*$} $cells $probe cells] != 1} {
        error "no out_buffer in [file join $folder cells.spice]"
    }
    table::write_text [file join $folder outcap_cells.spice] $cells

    set deck [table::read_text [file join $folder run.sp]]
    if {[string first "\n.control" $deck] < 0 || [regsub {(?n)^\.include cells\.spice$} $deck {.include outcap_cells.spice} deck] != 1} {
        error "[file join $folder run.sp] is not a composed run deck"
    }
    set start [string first "\n.control" $deck]
    set deck "[string range $deck 0 $start][control [m1_fingers $cells] $code $frequency]\n"
    table::write_text [file join $folder outcap.sp] $deck
}

# ==========================================================================
# Main
# ==========================================================================

# The PSP models load from OSDI through the start-up file of the run, which
# signoff keeps in the spice folder of the run's top.
proc outcap::startup_file {folder} {
    set path [file normalize $folder]
    while {$path ne [file dirname $path]} {
        set init [file join $path spice .spiceinit]
        if {[file readable $init]} {
            return $init
        }
        set path [file dirname $path]
    }
    error "no spice/.spiceinit above $folder"
}

proc outcap::main {folder} {
    file copy -force [startup_file $folder] [file join $folder .spiceinit]
    set code [measure::printed [table::read_text [file join $folder run.log]] trim_code]
    compose $folder $code
    set output [measure::simulate $folder outcap.sp]

    set terms {}
    foreach name {m1_overlap m1_junction m1_channel follower} {
        lappend terms $name [measure::printed $output $name]
    }
    lappend terms wiring [wiring [table::read_text [file join $folder cells.spice]]]
    set total [measure::printed $output total]
    set listed 0.0
    foreach {name value} $terms {
        set listed [expr {$listed + $value}]
    }
    lappend terms rest [expr {$total - $listed}] total $total

    puts "trim code $code, [file normalize $folder]"
    foreach {name value} $terms {
        puts [format "%-12s %7.1f fF" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh tools/outcap.tcl RUN_FOLDER"
        exit 2
    }
    if {[catch {outcap::main [lindex $::argv 0]} message]} {
        puts stderr "outcap: $message"
        exit 1
    }
}
