# ============================================================================
# noise.tcl    largest noise contributions at the output
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

# Some generator names hold spaces ("body 1/f noise"), so a header token
# starts a new name only if it starts like one. The count of names must
# then match the count of values.
proc measure::noise_terms {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] != 2} {
        error "$path should hold a header and one frequency"
    }

    set names {}
    foreach token [regexp -all -inline {\S+} [lindex $lines 0]] {
        if {[regexp {^(frequency$|onoise_|inoise_)} $token] || [llength $names] == 0} {
            lappend names $token
        } else {
            lset names end "[lindex $names end] $token"
        }
    }
    set values [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $names] != [llength $values]} {
        error "$path: [llength $names] names for [llength $values] values"
    }
    set terms [dict create]
    foreach name $names value $values {
        if {![string is double -strict $value]} {
            error "$path: '$value' for $name is not a number"
        }
        dict set terms $name $value
    }
    if {![dict exists $terms onoise_spectrum]} {
        error "$path has no onoise_spectrum"
    }
    return $terms
}

# Shares of the output noise power of each device, largest first. A name
# that extends another name by "_" is one generator of that device.
proc measure::noise_shares {terms} {
    set total [dict get $terms onoise_spectrum]
    if {$total <= 0} {
        error "output noise is not positive"
    }
    set devices [lsearch -all -inline -glob [dict keys $terms] onoise_*]
    set devices [lsearch -all -inline -not -exact $devices onoise_spectrum]
    set shares {}
    foreach name $devices {
        set generator 0
        foreach other $devices {
            if {[string first "${other}_" $name] == 0} {
                set generator 1
                break
            }
        }
        if {!$generator} {
            set density [dict get $terms $name]
            lappend shares [list [string range $name 7 end] [expr {$density * $density / ($total * $total)}]]
        }
    }
    return [lsort -real -decreasing -index 1 $shares]
}

if {[catch {
    set folder [measure::run_folder]
    set shares [measure::noise_shares [measure::noise_terms [file join $folder noise_terms.dat]]]
} message]} {
    puts stderr "no noise table: $message"
    exit 1
}
puts "share of output noise power at 1 GHz"
foreach share [lrange $shares 0 9] {
    lassign $share device fraction
    puts [format "  %6.2f %%  %s" [expr {100 * $fraction}] $device]
}
