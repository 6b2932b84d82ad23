# ============================================================================
# p1db_hold.tcl  staircase compression point against a held tone
# ============================================================================
# usage: tclsh tools/p1db_hold.tcl CORNER FIGURE
# FIGURE is the staircase figure whose code the hold testbench shares.

set root   [file dirname [file dirname [file normalize [info script]]]]
set config signoff/nyala_front.toml
lassign $argv corner figure
if {$corner eq "" || $figure eq ""} {
    puts stderr "usage: p1db_hold.tcl CORNER FIGURE"
    exit 1
}
cd $root

# Reads "name = value" lines of one log into a dict.
proc read_figures {path} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set channel [open $path r]
    set figures [dict create]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]
            && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    close $channel
    return $figures
}

proc only_folder {pattern} {
    set folders [glob -nocomplain -type d $pattern]
    if {[llength $folders] != 1} {
        error "expected one run folder for $pattern, found [llength $folders]"
    }
    return [lindex $folders 0]
}

# ---------------------------------------------------------------- staircase --
set out build/p1db_hold
exec signoff sim $config p1db --corner $corner --samples 0 --out $out/stair >@ stdout 2>@ stderr
set folder [only_folder $out/stair/spec/p1db/$corner]
set stair [read_figures $folder/post.log]
if {![dict exists $stair $figure]} {
    error "the staircase run printed no $figure"
}
set p1db [dict get $stair $figure]

# ------------------------------------------------------------------- holds --
set levels [list [expr {$p1db - 0.5}] [expr {$p1db + 0.5}]]
exec signoff sim $config p1db_hold --corner $corner -j 2 --out $out/hold \
    --at phold=[join [lmap level $levels {format %.3f $level}] ,] >@ stdout 2>@ stderr

set points {}
foreach folder [glob -type d $out/hold/spec/p1db_hold/*] {
    set held [read_figures $folder/post.log]
    foreach name {held_power_dbm held_compression_db} {
        if {![dict exists $held $name]} {
            error "$folder printed no $name"
        }
    }
    lappend points [list [dict get $held held_power_dbm] [dict get $held held_compression_db]]
}
if {[llength $points] != 2} {
    error "expected two held levels, found [llength $points]"
}
lassign [lsort -real -index 0 $points] low high
lassign $low p0 c0
lassign $high p1 c1
if {$c1 <= $c0} {
    error "compression does not rise between the held levels"
}
set held_p1db [expr {$p0 + ($p1 - $p0) * (1.0 - $c0) / ($c1 - $c0)}]

# ------------------------------------------------------------------ result --
puts [format "staircase p1db   %8.3f dBm" $p1db]
puts [format "held at %7.3f   %6.3f dB compression" $p0 $c0]
puts [format "held at %7.3f   %6.3f dB compression" $p1 $c1]
puts [format "held p1db        %8.3f dBm" $held_p1db]
puts [format "difference       %8.3f dB" [expr {$held_p1db - $p1db}]]
