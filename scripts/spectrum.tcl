# Two-tone spectrum and third-order products of a coherent record.

package require math::fourier
source [file join [file dirname [info script]] waveform.tcl]

namespace eval spectrum {}

# BINS
# A tone must make a whole number of periods in the record, so that it falls on
# exactly one bin and the rectangular window leaks nothing into its neighbours.
proc spectrum::bin {frequency length} {
    set periods [expr {$frequency * $length}]
    set index [expr {round($periods)}]
    if {$index < 1 || abs($periods - $index) > 1e-6 * $periods} {
        error "spectrum: $frequency Hz makes [format %.6g $periods] periods in a record of $length s, not a whole number"
    }
    return $index
}

# RMS LEVEL PER BIN
# The record [start, start + length) is resampled on a power of two of points,
# as many as bring the step down to step or below. math::fourier::dft takes its
# FFT path only at a power of two, and falls back to a direct O(N^2) sum at any
# other length, which takes over a minute in Tcl for a 10 us record at 1 ns.
# Returns the rms level of bins 0 to N/2 - 1, bin 0 being the mean.
proc spectrum::rms_levels {times values start length {step 1e-9}} {
    if {$length <= 0 || $step <= 0} {
        error "spectrum: record length and step must be positive"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$start < $first || $start + $length > $last} {
        error "spectrum: record from $start to [expr {$start + $length}] s lies outside the run ($first to $last s)"
    }
    set points 2
    while {$length / $points > $step} {
        set points [expr {2 * $points}]
    }
    set grid {}
    for {set index 0} {$index < $points} {incr index} {
        lappend grid [expr {$start + $length * $index / $points}]
    }
    set samples [waveform::resample $times $values $grid]

    set levels {}
    set index 0
    foreach bin [lrange [math::fourier::dft $samples] 0 [expr {$points / 2 - 1}]] {
        lassign $bin real imaginary
        set magnitude [expr {hypot($real, $imaginary) / $points}]
        lappend levels [expr {$index == 0 ? $magnitude : sqrt(2.0) * $magnitude}]
        incr index
    }
    return $levels
}

# TWO-TONE FIGURES
# Tone levels are in dBV against 1 V rms, so a tone of 0.35 V peak reads
# -12.1 dBV. Both IM3 products and every bin of the spectrum are referred to
# the mean power of the two tones, not to either tone alone.
proc spectrum::two_tone {times values start length {tones {0.9e6 1.1e6}} {step 1e-9}} {
    if {[llength $tones] != 2} {
        error "spectrum: two tones are needed, not '$tones'"
    }
    lassign [lsort -real $tones] low high
    if {$low <= 0 || $high <= $low || $high >= 2 * $low} {
        error "spectrum: tones $low and $high Hz must be positive, distinct and within an octave, so that 2f1 - f2 lies above zero"
    }
    set lowBin [bin $low $length]
    set highBin [bin $high $length]
    set levels [rms_levels $times $values $start $length $step]
    if {2 * $highBin - $lowBin >= [llength $levels]} {
        error "spectrum: the product at 2f2 - f1 lies above half the sampling rate"
    }

    set lowRms [lindex $levels $lowBin]
    set highRms [lindex $levels $highBin]
    set reference [expr {($lowRms * $lowRms + $highRms * $highRms) / 2.0}]
    if {$reference <= 0} {
        error "spectrum: neither tone is in the record"
    }
    set relative {}
    foreach level $levels {
        lappend relative [decibels [expr {$level * $level / $reference}]]
    }
    set im3Low [lindex $relative [expr {2 * $lowBin - $highBin}]]
    set im3High [lindex $relative [expr {2 * $highBin - $lowBin}]]

    return [dict create \
        bin_khz [expr {1e-3 / $length}] \
        tone_low_dbv [decibels [expr {$lowRms * $lowRms}]] \
        tone_high_dbv [decibels [expr {$highRms * $highRms}]] \
        im3_low_dbc $im3Low \
        im3_high_dbc $im3High \
        im3_dbc [expr {max($im3Low, $im3High)}] \
        bin_hz [expr {1.0 / $length}] \
        levels $relative]
}

# An empty bin reads -300 dB rather than failing in the logarithm
proc spectrum::decibels {ratio} {
    expr {10.0 * log10(max($ratio, 1e-30))}
}

# OUTPUT
proc spectrum::figures {result} {
    set lines {}
    lappend lines [format "bin_khz = %.3f" [dict get $result bin_khz]]
    foreach name {tone_low_dbv tone_high_dbv im3_low_dbc im3_high_dbc im3_dbc} {
        lappend lines [format "%s = %.2f" $name [dict get $result $name]]
    }
    return [join $lines "\n"]
}

proc spectrum::write_spectrum {path result {limit 5e6}} {
    set binHz [dict get $result bin_hz]
    set levels [dict get $result levels]
    set count [expr {int(floor($limit / $binHz + 1e-6)) + 1}]
    if {$count > [llength $levels]} {
        error "spectrum: $limit Hz lies above half the sampling rate"
    }
    set stream [open $path w]
    puts $stream "frequency_hz level_dbc"
    for {set index 0} {$index < $count} {incr index} {
        puts $stream [format "%.10g %.3f" [expr {$index * $binHz}] [lindex $levels $index]]
    }
    close $stream
}

# COMMAND LINE
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create -column v(out) -tones {0.9e6 1.1e6} -step 1e-9 -spectrum "" -max 5e6]
    set required {-file -from -length}
    foreach {name value} $argv {
        if {![dict exists $options $name] && $name ni $required} {
            puts stderr "spectrum: unknown option $name"
            exit 2
        }
        dict set options $name $value
    }
    foreach name $required {
        if {![dict exists $options $name]} {
            puts stderr "spectrum: $name is required"
            exit 2
        }
    }
    foreach name {-from -length -step -max} {
        if {![string is double -strict [dict get $options $name]]} {
            puts stderr "spectrum: $name takes a number, not '[dict get $options $name]'"
            exit 2
        }
    }

    set path [dict get $options -file]

    if {[catch {
        set table [waveform::read_table $path]
        set result [spectrum::two_tone [waveform::column $table time] \
            [waveform::column $table [dict get $options -column]] \
            [dict get $options -from] [dict get $options -length] \
            [dict get $options -tones] [dict get $options -step]]
        if {[dict get $options -spectrum] ne ""} {
            spectrum::write_spectrum [dict get $options -spectrum] $result [dict get $options -max]
        }
    } message]} {
        puts stderr "spectrum: $message"
        exit 1
    }
    puts [spectrum::figures $result]
}
