#-----------------------------------------------------------------------
# bist_flow.tcl : controller through the stock OpenROAD flow
#-----------------------------------------------------------------------
# usage: tclsh flow/bist_flow.tcl
#
# Runs the flow into $SIGNOFF_DIR (else build/bist_flow) on two cores,
# times the routed design at the slow and the fast Liberty corner, one
# corner at a time, and prints setup_slack_ns, hold_slack_ns (the worse
# corner of each) and route_violations. Exits 1 when a step fails or a
# figure cannot be read.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow_report.tcl]
cd $root

proc fail {message} {
    puts stderr "bist_flow: $message"
    exit 1
}

if {![info exists env(FLOW_HOME)]} {fail "FLOW_HOME is not set"}
set work    [file normalize [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/bist_flow"}]]
set flow    [list make -C $work -f $env(FLOW_HOME)/Makefile \
                 DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=2]
set results $work/results/ihp-sg13g2/vescar_bist/base
set logs    $work/logs/ihp-sg13g2/vescar_bist/base

#-----------------------------------------------------------------------
# Flow
#-----------------------------------------------------------------------

# Old results must never be read as new ones
file mkdir $work
foreach name {logs objects reports results flow.log timing_slow.log timing_fast.log} {
    file delete -force $work/$name
}
if {[catch {exec {*}$flow finish > $work/flow.log 2>@1}]} {
    fail "the flow failed; see $work/flow.log"
}

#-----------------------------------------------------------------------
# Timing, one corner at a time
#-----------------------------------------------------------------------

set setup {}
set hold  {}
foreach corner {slow fast} {
    set variable [string toupper $corner]_LIB_FILES
    if {[catch {exec {*}$flow -s print-$variable} printed] ||
        ![regexp -line "^$variable: (.+)$" $printed -> liberty] || ![llength $liberty]} {
        fail "no $variable from the flow"
    }
    set log $work/timing_$corner.log
    set env(BIST_RESULTS) $results
    set env(BIST_LIBERTY) $liberty
    set env(BIST_SDC)     $root/flow/constraint.sdc
    if {[catch {exec openroad -exit -no_init -threads 1 $root/flow/bist_sta.tcl > $log 2>@1}]} {
        fail "the timing run at the $corner corner failed; see $log"
    }
    if {[catch {flow_report::slacks $log} slacks]} {fail $slacks}
    puts [format "%-5s setup %8.4f ns  hold %8.4f ns" $corner \
              [dict get $slacks setup] [dict get $slacks hold]]
    lappend setup [dict get $slacks setup]
    lappend hold  [dict get $slacks hold]
}

#-----------------------------------------------------------------------
# Figures
#-----------------------------------------------------------------------

if {[catch {flow_report::route_violations $logs/5_2_route.log} violations]} {fail $violations}
if {[catch {flow_report::cells $work/timing_slow.log} cells]} {fail $cells}
puts "cells = $cells"
puts "setup_slack_ns = [flow_report::worst $setup]"
puts "hold_slack_ns = [flow_report::worst $hold]"
puts "route_violations = $violations"
