# ============================================================================
# boxsym.tcl  box symbol of a leaf cell from its schematic
# ============================================================================
# usage: tclsh tools/boxsym.tcl xschem/CELL.sch > xschem/CELL.sym
# The pins follow the order of the schematic's iopins, which is the order of
# the subcircuit's ports.

if {[llength $argv] != 1} {
    puts stderr "usage: boxsym.tcl CELL.sch"
    exit 1
}
set schematic [lindex $argv 0]
set cell [file rootname [file tail $schematic]]
if {[catch {open $schematic r} channel]} {
    puts stderr "boxsym.tcl: $channel"
    exit 1
}
set ports {}
foreach line [split [read $channel] "\n"] {
    if {[regexp {^C \{iopin\.sym\} .*\ylab=([A-Za-z0-9_]+)\}} $line -> port]} {
        lappend ports $port
    }
}
close $channel
if {[llength $ports] == 0} {
    puts stderr "boxsym.tcl: $schematic has no iopin"
    exit 1
}
set half [expr {10 * [llength $ports] + 20}]

puts "v {xschem version=3.4.7 file_version=1.2}"
puts {K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}}
foreach key {G V S E} { puts "$key {}" }

# outline
puts "L 4 -100 -$half 100 -$half {}"
puts "L 4 100 -$half 100 $half {}"
puts "L 4 100 $half -100 $half {}"
puts "L 4 -100 $half -100 -$half {}"

# pins, in port order
set y [expr {20 - $half}]
foreach port $ports {
    puts "B 5 -122.5 [expr {$y - 2.5}] -117.5 [expr {$y + 2.5}] {name=$port dir=inout}"
    puts "L 4 -120 $y -100 $y {}"
    puts "T {$port} -95 [expr {$y - 6}] 0 0 0.2 0.2 {}"
    incr y 20
}

puts "T {@symname} -60 -[expr {$half + 20}] 0 0 0.25 0.25 {}"
puts "T {@name} -60 [expr {$half + 4}] 0 0 0.25 0.25 {}"
puts "T {generated from $cell.sch by tools/boxsym.tcl (make symbols)} -100 [expr {$half + 30}] 0 0 0.15 0.15 {layer=13}"
