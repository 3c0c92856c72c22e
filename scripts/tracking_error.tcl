# RMS tracking error after the best fixed delay.

source [file join [file dirname [info script]] waveform.tcl]

namespace eval tracking {}

# Output and reference are resampled on one grid over the window. The output
# is then read later by each trial delay, from -limit to +limit, and the delay
# with the least rms difference wins. Returns a dict of error_pct and delay.
proc tracking::error_pct {times output reference start stop swing {limit 50e-9} {step 0.25e-9}} {
    if {$swing <= 0} {
        error "tracking: swing must be positive"
    }
    set lastTime [lindex $times end]
    set firstTime [lindex $times 0]
    if {$start - $limit < $firstTime || $stop + $limit > $lastTime} {
        error "tracking: window $start to $stop with delays to $limit needs data from [expr {$start - $limit}] to [expr {$stop + $limit}], the run covers $firstTime to $lastTime"
    }
    set grid [waveform::grid [expr {$start - $limit}] [expr {$stop + $limit}] $step]
    set out [waveform::resample $times $output $grid]
    set ref [waveform::resample $times $reference $grid]
    set shifts [expr {int(round($limit / $step))}]
    set points [expr {[llength $grid] - 2 * $shifts}]

    set best {}
    for {set shift [expr {-$shifts}]} {$shift <= $shifts} {incr shift} {
        set sum 0.0
        for {set index $shifts} {$index < $shifts + $points} {incr index} {
            set difference [expr {[lindex $out [expr {$index + $shift}]] - [lindex $ref $index]}]
            set sum [expr {$sum + $difference * $difference}]
        }
        set rms [expr {sqrt($sum / $points)}]
        if {$best eq "" || $rms < [lindex $best 0]} {
            set best [list $rms [expr {$shift * $step}]]
        }
    }
    lassign $best rms delay
    return [dict create error_pct [expr {100.0 * $rms / $swing}] delay $delay]
}
