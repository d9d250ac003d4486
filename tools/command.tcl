# Shared by the command benches (flow/run.tcl, verif/logic.tcl)

# A command whose output goes to log. A failure shows the log's last lines on
# stderr and is an error.
proc command_run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        if {![catch {open $log} handle]} {
            puts stderr [join [lrange [split [read $handle] \n] end-20 end] \n]
            close $handle
        }
        error "[file tail [lindex $args 0]] failed, see $log"
    }
}

# signoff's run folder, or build/NAME outside signoff
proc command_work {root name} {
    global env
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        return [file normalize $env(SIGNOFF_DIR)]
    }
    return [file join $root build $name]
}

# Every figure of the script's dictionary as "name = value", or none and exit 1
proc command_report {name script} {
    if {[catch {uplevel #0 $script} figures]} {
        puts stderr "$name: $figures"
        exit 1
    }
    dict for {key value} $figures {
        puts "$key = $value"
    }
}
