namespace eval logic {}

proc logic::read_text {path} {
    if {![file isfile $path]} { error "missing output $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The value of the one line "NAME = N", or an error naming what is wrong
proc logic::count {text name} {
    set values [regexp -all -inline -line -- "^$name = (.*)\$" $text]
    if {[llength $values] == 0} { error "no $name line" }
    if {[llength $values] != 2} { error "more than one $name line" }
    set value [lindex $values 1]
    if {![regexp {^\d+$} $value]} { error "unreadable $name '$value'" }
    # scan, because Tcl would read a leading zero as octal
    return [scan $value %d]
}

# SELF-CHECKING BENCH
# Every failed check prints one FAIL line, so their number must match.
proc logic::bench {text} {
    set checks [count $text checks]
    set failures [count $text failures]
    set listed [regexp -all -line {^FAIL } $text]
    if {$listed != $failures} { error "failures = $failures with $listed FAIL lines" }
    if {$failures > $checks} { error "failures = $failures with only $checks checks" }
    return [dict create checks $checks failures $failures]
}

# Failures add up over the simulators, and checks are the fewer of the two.
proc logic::combine {first second} {
    return [dict create \
        failures [expr {[dict get $first failures] + [dict get $second failures]}] \
        checks [expr {min([dict get $first checks], [dict get $second checks])}]]
}

# RESET TEST
proc logic::reset_unknowns {text} {
    return [count $text reset_unknowns]
}
