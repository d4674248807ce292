#-----------------------------------------------------------------------
# all.tcl : runs every unit test file and sums them
#-----------------------------------------------------------------------

set known_misses {}   ;# tests meant to pass that are known to fail: none

set dir [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set failures {}
foreach f [lsort [glob -directory $dir *.test]] {
    catch {exec [info nameofexecutable] $f {*}$argv 2>@1} out
    puts $out
    set tail [file tail $f]
    if {![regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> p skipped n]} {
        incr failed
        lappend failures "$tail (did not finish)"
        continue
    }
    incr passed $p
    incr failed $n

    # A skipped test did not run, so it counts as failed
    if {$skipped} {
        incr failed $skipped
        lappend failures "$tail ($skipped skipped)"
    }
    set names [regexp -all -inline {(?n)^==== (\S+) FAILED$} $out]
    foreach {- name} $names {lappend failures $name}
    if {[llength $names] / 2 != $n} {lappend failures "$tail (unnamed failures)"}
}
set unexpected 0
foreach name $failures {
    if {$name in $known_misses} {
        puts "known miss: $name"
    } else {
        puts "FAILED: $name"
        incr unexpected
    }
}
puts "$passed passed, $failed failed"
exit [expr {$unexpected > 0}]
