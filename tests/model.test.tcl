# Model record measures: gain from two DC points and THD+N from a record.
source [file join $root benches measure record.tcl]

proc write_record {path rows} {
    set handle [open $path w]
    foreach row $rows { puts $handle [join $row " "] }
    close $handle
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set period [expr {1.0 / 350e3}]

# GAIN
# Two levels of 30 periods each, the first 10 of each still settling. A gain
# of 4.5 with 10 mV of offset, with the levels in either order.
proc dc_record {levels gain} {
    global period
    set rows {}
    set time 0.0
    foreach level $levels {
        for {set index 0} {$index < 30} {incr index} {
            set time [expr {$time + $period}]
            set settle [expr {$index < 10 ? 0.5 * (10 - $index) : 0.0}]
            lappend rows [list $time $level [expr {$gain * $level + 0.01 + $settle}]]
        }
    }
    return $rows
}

foreach {name levels gain} {
    model_gain_rising  {0.0 -0.3 0.3} 4.5
    model_gain_falling {0.0 0.3 -0.3} 4.5
    model_gain_inverted {-0.3 0.3} -2.25
} {
    set result [record_gain [dc_record $levels $gain] 20]
    tally [near [dict get $result gain] $gain 1e-9] $name "gain [dict get $result gain], expected $gain"
}

set short [lrange [dc_record {-0.3 0.3} 4.5] 0 end-15]
tally [catch {record_gain $short 20}] model_gain_level_too_short "a level held 15 periods gave a gain"
tally [catch {record_gain [dc_record {0.3} 4.5] 20}] model_gain_one_level "one level gave a gain"

# THD+N
# 2 V peak at 1 kHz with 20 mV of third harmonic is 1 % THD. Noise of the
# same rms as the harmonic raises it to 1.414 %.
proc sine_record {frequency periods third} {
    global period
    set rows {}
    set count [expr {round($periods / ($frequency * $period))}]
    set omega [expr {2.0 * 3.141592653589793 * $frequency}]
    for {set index 1} {$index <= $count} {incr index} {
        set time [expr {$index * $period}]
        set value [expr {2.0 * sin($omega * $time) + $third * sin(3.0 * $omega * $time) + 0.05}]
        lappend rows [list $time 0.0 $value]
    }
    return $rows
}

set rows [sine_record 1e3 3 0.02]
set result [record_thd_n $rows 1e3 2 0.0]
tally [near [dict get $result thd_n_pct] 1.0 0.002] model_thd_known "THD+N [dict get $result thd_n_pct] %, expected 1.0 %"
tally [near [dict get $result fundamental_vrms] [expr {2.0 / sqrt(2.0)}] 1e-6] model_thd_fundamental \
    "fundamental [dict get $result fundamental_vrms] V rms, expected 1.41421"
set result [record_thd_n $rows 1e3 2 [expr {0.02 / sqrt(2.0)}]]
tally [near [dict get $result thd_n_pct] [expr {sqrt(2.0)}] 0.003] model_thd_noise_added \
    "THD+N with noise [dict get $result thd_n_pct] %, expected 1.414 %"
set result [record_thd_n [sine_record 1e3 3 0.0] 1e3 2 0.0]
tally [expr {[dict get $result thd_n_pct] < 1e-6}] model_thd_pure "a pure sine read [dict get $result thd_n_pct] %"
tally [catch {record_thd_n [sine_record 1e3 1 0.02] 1e3 2 0.0}] model_thd_too_short "one period gave a figure"
tally [catch {record_thd_n [sine_record 1e3 3 0.02] 1.1e3 2 0.0}] model_thd_fractional_period \
    "a signal period of 318.18 PWM periods gave a figure"

# RECORD FILES
set good [write_record [file join $work model_good.rec] [dc_record {-0.3 0.3} 4.5]]
tally [expr {[llength [record_read $good]] == 60}] model_record_read "a 60-period record read as [llength [record_read $good]]"
tally [catch {record_read [file join $work no_such.rec]}] model_record_missing "a missing record was read"
set garbled [write_record [file join $work model_garbled.rec] {{1e-6 0.3 1.2} {2e-6 0.3 nan} {3e-6 0.3 1.2}}]
tally [catch {record_read $garbled}] model_record_garbled "a record with nan was read"
set short_line [write_record [file join $work model_short_line.rec] {{1e-6 0.3 1.2} {2e-6 0.3} {3e-6 0.3 1.2}}]
tally [catch {record_read $short_line}] model_record_two_fields "a line of two fields was read"
