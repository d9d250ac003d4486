#!/usr/bin/env tclsh
set root [pwd]
set env(ROOT) $root
source [file join $root benches measure record.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} { puts "model: $name is not set"; exit 1 }
}
set work $env(SIGNOFF_DIR)
set vvp_image [file join $root build model model_run.vvp]
set verilator_image [file join $root build model model_run]
foreach image [list $vvp_image $verilator_image] {
    if {![file exists $image]} { puts "model: $image is missing, run make model"; exit 1 }
}

# DC points of the gain, differential at the pins
set dc_low -0.3
set dc_high 0.3
set window_periods 20
set settle_us 200

# THD+N at 250 mW into 8 ohm, 1 kHz
set load_power 0.25
set frequency 1e3
set signal_periods 3
set measured_periods 2

proc fail {message} {
    puts "model: $message"
    exit 1
}

# BLOCK RUNS
# A deck's title line, then the corner and the cells, then the deck's body
proc run_deck {deck} {
    global env work
    set name [file rootname [file tail $deck]]
    set text [read [set handle [open $deck]]]
    close $handle
    set lines [split $text \n]
    set run [file join $work $name.sp]
    set handle [open $run w]
    puts $handle [lindex $lines 0]
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle

    set log [file join $work $name.log]
    if {[catch {exec ngspice -b $run >$log 2>@1}]} { fail "$name: ngspice failed, see $log" }
    set figures [dict create]
    set handle [open $log]
    while {[gets $handle line] >= 0} {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$} $line -> key value]
            && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    close $handle
    return $figures
}

proc figure {figures deck key} {
    if {![dict exists $figures $deck $key]} { fail "$deck printed no $key" }
    return [dict get $figures $deck $key]
}

set figures [dict create]
foreach deck {preamp comparator comparator_noise triangle deadtime half_bridge channel_gain} {
    set path [file join $root benches model $deck.sp]
    if {![file exists $path]} { fail "$path is missing" }
    dict set figures $deck [run_deck $path]
}

# MODEL PARAMETERS
# name, deck, figure, scale to the model's unit
set mapping {
    vcm                   preamp     vcm_v                 1
    preamp_gain           preamp     preamp_gain           1
    preamp_offset_v       preamp     preamp_offset_v       1
    preamp_short_offset_v preamp     preamp_short_offset_v 1
    tri_vpp_v             triangle   tri_vpp_v             1
    tri_mid_v             triangle   tri_mid_v             1
    cmp_a_threshold_v     comparator cmp_a_threshold_v     1
    cmp_b_threshold_v     comparator cmp_b_threshold_v     1
    cmp_a_step_v          comparator cmp_a_step_v          1
    cmp_b_step_v          comparator cmp_b_step_v          1
    cmp_a_hyst_v          comparator cmp_a_hyst_v          1
    cmp_b_hyst_v          comparator cmp_b_hyst_v          1
    dead_hs_s             deadtime   dead_hs_ns            1e-9
    dead_ls_s             deadtime   dead_ls_ns            1e-9
    ron_hs_ohm            half_bridge ron_hs_ohm           1
    ron_ls_ohm            half_bridge ron_ls_ohm           1
    diode_v               half_bridge diode_v              1
}
set params [file join $work model.params]
set handle [open $params w]
puts $handle "vdd5 $env(SIGNOFF_VDD)"
foreach {name deck key scale} $mapping {
    puts $handle "$name [expr {[figure $figures $deck $key] * $scale}]"
}
close $handle

# MODEL RUNS
proc run_model {simulator mode arguments} {
    global work vvp_image verilator_image params
    set record [file join $work $simulator.$mode.rec]
    set log [file join $work $simulator.$mode.log]
    set plusargs [concat [list +params=$params +record=$record +mode=$mode] $arguments]
    if {$simulator eq "icarus"} {
        set command [concat [list vvp -n $vvp_image] $plusargs]
    } else {
        set command [concat [list $verilator_image] $plusargs]
    }
    if {[catch {exec {*}$command >$log 2>@1}]} { fail "$simulator $mode run failed, see $log" }
    if {[catch {record_read $record} rows]} { fail "$simulator $mode: $rows" }
    return $rows
}

set dc_arguments [list +low=$dc_low +high=$dc_high +settle_us=$settle_us +window_periods=$window_periods]
set transistor_gain [figure $figures channel_gain gain_vv]
if {$transistor_gain <= 0} { fail "transistor gain $transistor_gain" }
set gain_error 0.0
foreach simulator {icarus verilator} {
    if {[catch {record_gain [run_model $simulator dc $dc_arguments] $window_periods} result]} {
        fail "$simulator gain: $result"
    }
    set gain($simulator) [dict get $result gain]
    if {$gain($simulator) <= 0} { fail "$simulator gain $gain($simulator)" }
    set error [expr {abs(20.0 * log10($gain($simulator) / $transistor_gain))}]
    if {$error > $gain_error} { set gain_error $error }
}

# Noise at the load, from the preamplifier's input and both comparators' inputs
set preamp_noise [figure $figures preamp preamp_noise_vrms]
set comparator_noise [figure $figures comparator_noise cmp_noise_vrms]
set preamp_gain [figure $figures preamp preamp_gain]
set noise_load [expr {$gain(icarus) * sqrt(pow($preamp_noise, 2)
                      + 2.0 * pow($comparator_noise / $preamp_gain, 2))}]

# The amplitude for 250 mW is found on Verilator from the model's DC gain and
# one corrected run, then both simulators run at it.
set peak [expr {sqrt(2.0 * 8.0 * $load_power)}]
set amplitude [expr {$peak / $gain(verilator)}]
set sine_arguments [list +frequency=$frequency +periods=$signal_periods]
set first [record_thd_n [run_model verilator sine [concat $sine_arguments +amplitude=$amplitude]] \
    $frequency $measured_periods 0.0]
set amplitude [expr {$amplitude * $peak / (sqrt(2.0) * [dict get $first fundamental_vrms])}]
set thd_n 0.0
foreach simulator {icarus verilator} {
    set rows [run_model $simulator sine [concat $sine_arguments +amplitude=$amplitude]]
    if {[catch {record_thd_n $rows $frequency $measured_periods $noise_load} result]} {
        fail "$simulator THD+N: $result"
    }
    set thd($simulator) [dict get $result thd_n_pct]
    set power($simulator) [expr {pow([dict get $result fundamental_vrms], 2) / 8.0}]
    if {$thd($simulator) > $thd_n} { set thd_n $thd($simulator) }
}

# FIGURES
puts "gain_transistor_vv = $transistor_gain"
puts "gain_icarus_vv = $gain(icarus)"
puts "gain_verilator_vv = $gain(verilator)"
puts "gain_error_db = $gain_error"
puts "noise_load_uvrms = [expr {1e6 * $noise_load}]"
puts "thd_n_icarus_pct = $thd(icarus)"
puts "thd_n_verilator_pct = $thd(verilator)"
puts "thd_power_mw = [expr {1e3 * $power(icarus)}]"
puts "thd_n_pct = $thd_n"
