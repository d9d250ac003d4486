namespace eval report {}

proc report::read_text {path} {
    if {![file isfile $path]} { error "missing report $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The value of the one line that matches, or an error naming what is missing
proc report::single {text pattern what} {
    set values [regexp -all -inline -line -- $pattern $text]
    if {[llength $values] == 0} { error "no $what" }
    if {[llength $values] != 2} { error "more than one $what" }
    set value [lindex $values 1]
    # Tcl would take INF and NaN as numbers.
    if {![regexp {^[-+]?\d+(\.\d+)?([eE][-+]?\d+)?$} $value]} { error "unreadable $what '$value'" }
    return $value
}

# DETAILED ROUTER LOG
# Every pass prints its count, so the last count before the end of routing is
# the one that stands.
proc report::route_drc {text} {
    set finished [lindex [regexp -all -indices -line -inline {^\[INFO DRT-0198\] Complete detail routing} $text] end 0]
    if {$finished eq ""} { error "detailed routing did not finish" }
    set last ""
    foreach {line value} [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (.*)$} \
                              [string range $text 0 $finished]] {
        set last $value
    }
    if {$last eq ""} { error "no count of routing violations" }
    if {![regexp {^(\d+)\.$} $last -> count]} { error "unreadable count of routing violations '$last'" }
    return $count
}

# KLAYOUT DRC DATABASE
proc report::layout_drc {text} {
    if {![regexp {^\s*<\?xml[^>]*>\s*<report-database>} $text]
        || ![regexp {</report-database>\s*$} $text]} {
        error "incomplete DRC database"
    }
    if {[regexp {<items/>} $text]} { return 0 }
    if {![regexp {<items>(.*)</items>} $text -> items]} { error "no items in the DRC database" }
    return [regexp -all {<item>} $items]
}

# TIMING SESSION LOG
proc report::antenna {text} {
    set count [single $text {^\[INFO ANT-0002\] Found (\S+) net violations\.$} "antenna count"]
    if {![string is integer -strict $count]} { error "unreadable antenna count '$count'" }
    return $count
}

proc report::electrical {text} {
    set total 0
    foreach kind {slew fanout cap} {
        set count [single $text "^max $kind violation count (\\S+)\$" "max $kind count"]
        if {![string is integer -strict $count]} { error "unreadable max $kind count '$count'" }
        incr total $count
    }
    return $total
}

proc report::slack {text kind} {
    return [single $text "^worst slack $kind (\\S+)\$" "worst $kind slack"]
}

# A warning of check_setup (an unclocked register, an input without a delay)
# leaves paths untimed, so no slack of that session can be trusted.
proc report::constrained {text} {
    set warnings [regexp -all -inline -line {^(?:Warning|\[WARNING STA-\d+\]):? There (?:is|are) \d+ .*$} $text]
    if {[llength $warnings] > 0} { error "constraints leave paths untimed: [lindex $warnings 0]" }
}

proc report::cells {text} {
    set total [single $text {^\s*Total\s+(\d+)\s+\S+$} "cell total"]
    set fill [single $text {^\s*Fill cell\s+(\d+)\s+\S+$} "fill cell count"]
    set tap [single $text {^\s*Tap cell\s+(\d+)\s+\S+$} "tap cell count"]
    return [expr {$total - $fill - $tap}]
}

proc report::area {text} {
    return [single $text {^Design area (\S+) um\^2 \S+ utilization\.$} "design area"]
}

# FIGURES OF A RUN
# violations sums the router's last DRC count, KLayout's DRC items, antenna
# nets, and the slew, capacitance and fanout violators at each corner. The
# slacks are the worse of the two corners. Any missing or unreadable line is
# an error, so no figure is returned.
proc report::figures {route_log drc_db slow_log fast_log} {
    set route [route_drc [read_text $route_log]]
    set layout [layout_drc [read_text $drc_db]]
    set slow [read_text $slow_log]
    set fast [read_text $fast_log]
    constrained $slow
    constrained $fast
    set antenna [antenna $slow]
    set electrical [expr {[electrical $slow] + [electrical $fast]}]

    set setup_slow [slack $slow max]
    set setup_fast [slack $fast max]
    set hold_slow [slack $slow min]
    set hold_fast [slack $fast min]

    return [dict create \
        violations [expr {$route + $layout + $antenna + $electrical}] \
        setup_slack_ns [expr {min($setup_slow, $setup_fast)}] \
        hold_slack_ns [expr {min($hold_slow, $hold_fast)}] \
        setup_slack_slow_ns $setup_slow \
        setup_slack_fast_ns $setup_fast \
        hold_slack_slow_ns $hold_slow \
        hold_slack_fast_ns $hold_fast \
        route_drc_violations $route \
        layout_drc_violations $layout \
        antenna_violations $antenna \
        electrical_violations $electrical \
        cells [cells $slow] \
        design_area_um2 [area $slow]]
}
