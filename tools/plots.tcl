#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure record.tcl]
set plots [file join $root build plots]
set signoff_runs [file join $root build signoff denbtl spec]
# The channel bench with its untrimmed pass (make offset-untrimmed)
set untrimmed_runs [file join $root build runs offset-untrimmed spec]
set doc [file join $root doc]
file mkdir $plots

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# Every "name = number" line of a run's log, as lists
proc log_figures {log} {
    if {![file readable $log]} { fail "$log is missing" }
    set handle [open $log]
    set found [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict lappend found $name $value
        }
    }
    close $handle
    return $found
}

proc one {figures name log} {
    if {![dict exists $figures $name]} { fail "$log printed no $name" }
    return [lindex [dict get $figures $name] end]
}

proc write_data {path rows} {
    set handle [open $path w]
    foreach row $rows { puts $handle [join $row " "] }
    close $handle
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} problem]} { fail "gnuplot: $problem" }
}

set style {
set terminal pngcairo noenhanced size 640,400 font "sans,10"
set grid
set key top left
}

# EFFICIENCY AGAINST OUTPUT POWER
proc plot_efficiency {} {
    global root plots signoff_runs untrimmed_runs doc style
    set rows {}
    foreach log [glob -nocomplain [file join $plots efficiency spec power * run.log]] {
        set figures [log_figures $log]
        set volts [one $figures load_v $log]
        lappend rows [list [expr {1e3 * $volts * $volts / 8.0}] [one $figures efficiency_pct $log]]
    }
    if {[llength $rows] < 3} { fail "fewer than three efficiency runs in $plots/efficiency" }
    write_data [file join $plots efficiency.dat] [lsort -real -index 0 $rows]
    gnuplot "$style
set output '[file join $doc efficiency.png]'
set xlabel 'Output power into 8 ohm (mW)'
set ylabel 'Efficiency (%)'
set yrange \[0:100\]
plot '[file join $plots efficiency.dat]' using 1:2 with linespoints lw 2 pt 7 title 'tt, transistors, DC input'"
}

# THD+N AGAINST OUTPUT POWER
# The model at tt, with the parameters that its bench took from the block runs
proc plot_thd_n {} {
    global root plots signoff_runs untrimmed_runs doc style
    set model_run [file join $plots model spec model tt]
    set params [file join $model_run model.params]
    if {![file readable $params]} { fail "$params is missing" }
    set gain [one [log_figures [file join $model_run command.log]] gain_verilator_vv [file join $model_run command.log]]
    set noise [expr {1e-6 * [one [log_figures [file join $model_run command.log]] noise_load_uvrms [file join $model_run command.log]]}]
    set rows {}
    foreach milliwatts {5 10 20 30 40 50 70 100 150 250 400 550 700} {
        set amplitude [expr {sqrt(2.0 * 8.0 * 1e-3 * $milliwatts) / $gain}]
        set record [file join $plots thd_$milliwatts.rec]
        if {[catch {exec [file join $root build model model_run] +params=$params +record=$record \
                +mode=sine +amplitude=$amplitude +frequency=1e3 +periods=3} problem]} {
            fail "model run at $milliwatts mW: $problem"
        }
        set result [record_thd_n [record_read $record] 1e3 2 $noise]
        set power [expr {1e3 * pow([dict get $result fundamental_vrms], 2) / 8.0}]
        lappend rows [list $power [dict get $result thd_n_pct]]
    }
    write_data [file join $plots thd_n.dat] $rows
    gnuplot "$style
set output '[file join $doc thd_n.png]'
set logscale x
set xrange \[3:1000\]
set key top right
set xlabel 'Output power into 8 ohm (mW)'
set ylabel 'THD+N, 20 Hz to 20 kHz (%)'
set yrange \[0:*\]
plot '[file join $plots thd_n.dat]' using 1:2 with linespoints lw 2 pt 7 title 'tt, model, 1 kHz, noise from .noise', \
     '-' using 1:2 with points pt 9 ps 2 lc rgb 'red' title 'limit, at 250 mW only'
250 3
e"
}

# OFFSET BEFORE AND AFTER TRIM
proc plot_offset {} {
    global root plots signoff_runs untrimmed_runs doc style
    set rows {}
    set index 0
    foreach folder [lsort [glob -nocomplain -type d [file join $untrimmed_runs channel *]]] {
        set log [file join $folder run.log]
        set figures [log_figures $log]
        incr index
        # tt_untrimmed_pass_1.0_sample_1 is shown as tt_sample_1
        set label [regsub {_untrimmed_pass_[0-9.]+} [file tail $folder] {}]
        lappend rows [list $index $label [one $figures offset_untrimmed_mv $log] \
            [one $figures offset_trimmed_mv $log]]
    }
    if {[llength $rows] < 4} { fail "fewer than four channel runs in $untrimmed_runs/channel" }
    write_data [file join $plots offset.dat] $rows
    gnuplot "$style
set output '[file join $doc offset.png]'
set logscale y
set yrange \[0.01:1000\]
set xtics rotate by 45 right
set ylabel 'Output offset magnitude (mV)'
set xrange \[0:[expr {$index + 1}]\]
set key top right
plot '[file join $plots offset.dat]' using 1:3:xtic(2) with points pt 7 ps 1.5 title 'before trim', \
     '' using 1:4 with points pt 5 ps 1.5 title 'after trim', \
     10 with lines dt 2 lc rgb 'red' title 'limit after trim'"
}

# DEAD TIME OVER CORNERS
proc plot_dead_time {} {
    global root plots signoff_runs untrimmed_runs doc style
    set rows {}
    set index 0
    foreach folder [lsort [glob -nocomplain -type d [file join $signoff_runs deadtime *]]] {
        set log [file join $folder run.log]
        set figures [log_figures $log]
        if {![dict exists $figures dead_time_ns]} { fail "$log printed no dead_time_ns" }
        incr index
        foreach value [dict get $figures dead_time_ns] {
            lappend rows [list $index [file tail $folder] $value]
        }
    }
    if {$index < 4} { fail "fewer than four deadtime runs in $signoff_runs/deadtime" }
    write_data [file join $plots dead_time.dat] $rows
    gnuplot "$style
set output '[file join $doc dead_time.png]'
set ylabel 'Dead time (ns)'
set xrange \[0.5:[expr {$index + 0.5}]\]
set yrange \[0:30\]
set key bottom right
plot '[file join $plots dead_time.dat]' using 1:3:xtic(2) with points pt 7 ps 1.2 title 'every edge, extracted deadtime_gen', \
     8 with lines dt 2 lc rgb 'red' title 'limits', 25 with lines dt 2 lc rgb 'red' notitle"
}

# TRIANGLE AND PWM OVER ONE PERIOD
proc plot_pwm_period {} {
    global root plots signoff_runs untrimmed_runs doc style
    set pwm_run [file join $plots pwm spec pwm_period tt]
    set waveform [file join $pwm_run waveform.dat]
    if {![file readable $waveform]} { fail "$waveform is missing" }
    set figures [log_figures [file join $pwm_run run.log]]
    set from [one $figures window_us $pwm_run]
    set to [expr {$from + [one $figures period_us $pwm_run]}]
    gnuplot "$style
set output '[file join $doc pwm_period.png]'
set xlabel 'Time (us)'
set ylabel 'Volts'
set xrange \[$from:$to\]
set key outside bottom center horizontal
plot '$waveform' using (\$1*1e6):2 with lines lw 2 lc rgb '#6a3d9a' title 'tri', \\
     '' using (\$1*1e6):4 with lines lw 2 lc rgb '#1f78b4' title 'outp_pre', \\
     '' using (\$1*1e6):6 with lines lw 2 lc rgb '#33a02c' title 'outn_pre', \\
     '' using (\$1*1e6):(\$8+3.0) with lines lw 2 lc rgb '#ff7f00' title 'pwm_a + 3 V', \\
     '' using (\$1*1e6):10 with lines lw 2 lc rgb '#e31a1c' title 'pwm_b'"
}

# Every plot, or those named on the command line
set names {efficiency thd_n offset dead_time pwm_period}
set wanted [expr {$argc > 0 ? $argv : $names}]
foreach name $wanted {
    if {$name ni $names} { fail "no plot named $name (plots: $names)" }
}
foreach name $wanted {
    plot_$name
    puts "plots: doc/$name.png"
}
