# ============================================================================
# model_fit.tcl  model parameters from transistor runs, tone arithmetic
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    # Adjacent levels of the fit window should give cubic-equivalent IIP3
    # figures within this many dB (the model_fit_spread row holds the same
    # bound), and the repeated reference must agree with itself within this
    # share of the smallest compression.
    variable agreement_db   0.25
    variable floor_share    0.05

    # Each level step disturbs the gain by up to 3e-5 at the most linear
    # corner (ff_cold), so the fit starts no lower than a compression of
    # 4e-4, where that disturbance stays under 8 % of a level's figure.
    variable least_compression 4e-4

    # A one-pole fit is taken where it meets the pole fit's top point within
    # this many dB; its second pole sits where its section's coefficient is
    # zero in double precision (exp(-2 pi 1e15 Hz 5 ps)) and its loss at
    # 2 GHz is under 1e-10 dB.
    variable one_pole_miss_db 0.5
    variable no_pole_hz       1e15

    # Differential resistance of the mixer load (1 kohm a side), for output
    # power, and of the source, for available input power.
    variable load_ohm       2000.0
    variable source_ohm     100.0

    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ==========================================================================
# Conversions
# ==========================================================================

# Available power of a source whose open-circuit amplitude is given.
proc model::source_dbm {amplitude} {
    variable source_ohm
    if {![string is double -strict $amplitude] || $amplitude <= 0} {
        error "source amplitude '$amplitude' is not a positive number"
    }
    expr {10 * log10($amplitude * $amplitude / (8 * $source_ohm) / 1e-3)}
}

proc model::source_amplitude {dbm} {
    variable source_ohm
    expr {sqrt(8 * $source_ohm * 1e-3 * pow(10, $dbm / 10.0))}
}

# Power of a differential output amplitude in the mixer load.
proc model::load_dbm {amplitude} {
    variable load_ohm
    if {$amplitude <= 0} {
        return -300.0
    }
    expr {10 * log10($amplitude * $amplitude / (2 * $load_ohm) / 1e-3)}
}

# IIP3 of the input-referred cubic x + a3*x*x*x, where x is half the
# source's open-circuit voltage: the IIP3 amplitude of x is sqrt(4/(3|a3|)).
proc model::cubic_iip3_dbm {a3} {
    if {![string is double -strict $a3] || $a3 == 0} {
        error "cubic coefficient '$a3' is not a non-zero number"
    }
    source_dbm [expr {2 * sqrt(4.0 / (3 * abs($a3)))}]
}

# ==========================================================================
# Gain and poles
# ==========================================================================

# Gain magnitude of an ac record at one frequency, interpolated.
proc model::gain_at {ac frequency} {
    set frequencies [dict get $ac frequency]
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies end]} {
        error "$frequency Hz lies outside the ac record"
    }
    measure::sample_at $frequencies [dict get $ac gain] $frequency
}

proc model::determinant {m} {
    lassign $m r1 r2 r3
    lassign $r1 a1 a2 a3
    lassign $r2 b1 b2 b3
    lassign $r3 c1 c2 c3
    expr {$a1 * ($b2 * $c3 - $b3 * $c2) - $a2 * ($b1 * $c3 - $b3 * $c1)
          + $a3 * ($b1 * $c2 - $b2 * $c1)}
}

# Low-frequency gain and two real poles through three points of an ac
# record. With u = f*f, 1/|H|^2 = (1 + u/p1^2)(1 + u/p2^2)/G0^2 is a
# quadratic in u, solved exactly at the three frequencies. Returns a dict of
# gain_db, pole1_hz and pole2_hz (pole1 the lower), and poles, 2 here.
#
# A response that falls slower than one pole at the top (a negative
# quadratic term) has a zero above the band: the low-gain shunt's switch
# resistance is not bypassed by its capacitor. Such a record takes one pole
# through the two lower points, if that pole meets the third point within
# one_pole_miss_db; the second pole then goes to no_pole_hz, where its
# section passes the signal unchanged, and poles is 1. A record that a
# single pole misses by more is refused.
proc model::fit_poles {ac frequencies} {
    variable one_pole_miss_db
    variable no_pole_hz
    if {[llength $frequencies] != 3} {
        error "the pole fit takes three frequencies"
    }
    set matrix {}
    set right {}
    foreach frequency $frequencies {
        set gain [gain_at $ac $frequency]
        if {$gain <= 0} {
            error "no gain at $frequency Hz"
        }
        set u [expr {double($frequency) * $frequency}]
        lappend matrix [list 1.0 $u [expr {$u * $u}]]
        lappend right [expr {1.0 / ($gain * $gain)}]
    }
    set whole [determinant $matrix]
    if {$whole == 0} {
        error "the pole fit's frequencies are not distinct"
    }
    set coefficients {}
    for {set j 0} {$j < 3} {incr j} {
        set column {}
        foreach row $matrix value $right {
            lappend column [lreplace $row $j $j $value]
        }
        lappend coefficients [expr {[determinant $column] / $whole}]
    }
    lassign $coefficients c0 c1 c2

    if {$c0 > 0 && $c1 > 0 && $c2 <= 0} {
        return [fit_one_pole $ac $frequencies]
    }
    set sum [expr {$c1 / $c0}]
    set product [expr {$c2 / $c0}]
    set discriminant [expr {$sum * $sum - 4 * $product}]
    if {$c0 <= 0 || $product <= 0 || $sum <= 0 || $discriminant < 0} {
        error "the ac magnitude at $frequencies Hz has no two real poles"
    }
    set root [expr {sqrt($discriminant)}]
    dict create gain_db [expr {-10 * log10($c0)}] \
        pole1_hz [expr {1 / sqrt(($sum + $root) / 2)}] \
        pole2_hz [expr {1 / sqrt(($sum - $root) / 2)}] poles 2
}

# One pole through the two lower of three points, 1/|H|^2 = (1 + u/p1^2)/G0^2,
# checked at the third (see fit_poles).
proc model::fit_one_pole {ac frequencies} {
    variable one_pole_miss_db
    variable no_pole_hz
    lassign $frequencies low middle top
    set ul [expr {double($low) * $low}]
    set um [expr {double($middle) * $middle}]
    set yl [expr {1.0 / pow([gain_at $ac $low], 2)}]
    set ym [expr {1.0 / pow([gain_at $ac $middle], 2)}]
    set c1 [expr {($ym - $yl) / ($um - $ul)}]
    set c0 [expr {$yl - $c1 * $ul}]
    if {$c0 <= 0 || $c1 <= 0} {
        error "the ac magnitude at $frequencies Hz has no two real poles, nor one"
    }
    set fit [dict create gain_db [expr {-10 * log10($c0)}] \
                 pole1_hz [expr {sqrt($c0 / $c1)}] pole2_hz $no_pole_hz poles 1]
    set miss [expr {[pole_gain_db $fit $top] - 20 * log10([gain_at $ac $top])}]
    if {abs($miss) > $one_pole_miss_db} {
        error [format "the ac magnitude at %s Hz has no two real poles, and one pole\
                misses %g Hz by %.2f dB" $frequencies $top $miss]
    }
    dict set fit miss_db $miss
}

# Gain in dB of the two-pole fit at one frequency.
proc model::pole_gain_db {fit frequency} {
    dict with fit {}
    expr {$gain_db - 10 * log10((1 + pow($frequency / $pole1_hz, 2))
                                * (1 + pow($frequency / $pole2_hz, 2)))}
}

# ==========================================================================
# Cubic term
# ==========================================================================

# Source amplitude and gain of each level of a staircase record, as a list
# of {power_dbm x gain} with x half the source's amplitude.
proc model::staircase_levels {data frequency step window count} {
    set times [dict get $data time]
    set levels {}
    for {set k 0} {$k < $count} {incr k} {
        set stop [expr {($k + 1) * $step}]
        set start [expr {$stop - $window}]
        set output [measure::fundamental $times [dict get $data vod] $frequency $start $stop]
        set source [measure::fundamental $times [dict get $data vs] $frequency $start $stop]
        if {$source <= 0 || $output <= 0} {
            error "level $k of the staircase has no tone"
        }
        lappend levels [list [source_dbm $source] [expr {$source / 2}] \
                            [expr {$output / ($source / 2)}]]
    }
    return $levels
}

# Indices of the first count consecutive levels, from index first on,
# whose compression against the repeated reference is at least
# least_compression each. A staircase that never compresses that much
# fails.
proc model::fit_window {levels first count} {
    variable least_compression

    if {[llength $levels] < 2 || $count < 1 || $first < 2} {
        error "the window needs the reference twice and one or more levels after it"
    }
    foreach level $levels {
        if {[llength $level] != 3 || ![string is double -strict [lindex $level 2]]
                || [lindex $level 2] <= 0} {
            error "staircase level '$level' has no positive gain"
        }
    }
    set reference [expr {([lindex $levels 0 2] + [lindex $levels 1 2]) / 2}]
    for {set start $first} {$start + $count <= [llength $levels]} {incr start} {
        set window {}
        for {set index $start} {$index < $start + $count} {incr index} {
            if {abs([lindex $levels $index 2] / $reference - 1) < $least_compression} {
                break
            }
            lappend window $index
        }
        if {[llength $window] == $count} {
            return $window
        }
    }
    error [format "no %d levels from level %d on compress by %.1e each" \
               $count $first $least_compression]
}

# Cubic coefficient from the low-power end of a staircase. The first two
# levels are the same small reference, and window names the levels of the
# fit. Each level's compression against the reference gives its own a3 as
# c = 3/4 * a3 * (x^2 - xref^2). A cubic fitted where fifth-order
# compression has begun reads a lower IIP3 than the small-signal one, so
# the largest IIP3 difference between adjacent levels is returned as
# spread_db, with agreed set when it is within agreement_db. The reference's
# repeat must agree with itself far better than the smallest compression,
# or the fit fails. The result is the least-squares a3 over the window with
# the per-level figures.
proc model::fit_cubic {levels window} {
    variable agreement_db
    variable floor_share

    if {[llength $window] < 2} {
        error "the cubic fit needs two or more levels"
    }
    foreach level $levels {
        if {[llength $level] != 3} {
            error "staircase level '$level' is not a power, an amplitude and a gain"
        }
        foreach value $level {
            if {![string is double -strict $value]} {
                error "staircase level '$level' is not numeric"
            }
        }
    }
    foreach index [concat 0 1 $window] {
        if {![string is integer -strict $index] || $index < 0 || $index >= [llength $levels]} {
            error "the staircase has no level $index"
        }
    }
    lassign [lindex $levels 0] power0 x0 gain0
    lassign [lindex $levels 1] power1 x1 gain1
    if {abs($power1 - $power0) > 0.01} {
        error "the first two levels are not the same reference"
    }
    set reference [expr {($gain0 + $gain1) / 2}]
    set floor [expr {abs($gain1 / $gain0 - 1)}]
    set xref [expr {($x0 + $x1) / 2}]

    set estimates {}
    set top 0.0
    set bottom 0.0
    set smallest {}
    set last {}
    foreach index $window {
        lassign [lindex $levels $index] power x gain
        if {$last ne "" && $power <= [lindex $levels $last 0]} {
            error "the fit levels do not rise"
        }
        set spread [expr {0.75 * ($x * $x - $xref * $xref)}]
        if {$spread <= 0} {
            error "level $index is not above the reference"
        }
        set compression [expr {$gain / $reference - 1}]
        if {$compression == 0} {
            error "level $index shows no compression"
        }
        if {$smallest eq "" || abs($compression) < $smallest} {
            set smallest [expr {abs($compression)}]
        }
        set a3 [expr {$compression / $spread}]
        lappend estimates [list $power $compression $a3 [cubic_iip3_dbm $a3]]
        set top [expr {$top + $compression * $spread}]
        set bottom [expr {$bottom + $spread * $spread}]
        set last $index
    }

    if {$floor > $floor_share * $smallest} {
        error [format "the reference's repeat moves its gain by %.2g, not well below the\
                smallest compression %.2g" $floor $smallest]
    }
    set spread_db 0.0
    set pair [list [lindex $estimates 0 0] [lindex $estimates 1 0]]
    for {set k 1} {$k < [llength $estimates]} {incr k} {
        lassign [lindex $estimates [expr {$k - 1}]] p0 c0 a0 i0
        lassign [lindex $estimates $k] p1 c1 a1 i1
        if {$a0 * $a1 < 0} {
            error [format "the cubic term changes sign between %.2f and %.2f dBm" $p0 $p1]
        }
        if {abs($i1 - $i0) > $spread_db} {
            set spread_db [expr {abs($i1 - $i0)}]
            set pair [list $p0 $p1]
        }
    }
    dict create a3 [expr {$top / $bottom}] floor $floor estimates $estimates \
        spread_db $spread_db pair $pair agreed [expr {$spread_db <= $agreement_db}]
}

# ==========================================================================
# Tones
# ==========================================================================

# Reads one number a line, as the model's testbench writes its output.
proc model::read_samples {path} {
    if {![file readable $path]} {
        error "no sample file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set samples {}
    set number 0
    foreach line $lines {
        incr number
        set value [string trim $line]
        if {![string is double -strict $value]} {
            error "$path: line $number '$value' is not a number"
        }
        lappend samples $value
    }
    if {[llength $samples] < 2} {
        error "$path holds fewer than two samples"
    }
    return $samples
}

# Amplitude of one component of evenly spaced samples that span a whole
# number of its periods.
proc model::tone {samples sample_s frequency} {
    set count [llength $samples]
    set periods [expr {$count * $sample_s * $frequency}]
    if {abs($periods - round($periods)) > 1e-6 * max(1.0, $periods)} {
        error "the record of $count samples is not a whole number of periods of $frequency Hz"
    }
    set step [expr {2 * acos(-1) * $frequency * $sample_s}]
    set cosine 0.0
    set sine 0.0
    set n 0
    foreach value $samples {
        set cosine [expr {$cosine + $value * cos($step * $n)}]
        set sine [expr {$sine + $value * sin($step * $n)}]
        incr n
    }
    expr {2.0 / $count * hypot($cosine, $sine)}
}

# IIP3 from a two-tone record: each side's third-order product against the
# tone next to it, extrapolated at slope 2 from the power of each input
# tone. The lower of the two sides is returned with both.
proc model::two_tone_iip3 {input_dbm lower_dbm upper_dbm low_product_dbm high_product_dbm} {
    foreach value [list $input_dbm $lower_dbm $upper_dbm $low_product_dbm $high_product_dbm] {
        if {![string is double -strict $value]} {
            error "two-tone power '$value' is not a number"
        }
    }
    set low [expr {$input_dbm + ($lower_dbm - $low_product_dbm) / 2.0}]
    set high [expr {$input_dbm + ($upper_dbm - $high_product_dbm) / 2.0}]
    if {$low <= $input_dbm || $high <= $input_dbm} {
        error "a third-order product is above its tone"
    }
    dict create iip3_dbm [expr {min($low, $high)}] low_dbm $low high_dbm $high \
        side [expr {$low <= $high ? "low" : "high"}]
}

# Magnitudes of the discrete Fourier transform of a record whose length is
# a power of two, by an iterative radix-2 FFT. Returns the peak amplitude of
# each bin from 0 to half the sampling rate.
proc model::spectrum {samples} {
    set count [llength $samples]
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    if {$count < 2 || (1 << $bits) != $count} {
        error "an FFT record of $count samples is not a power of two"
    }

    # bit-reversed order
    set real [lrepeat $count 0.0]
    set imag [lrepeat $count 0.0]
    for {set i 0} {$i < $count} {incr i} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | (($i >> $b) & 1)}]
        }
        lset real $reversed [lindex $samples $i]
    }

    # butterflies
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set angle [expr {-2 * $pi / $size}]
        for {set j 0} {$j < $half} {incr j} {
            set wr [expr {cos($angle * $j)}]
            set wi [expr {sin($angle * $j)}]
            for {set i $j} {$i < $count} {incr i $size} {
                set k [expr {$i + $half}]
                set kr [lindex $real $k]
                set ki [lindex $imag $k]
                set tr [expr {$wr * $kr - $wi * $ki}]
                set ti [expr {$wr * $ki + $wi * $kr}]
                set ir [lindex $real $i]
                set ii [lindex $imag $i]
                lset real $k [expr {$ir - $tr}]
                lset imag $k [expr {$ii - $ti}]
                lset real $i [expr {$ir + $tr}]
                lset imag $i [expr {$ii + $ti}]
            }
        }
    }

    set amplitudes [list [expr {abs([lindex $real 0]) / $count}]]
    for {set i 1} {$i <= $count / 2} {incr i} {
        set scale [expr {$i == $count / 2 ? 1.0 : 2.0}]
        lappend amplitudes [expr {$scale * hypot([lindex $real $i], [lindex $imag $i]) / $count}]
    }
    return $amplitudes
}

# ==========================================================================
# Model runs
# ==========================================================================

# Parameters of the model in the order of its header.
proc model::parameter_names {} {
    list GAIN_DB POLE1_HZ POLE2_HZ A3 STEP_DB GAIN_LG_DB POLE1_LG_HZ POLE2_LG_HZ A3_LG \
        STEP_LG_DB CODE_FIT SAMPLE_S
}

# Compiles the model's testbench with the given parameters, trim code and
# mode (gain_step 1 for low gain) into folder, runs it on the tones (each
# {frequency amplitude phase}, the amplitude open-circuit) and returns the
# output samples after settle.
proc model::run {folder name parameters trim tones settle samples {gain_step 0}} {
    variable root
    foreach key [parameter_names] {
        if {![dict exists $parameters $key]
                || ![string is double -strict [dict get $parameters $key]]} {
            error "the model was given no number for $key"
        }
    }
    if {$gain_step ni {0 1}} {
        error "gain step '$gain_step' is neither 0 nor 1"
    }
    set tone_path [file join $folder $name.tones]
    set channel [open $tone_path w]
    foreach tone $tones {
        puts $channel [format "%.12e %.12e %.12e" {*}$tone]
    }
    close $channel

    set options {}
    dict for {key value} $parameters {
        lappend options -Pmodel_tb.$key=$value
    }
    lappend options -Pmodel_tb.TRIM=$trim -Pmodel_tb.GAIN_STEP=$gain_step
    set image [file join $folder $name.vvp]
    set output [file join $folder $name.out]
    exec iverilog -g2012 -o $image {*}$options \
        [file join $root model nyala_front_model.sv] [file join $root model model_tb.sv] 2>@1
    set log [exec vvp -n $image +tones=$tone_path +out=$output +settle=$settle \
                 +samples=$samples 2>@1]
    if {[regexp -nocase -line {^.*(error|fatal).*$} $log line]} {
        error "model run $name: $line"
    }
    read_samples $output
}

# Writes "NAME value" lines, the form that the model's users read.
proc model::write_parameters {path parameters} {
    set channel [open $path w]
    puts $channel "# generated by benches/model_run.tcl: nyala_front_model parameters"
    dict for {key value} $parameters {
        puts $channel [format "%-11s %s" $key $value]
    }
    close $channel
}
