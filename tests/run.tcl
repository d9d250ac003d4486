#!/usr/bin/env tclsh
# Runs every measurement test deck in tests/cases and checks what it prints.
#
# A deck states its answer in comment lines:
#   * expect: NAME VALUE +-TOLERANCE   the figure NAME must be printed within the tolerance
#   * expect: fail                     ngspice must exit non-zero or print no figure
# Decks include measures as $ROOT/..., which is replaced by the project root here.

set root [file normalize [file join [file dirname [info script]] ..]]
# ngspice expands $ROOT itself in the includes that the measures nest
set env(ROOT) $root
set work [file join $root build tests]
file mkdir $work

proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict lappend found $name $value
        }
    }
    return $found
}

# The rules of a case's "* expect:" lines
proc expect_lines {text} {
    set expects {}
    foreach line [split $text \n] {
        if {[regexp {^\*\s*expect:\s*(.*)$} $line -> rule]} { lappend expects [string trim $rule] }
    }
    return $expects
}

proc run_case {root work deck} {
    set text [read [set handle [open $deck]]]
    close $handle
    set expects [expect_lines $text]
    if {[llength $expects] == 0} { return [list 0 "no expect line"] }

    set name [file rootname [file tail $deck]]
    set copy [file join $work $name.sp]
    set handle [open $copy w]
    puts -nonewline $handle [string map [list {$ROOT} $root] $text]
    close $handle

    set status 0
    if {[catch {exec ngspice -b $copy 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        } else {
            set status 1
        }
    }
    set printed [figures $output]

    foreach rule $expects {
        if {$rule eq "fail"} {
            if {$status == 0 && [dict size $printed] > 0} {
                return [list 0 "expected a failure, got status 0 and [dict keys $printed]"]
            }
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+\+-(\S+)$} $rule -> figure value tolerance]} {
            return [list 0 "unreadable expect line '$rule'"]
        }
        if {$status != 0} { return [list 0 "ngspice exited with $status"] }
        if {![dict exists $printed $figure]} { return [list 0 "$figure not printed"] }
        foreach got [dict get $printed $figure] {
            if {abs($got - $value) > $tolerance} {
                return [list 0 "$figure = $got, expected $value +-$tolerance"]
            }
        }
    }
    return [list 1 ""]
}

set passed 0
set failed 0
foreach deck [lsort [glob -nocomplain -directory [file join $root tests cases] *.sp]] {
    lassign [run_case $root $work $deck] ok why
    if {$ok} {
        incr passed
        puts "pass  [file tail $deck]"
    } else {
        incr failed
        puts "FAIL  [file tail $deck]: $why"
    }
}
# NETLIST MERGE
# A case is an extracted netlist with its answer in comment lines:
#   * expect: devices N        N transistor lines are written
#   * expect: line REGEXP      some written line matches
#   * expect: fail             the merge must exit non-zero
proc merge_case {root work netlist} {
    set text [read [set handle [open $netlist]]]
    close $handle
    set expects [expect_lines $text]
    if {[llength $expects] == 0} { return [list 0 "no expect line"] }
    set merged [file join $work [file rootname [file tail $netlist]].merged.spice]
    file delete $merged
    set status [catch {exec tclsh [file join $root tools merge_parallel.tcl] $netlist $merged 2>@1} output]
    if {$expects eq "fail"} {
        if {$status == 0} { return [list 0 "expected a failure, the merge wrote $merged"] }
        return [list 1 ""]
    }
    if {$status != 0} { return [list 0 "merge failed: $output"] }
    set written [split [read [set handle [open $merged]]] \n]
    close $handle
    set devices [llength [lsearch -all -regexp $written {^[Xx]\S*\s.*fet}]]
    foreach rule $expects {
        if {[regexp {^devices\s+(\d+)$} $rule -> count]} {
            if {$devices != $count} { return [list 0 "$devices devices written, expected $count"] }
        } elseif {[regexp {^line\s+(.+)$} $rule -> pattern]} {
            if {[lsearch -regexp $written $pattern] < 0} { return [list 0 "no line matches '$pattern'"] }
        } else {
            return [list 0 "unreadable expect line '$rule'"]
        }
    }
    return [list 1 ""]
}

foreach netlist [lsort [glob -nocomplain -directory [file join $root tests cases] merge_*.spice]] {
    lassign [merge_case $root $work $netlist] ok why
    if {$ok} {
        incr passed
        puts "pass  [file tail $netlist]"
    } else {
        incr failed
        puts "FAIL  [file tail $netlist]: $why"
    }
}
set missing [file join $work no_such_netlist.spice]
if {[catch {exec tclsh [file join $root tools merge_parallel.tcl] $missing [file join $work missing.out] 2>@1}]} {
    incr passed
    puts "pass  merge of a missing netlist fails"
} else {
    incr failed
    puts "FAIL  merge of a missing netlist wrote a netlist"
}

# SUITES OF THE SCRIPTS
# Each tests/NAME.test.tcl runs in this interpreter and reports every case
# through tally, with root and work as above.
proc tally {ok name why} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: $why"
    }
}

foreach suite [lsort [glob -nocomplain -directory [file join $root tests] *.test.tcl]] {
    if {[catch {source $suite} problem]} {
        tally 0 [file tail $suite] "stopped: $problem"
    }
}

if {$passed + $failed == 0} {
    puts "no test decks found"
    exit 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
