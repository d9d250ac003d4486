set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root verif logic_report.tcl]
source [file join $root tools command.tcl]

# The exit status of a command whose output goes to log. A command that
# cannot start is an error.
proc run {log args} {
    if {[catch {exec {*}$args >& $log} problem options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "[lindex $args 0]: $problem" }
        return [lindex $code 2]
    }
    return 0
}

proc run_logic {root work} {
    global env
    # Sources are named from the root, so that the logs name no machine's paths.
    cd $root
    set rtl rtl/cal_ctrl.sv
    set model model/denbtl_model.sv
    set bench verif/cal_ctrl_bench.sv
    set reset verif/cal_ctrl_reset.sv
    set params +params=model/design.params

    # Results of an earlier run must never stand in for this one's.
    foreach name {bench.vvp icarus_build.log icarus.log verilator verilator_build.log bench
                  verilator.log reset.vvp reset_build.log reset.log} {
        file delete -force [file join $work $name]
    }
    file mkdir $work

    # ICARUS
    puts "logic: testbench in Icarus"
    command_run [file join $work icarus_build.log] \
        iverilog -g2012 -Wall -o [file join $work bench.vvp] $rtl $model $bench
    command_run [file join $work icarus.log] vvp -n [file join $work bench.vvp] $params
    set icarus [logic::bench [logic::read_text [file join $work icarus.log]]]

    # VERILATOR
    # The model's own lint waivers, and no job server from a make above this one.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} { unset -nocomplain env($name) }
    puts "logic: testbench in Verilator"
    command_run [file join $work verilator_build.log] \
        verilator --binary --timing -O2 -Wall -Wno-BLKSEQ -Wno-PINCONNECTEMPTY -Wno-ZERODLY \
        --top-module cal_ctrl_bench -Mdir [file join $work verilator] -o ../bench $rtl $model $bench
    command_run [file join $work verilator.log] [file join $work bench] $params
    set verilator [logic::bench [logic::read_text [file join $work verilator.log]]]

    # RESET TEST
    # It exits non-zero when an output is unknown, and only then.
    puts "logic: reset test in Icarus"
    command_run [file join $work reset_build.log] \
        iverilog -g2012 -Wall -o [file join $work reset.vvp] $rtl $reset
    set status [run [file join $work reset.log] vvp -n [file join $work reset.vvp]]
    set unknowns [logic::reset_unknowns [logic::read_text [file join $work reset.log]]]
    if {($status != 0) != ($unknowns > 0)} {
        error "reset test exited with $status and reset_unknowns = $unknowns, see [file join $work reset.log]"
    }

    set total [logic::combine $icarus $verilator]
    return [dict create \
        failures [dict get $total failures] \
        checks [dict get $total checks] \
        reset_unknowns $unknowns \
        checks_icarus [dict get $icarus checks] \
        failures_icarus [dict get $icarus failures] \
        checks_verilator [dict get $verilator checks] \
        failures_verilator [dict get $verilator failures]]
}

set work [command_work $root logic]
command_report logic {run_logic $root $work}
