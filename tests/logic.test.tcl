source [file join $root verif logic_report.tcl]

proc logic_case {name} {
    global root
    return [logic::read_text [file join $root tests cases $name]]
}

# The figures of a script that must succeed, checked against expected
proc logic_expect {name script expected} {
    if {[catch {uplevel 1 $script} figures]} {
        tally 0 $name "stopped: $figures"
        return
    }
    foreach {key value} $expected {
        if {![dict exists $figures $key]} {
            tally 0 $name "$key missing"
            return
        }
        if {[dict get $figures $key] != $value} {
            tally 0 $name "$key = [dict get $figures $key], expected $value"
            return
        }
    }
    tally 1 $name ""
}

# KNOWN ANSWERS
# Icarus with the planted fault failed 9 of 17494 checks, and Verilator on the
# clean RTL none of 17494.
set faulty {logic::bench [logic_case logic_icarus_fault.out]}
set clean {logic::bench [logic_case logic_verilator.out]}
logic_expect "logic counts with failures" $faulty {checks 17494 failures 9}
logic_expect "logic counts without failures" $clean {checks 17494 failures 0}
logic_expect "logic counts over both simulators" "logic::combine \[$faulty\] \[$clean\]" {failures 9 checks 17494}
logic_expect "reset test without unknowns" \
    {dict create unknowns [logic::reset_unknowns [logic_case logic_reset.out]]} {unknowns 0}
logic_expect "reset test with trim_b unknown" \
    {dict create unknowns [logic::reset_unknowns [logic_case logic_reset_unknown.out]]} {unknowns 7}

# SUM AND SMALLER OF TWO, BOTH ORDERS
set first [dict create checks 120 failures 3]
set second [dict create checks 95 failures 4]
logic_expect "logic sum and fewer checks" {logic::combine $first $second} {failures 7 checks 95}
logic_expect "logic sum and fewer checks, other order" {logic::combine $second $first} {failures 7 checks 95}

# INPUTS THAT MUST FAIL
foreach {name file} {
    "run cut short"                   logic_truncated.out
    "counts run together"             logic_garbled.out
    "two runs in one output"          logic_doubled.out
    "fewer failures than FAIL lines"  logic_fail_lines.out
    "more failures than checks"       logic_more_failures.out
    "missing output"                  logic_no_such_output.out
} {
    set status [catch {logic::bench [logic_case $file]} problem]
    tally $status "logic fails on $name" "counts returned: $problem"
}
foreach {name file} {
    "reset test cut short"            logic_reset_missing.out
    "unreadable reset count"          logic_reset_garbled.out
} {
    set status [catch {logic::reset_unknowns [logic_case $file]} problem]
    tally $status "logic fails on $name" "count returned: $problem"
}

# THE SCRIPT WITHOUT ITS SIMULATORS
# With no simulator on the path the script must stop before any figure.
set saved [dict create]
foreach {name value} [list SIGNOFF_DIR [file join $work logic_without_tools] PATH [file join $work no_tools]] {
    if {[info exists env($name)]} { dict set saved $name $env($name) }
    set env($name) $value
}
file mkdir [file join $work no_tools]
set status [catch {exec [info nameofexecutable] [file join $root verif logic.tcl] 2>@1} output]
foreach name {SIGNOFF_DIR PATH} {
    if {[dict exists $saved $name]} { set env($name) [dict get $saved $name] } else { unset env($name) }
}
set printed [regexp -all -line {^\w+ = \S+$} $output]
tally [expr {$status != 0 && $printed == 0}] "logic script fails without its simulators" \
    "status $status with $printed figures: $output"
