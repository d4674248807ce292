#-----------------------------------------------------------------------
# flow_report.tcl : reads slack and route figures from flow logs
#-----------------------------------------------------------------------

namespace eval flow_report {
    # a plain decimal real: no nan, inf, hex or binary forms
    variable realRE {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

proc flow_report::Text {path} {
    if {![file isfile $path]} {error "no such file: $path"}
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# Worst setup and hold slack of one corner's timing log, as a dict;
# each must be printed exactly once, as a finite number, after which
# the log must end its run.
proc flow_report::slacks {path} {
    variable realRE
    set text [Text $path]
    set slacks {}
    foreach {kind check} {max setup min hold} {
        set found [regexp -all -inline -line "^worst slack $kind (\\S+)\\s*$" $text]
        if {[llength $found] != 2} {
            error "$path: [expr {[llength $found] / 2}] lines 'worst slack $kind', expected one"
        }
        set value [lindex $found 1]
        if {![regexp $realRE $value]} {error "$path: $check slack '$value' is not a number"}
        dict set slacks $check $value
    }
    if {![regexp -line {^timing finished$} $text]} {error "$path: the timing run did not finish"}
    return $slacks
}

# Count of standard cells printed by the timing run
proc flow_report::cells {path} {
    set found [regexp -all -inline -line {^standard cells (\S+)\s*$} [Text $path]]
    if {[llength $found] != 2 || ![string is digit -strict [lindex $found 1]]} {
        error "$path: no single count of standard cells"
    }
    return [lindex $found 1]
}

# Violations left by the detailed router: the last count in its log
proc flow_report::route_violations {path} {
    set found [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$} [Text $path]]
    if {![llength $found]} {error "$path: no count of detailed route violations"}
    set value [lindex $found end]
    if {![string is digit -strict $value]} {error "$path: route violations '$value' is not a count"}
    return $value
}

# Least of several slacks
proc flow_report::worst {values} {
    if {![llength $values]} {error "no slack to compare"}
    set least [lindex $values 0]
    foreach value $values {
        if {$value < $least} {set least $value}
    }
    return $least
}
