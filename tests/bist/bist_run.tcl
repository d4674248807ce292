#-----------------------------------------------------------------------
# bist_run.tcl : builds and runs the March C- bench in Icarus
#-----------------------------------------------------------------------
# usage: tclsh tests/bist/bist_run.tcl ?MODEL_FILE?
#
# Prints the bench's log, whose last lines are the figures failures and
# unknown_outputs. Exits 1 when iverilog or vvp fails or a figure is
# missing or not a count.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root meas]
package require meas

proc bist_fail {message} {
    puts stderr "bist_run: $message"
    exit 1
}

# Both figures of a bench log, as a dict; an error when either is
# missing or is not a count.
proc bist_figures {path} {
    set figures {}
    foreach name {failures unknown_outputs} {
        set value [meas::figure $path $name]
        if {![string is digit -strict $value]} {
            error "$path: $name = '$value' is not a count"
        }
        dict set figures $name $value
    }
    return $figures
}

#-----------------------------------------------------------------------
# Run
#-----------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {bist_fail "usage: tclsh tests/bist/bist_run.tcl ?MODEL_FILE?"}
    cd $root
    set model [expr {[llength $argv] ? [lindex $argv 0] : "model/vescar_rf16x8.sv"}]
    set out   [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/bist"}]
    set sources [list rtl/vescar_bist.sv $model tests/bist/bist_tb.sv]
    foreach path $sources {
        if {![file isfile $path]} {bist_fail "no such file: $path"}
    }
    file mkdir $out
    set image [file join $out bist_tb.vvp]
    set log   [file join $out bist.log]
    file delete -force $image $log

    # Compile
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        bist_fail "iverilog failed:\n$message"
    }

    # Simulate; vvp's own status covers $fatal
    set status [catch {exec vvp -n $image > $log 2>@1} message]
    if {[file exists $log]} {
        set file [open $log r]
        puts -nonewline [read $file]
        close $file
    }
    if {$status} {bist_fail "vvp failed: $message"}

    if {[catch {bist_figures $log} message]} {bist_fail $message}
}
