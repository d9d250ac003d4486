set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow report.tcl]
source [file join $root tools command.tcl]

proc flow {root work} {
    global env
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)]} { error "$name is not set" }
    }
    set liberty_folder [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set corners [dict create \
        slow [file join $liberty_folder sky130_fd_sc_hd__ss_100C_1v60.lib] \
        fast [file join $liberty_folder sky130_fd_sc_hd__ff_n40C_1v95.lib]]

    # Results of an earlier run must never stand in for this one's.
    foreach name {logs objects reports results flow.log timing_slow.log timing_fast.log} {
        file delete -force [file join $work $name]
    }
    file mkdir $work

    # SYNTHESIS TO ROUTED LAYOUT AND DRC
    # A make above this one would hand its job server down, and the flow would
    # then run steps side by side on more cores than NUM_CORES.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} { unset -nocomplain env($name) }
    puts "flow: cal_ctrl into $work"
    command_run [file join $work flow.log] make -C $env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2 finish drc

    # TIMING, ONE CORNER A SESSION
    set base [file join sky130hd cal_ctrl base]
    set env(TIMING_RESULTS) [file join $work results $base]
    set env(TIMING_SDC) [file join $root flow constraint.sdc]
    dict for {corner liberty} $corners {
        puts "flow: timing at the $corner corner"
        set env(TIMING_LIBERTY) $liberty
        command_run [file join $work timing_$corner.log] \
            openroad -no_init -no_splash -exit [file join $root flow timing.tcl]
    }

    return [report::figures \
        [file join $work logs $base 5_2_route.log] \
        [file join $work reports $base 6_drc.lyrdb] \
        [file join $work timing_slow.log] \
        [file join $work timing_fast.log]]
}

set work [command_work $root flow]
command_report flow {flow $root $work}
