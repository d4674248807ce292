#-----------------------------------------------------------------------
# bist.test : March C- bench in Icarus and its log reader
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
eval configure $argv

set root [file dirname [file dirname [file normalize [info script]]]]
set driver [file join $root tests bist bist_run.tcl]
source $driver

#-----------------------------------------------------------------------
# Log reader
#-----------------------------------------------------------------------

test figures-1 {both counts, unequal} -body {
    bist_figures [makeFile "case x ok\nfailures = 2\nunknown_outputs = 5\n" figures_1.log]
} -result {failures 2 unknown_outputs 5}

test figures-2 {a missing count fails} -body {
    bist_figures [makeFile "failures = 0\n" figures_2.log]
} -returnCodes error -match glob -result {*no line 'unknown_outputs = number'}

test figures-3 {a count that is not a whole number fails} -body {
    list [catch {bist_figures [makeFile "failures = 1.5\nunknown_outputs = 0\n" figures_3.log]} first] $first \
        [catch {bist_figures [makeFile "failures = 0\nunknown_outputs = -2\n" figures_4.log]} second] $second
} -match glob -result {1 {*failures = '1.5' is not a count} 1 {*unknown_outputs = '-2' is not a count}}

#-----------------------------------------------------------------------
# Bench
#-----------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bist_test_[pid]]

# Runs the driver into the scratch folder with ARGS, as {status output}
proc run_driver {args} {
    global env driver scratch
    set saved [expr {[info exists env(SIGNOFF_DIR)] ? [list $env(SIGNOFF_DIR)] : {}}]
    set env(SIGNOFF_DIR) $scratch
    set status [catch {exec [info nameofexecutable] $driver {*}$args 2>@1} output]
    if {[llength $saved]} {set env(SIGNOFF_DIR) [lindex $saved 0]} else {unset env(SIGNOFF_DIR)}
    return [list $status $output]
}

test bench-1 {every case as expected, every output defined after reset} -body {
    lassign [run_driver] status output
    list $status [regexp -all -line {^case .* ok$} $output] [bist_figures $scratch/bist.log]
} -result {0 11 {failures 0 unknown_outputs 0}}

test bench-2 {a missing model file fails the run} -body {
    run_driver no_such_model.sv
} -match glob -result {1 {*no such file: no_such_model.sv*}}

file delete -force $scratch
cleanupTests
