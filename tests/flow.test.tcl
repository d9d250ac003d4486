source [file join $root flow report.tcl]

set cases [file join $root tests cases]

proc case_path {name} {
    global cases
    return [file join $cases $name]
}

proc case_text {name} {
    return [report::read_text [case_path $name]]
}

# The error of a call that must fail, or an empty string when it returned
proc failure {script} {
    if {[catch {uplevel 1 $script} problem]} { return $problem }
    return ""
}

proc check_figure {name figures key expected} {
    if {![dict exists $figures $key]} {
        tally 0 $name "$key missing"
    } elseif {abs([dict get $figures $key] - $expected) > 1e-9} {
        tally 0 $name "$key = [dict get $figures $key], expected $expected"
    } else {
        tally 1 $name ""
    }
}

# KNOWN ANSWERS
# Route 3 (the last pass, not the first 36), DRC 2, antenna 1, electrical
# 1 + 2 at slow and 1 at fast, so 10 in all.
check_figure "flow route DRC count is the last pass's" \
    [dict create count [report::route_drc [case_text flow_route.rpt]]] count 3
check_figure "flow KLayout DRC items" \
    [dict create count [report::layout_drc [case_text flow_drc.lyrdb]]] count 2

set known [report::figures [case_path flow_route.rpt] [case_path flow_drc.lyrdb] \
    [case_path flow_timing_slow.rpt] [case_path flow_timing_fast.rpt]]
check_figure "flow violations sum" $known violations 10
check_figure "flow setup slack, slow worse" $known setup_slack_ns 7.413
check_figure "flow hold slack, fast worse and negative" $known hold_slack_ns -0.042
check_figure "flow hold slack at slow" $known hold_slack_slow_ns 0.3621
check_figure "flow cells without fill and taps" $known cells 181
check_figure "flow design area" $known design_area_um2 2201

# CORNERS IN THE OTHER ORDER
set swapped [report::figures [case_path flow_route.rpt] [case_path flow_drc.lyrdb] \
    [case_path flow_timing_fast.rpt] [case_path flow_timing_slow.rpt]]
check_figure "flow setup slack, second corner worse" $swapped setup_slack_ns 7.413
check_figure "flow hold slack, first corner worse" $swapped hold_slack_ns -0.042

# INPUTS THAT MUST FAIL
foreach {name route drc slow fast} {
    "unfinished routing"         flow_route_unfinished.rpt flow_drc.lyrdb flow_timing_slow.rpt flow_timing_fast.rpt
    "garbled last route count"   flow_route_garbled.rpt flow_drc.lyrdb flow_timing_slow.rpt flow_timing_fast.rpt
    "truncated DRC database"     flow_route.rpt flow_drc_truncated.lyrdb flow_timing_slow.rpt flow_timing_fast.rpt
    "missing hold slack"         flow_route.rpt flow_drc.lyrdb flow_timing_slow.rpt flow_timing_truncated.rpt
    "slack of no path"           flow_route.rpt flow_drc.lyrdb flow_timing_slow.rpt flow_timing_no_paths.rpt
    "unclocked register"         flow_route.rpt flow_drc.lyrdb flow_timing_unclocked.rpt flow_timing_fast.rpt
    "missing timing log"         flow_route.rpt flow_drc.lyrdb flow_timing_slow.rpt flow_timing_missing.rpt
} {
    set problem [failure {report::figures [case_path $route] [case_path $drc] [case_path $slow] [case_path $fast]}]
    tally [expr {$problem ne ""}] "flow fails on $name" "figures returned"
}

# THE SCRIPT WITHOUT ITS TOOLS
# An unusable flow folder stops the script before any figure.
set saved [dict create]
foreach {name value} [list SIGNOFF_DIR [file join $work flow_without_tools] FLOW_HOME [file join $work nokit]] {
    if {[info exists env($name)]} { dict set saved $name $env($name) }
    set env($name) $value
}
set status [catch {exec tclsh [file join $root flow run.tcl] 2>@1} output]
foreach name {SIGNOFF_DIR FLOW_HOME} {
    if {[dict exists $saved $name]} { set env($name) [dict get $saved $name] } else { unset env($name) }
}
set printed [regexp -all -line {^\w+ = \S+$} $output]
tally [expr {$status != 0 && $printed == 0}] "flow script fails without its tools" \
    "status $status with $printed figures: $output"
