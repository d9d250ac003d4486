# Gain and THD+N from a model record: one line a PWM period, "time_s vin_v vload_v",
# each value the mean over the period that ends at time_s.

proc record_read {file} {
    if {![file readable $file]} { error "record $file is missing" }
    set handle [open $file]
    set rows {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 3} {
            close $handle
            error "record $file line $number: [llength $line] fields, expected 3"
        }
        foreach field $line {
            if {![string is double -strict $field] || $field != $field || abs($field) > 1e30} {
                close $handle
                error "record $file line $number: '$field' is not a number"
            }
        }
        lappend rows $line
    }
    close $handle
    if {[llength $rows] < 2} { error "record $file holds [llength $rows] periods" }
    return $rows
}

# GAIN FROM TWO DC POINTS
# The last two runs of periods with one input level each, at least window
# periods long. The load voltage is averaged over the last window periods of
# each, so the settling before them is left out.
proc record_gain {rows window} {
    set runs {}
    set level {}
    set current {}
    foreach row $rows {
        lassign $row time vin vload
        if {$level ne {} && $vin == $level} {
            lappend current $vload
            continue
        }
        if {[llength $current] >= $window} { lappend runs [list $level $current] }
        set level $vin
        set current [list $vload]
    }
    if {[llength $current] >= $window} { lappend runs [list $level $current] }
    if {[llength $runs] < 2} { error "fewer than two DC levels held for $window periods" }

    set points {}
    foreach run [lrange $runs end-1 end] {
        lassign $run vin values
        set sum 0.0
        foreach value [lrange $values end-[expr {$window - 1}] end] { set sum [expr {$sum + $value}] }
        lappend points $vin [expr {$sum / $window}]
    }
    lassign $points vin_low vload_low vin_high vload_high
    if {$vin_high == $vin_low} { error "the two DC levels are equal" }
    return [dict create gain [expr {($vload_high - $vload_low) / ($vin_high - $vin_low)}] \
        vin_low $vin_low vload_low $vload_low vin_high $vin_high vload_high $vload_high]
}

# THD+N
# A DFT over the last whole signal periods. Every bin from the first to
# 20 kHz but the fundamental counts as distortion and noise, and the noise
# that the transient cannot hold (noise_vrms at the load) is added in power.
proc record_thd_n {rows frequency periods noise_vrms} {
    set count [llength $rows]
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    set period [expr {($last - $first) / ($count - 1)}]
    set per_signal [expr {1.0 / ($frequency * $period)}]
    set samples [expr {round($per_signal)}]
    if {abs($per_signal - $samples) > 0.01} {
        error "the signal period is [format %.4f $per_signal] PWM periods, not a whole number"
    }
    set length [expr {$samples * $periods}]
    if {$count < $length} { error "record holds $count periods, $length needed" }
    set values {}
    foreach row [lrange $rows end-[expr {$length - 1}] end] { lappend values [lindex $row 2] }

    set pi 3.141592653589793
    set top [expr {int(floor(20e3 * $length * $period))}]
    set fundamental 0.0
    set residual 0.0
    for {set bin 1} {$bin <= $top} {incr bin} {
        set re 0.0
        set im 0.0
        set index 0
        foreach value $values {
            set angle [expr {2.0 * $pi * $bin * $index / $length}]
            set re [expr {$re + $value * cos($angle)}]
            set im [expr {$im - $value * sin($angle)}]
            incr index
        }
        set power [expr {2.0 * ($re * $re + $im * $im) / ($length * $length)}]
        if {$bin == $periods} {
            set fundamental $power
        } else {
            set residual [expr {$residual + $power}]
        }
    }
    if {$fundamental <= 0.0} { error "no fundamental in the record" }
    set noise [expr {$residual + $noise_vrms * $noise_vrms}]
    return [dict create thd_n_pct [expr {100.0 * sqrt($noise / $fundamental)}] \
        fundamental_vrms [expr {sqrt($fundamental)}] distortion_vrms [expr {sqrt($residual)}] \
        noise_vrms $noise_vrms]
}
