#-----------------------------------------------------------------------
# flow_report.test : unit tests of the flow log readers
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
eval configure $argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow_report.tcl]

# Timing log of one corner, as bist_sta.tcl prints it
proc timing_log {name setup hold {tail "timing finished\n"}} {
    makeFile "Startpoint: start (input port)\nworst slack max $setup\nworst slack min $hold\nstandard cells 316\n$tail" $name
}

#-----------------------------------------------------------------------
# Slacks
#-----------------------------------------------------------------------

test slack-1 {setup from max, hold from min} -body {
    flow_report::slacks [timing_log slack_1.log 0.2213 -0.0500]
} -result {setup 0.2213 hold -0.0500}

test slack-2 {the same log with the values exchanged} -body {
    flow_report::slacks [timing_log slack_2.log -0.0500 0.2213]
} -result {setup -0.0500 hold 0.2213}

test slack-3 {a slack that is not a number fails} -body {
    flow_report::slacks [timing_log slack_3.log INF 0.1]
} -returnCodes error -match glob -result {*setup slack 'INF' is not a number}

test slack-4 {a missing hold slack fails} -body {
    flow_report::slacks [makeFile "worst slack max 0.3\ntiming finished\n" slack_4.log]
} -returnCodes error -match glob -result {*0 lines 'worst slack min', expected one}

test slack-5 {two setup slacks in one log fail} -body {
    flow_report::slacks [makeFile "worst slack max 0.3\nworst slack max 0.1\nworst slack min 0.2\ntiming finished\n" slack_5.log]
} -returnCodes error -match glob -result {*2 lines 'worst slack max', expected one}

test slack-6 {a run that did not finish fails} -body {
    flow_report::slacks [timing_log slack_6.log 0.3 0.2 ""]
} -returnCodes error -match glob -result {*did not finish}

test slack-7 {a missing log fails} -body {
    flow_report::slacks [file join [temporaryDirectory] no_such_timing.log]
} -returnCodes error -match glob -result {no such file:*}

test worst-1 {least slack, in both orders} -body {
    list [flow_report::worst {0.3 -0.1}] [flow_report::worst {-0.1 0.3}] [flow_report::worst {1.3114 0.2213}]
} -result {-0.1 -0.1 0.2213}

test worst-2 {no slack fails} -body {
    flow_report::worst {}
} -returnCodes error -result {no slack to compare}

#-----------------------------------------------------------------------
# Cells and route
#-----------------------------------------------------------------------

test cells-1 {count of standard cells} -body {
    flow_report::cells [timing_log cells_1.log 0.3 0.2]
} -result 316

test cells-2 {a log with no count fails} -body {
    flow_report::cells [makeFile "standard cells many\n" cells_2.log]
} -returnCodes error -match glob -result {*no single count of standard cells}

test route-1 {the last count of the detailed router} -body {
    flow_report::route_violations [makeFile \
        "\[INFO DRT-0199\]   Number of violations = 20.\n\[INFO DRT-0199\]   Number of violations = 3.\n" route_1.log]
} -result 3

test route-2 {a log with no count fails} -body {
    flow_report::route_violations [makeFile "\[INFO DRT-0195\] Start detail routing.\n" route_2.log]
} -returnCodes error -match glob -result {*no count of detailed route violations}

test route-3 {a garbled count fails} -body {
    flow_report::route_violations [makeFile "\[INFO DRT-0199\]   Number of violations = -1.\n" route_3.log]
} -returnCodes error -match glob -result {*route violations '-1' is not a count}

#-----------------------------------------------------------------------
# Driver
#-----------------------------------------------------------------------

# Runs flow/bist_flow.tcl with FLOW_HOME set to VALUE (unset if empty)
# into a scratch folder, and puts both variables back after.
proc run_driver {value} {
    global env root
    set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bist_flow_test_[pid]]
    set saved {}
    foreach name {FLOW_HOME SIGNOFF_DIR} {
        if {[info exists env($name)]} {dict set saved $name $env($name)}
    }
    set env(SIGNOFF_DIR) $scratch
    if {$value eq ""} {unset -nocomplain env(FLOW_HOME)} else {set env(FLOW_HOME) $value}
    set status [catch {exec [info nameofexecutable] [file join $root flow bist_flow.tcl] 2>@1} message]
    foreach name {FLOW_HOME SIGNOFF_DIR} {
        if {[dict exists $saved $name]} {set env($name) [dict get $saved $name]} else {unset -nocomplain env($name)}
    }
    file delete -force $scratch
    return [list $status $message]
}

test driver-1 {a flow that cannot run fails} -body {
    run_driver /no_such_flow
} -match glob -result {1 {*bist_flow: the flow failed;*}}

test driver-2 {no flow named fails} -body {
    run_driver ""
} -match glob -result {1 {*bist_flow: FLOW_HOME is not set*}}

cleanupTests
