#-----------------------------------------------------------------------
# stimulus.tcl : shared pieces of the bench generators
#-----------------------------------------------------------------------

# Root of the project, and the root to write into: an optional argument
# of the generator names another one, for checks.
set root [file dirname [file dirname [file normalize [info script]]]]
set out  [expr {$argc ? [lindex $argv 0] : $root}]
file mkdir [file join $out benches]

set edge 0.1

proc level {bit} {
    return [expr {$bit ? "{vdd}" : "0"}]
}

proc ns {value} {
    return [format %.6gn $value]
}

# Time of a PWL corner in ns, or an expression shifted by a parameter
proc edge_time {time shift} {
    if {$shift eq ""} {return [ns $time]}
    return "{[format %.6g $time]e-9+$shift}"
}

# PWL from a start level and a list of {time level} changes. A change
# before the first edge sets the start level. With a shift, every edge
# time is written as an expression plus that deck parameter.
proc pwl {start changes {shift ""}} {
    global edge
    set changes [lsort -real -index 0 $changes]
    while {[llength $changes] && [lindex $changes 0 0] < $edge} {
        set start   [lindex $changes 0 1]
        set changes [lrange $changes 1 end]
    }
    set points [list 0 [level $start]]
    set now $start
    foreach change $changes {
        lassign $change time bit
        if {$bit == $now} continue
        lappend points [edge_time $time $shift] [level $now] \
            [edge_time [expr {$time + $edge}] $shift] [level $bit]
        set now $bit
    }
    set lines {}
    set line "pwl("
    foreach {time value} $points {
        if {[string length $line] > 80} {
            lappend lines $line
            set line "+ "
        }
        append line "$time $value "
    }
    lappend lines "[string trimright $line])"
    return [join $lines \n]
}
