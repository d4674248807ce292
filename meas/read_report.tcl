#-----------------------------------------------------------------------
# read_report.tcl : read access time and read errors
#-----------------------------------------------------------------------

lappend auto_path [file dirname [file normalize [info script]]]
package require meas

proc fail {msg {status 1}} {
    puts stderr "read_report: $msg"
    exit $status
}

if {[llength $argv] != 4} {
    fail "usage: tclsh read_report.tcl DATAFILE READFILE VDD VALID_NS"
}
lassign $argv datafile readfile vdd valid_ns
set outputs {rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7}

if {[catch {
    meas::Real vdd valid_ns
    if {$vdd <= 0 || $valid_ns < 0} {error "VDD must be positive, VALID_NS not negative"}
    set reads [meas::read_words $readfile]
    set wave [meas::load $datafile]
    set e [meas::read_errors $wave rclk $outputs $reads $vdd [expr {$valid_ns * 1e-9}]]
    set a [meas::access $wave rclk $outputs $reads $vdd]
} msg]} {
    set status [expr {[lindex $::errorCode 1] eq "WRONGREAD" ? 2 : 1}]
    if {[info exists e]} {
        set msg "$msg\n(read_errors [dict get $e count]: [dict get $e errors])"
    }
    fail $msg $status
}

puts [format "access_ns = %.4f" [expr {[dict get $a time] * 1e9}]]
puts "access_read = [dict get $a read]"
puts "access_bit = [dict get $a bit]"
puts "read_errors = [dict get $e count]"
puts "reads = [dict get $e reads]"
puts "bits_compared = [dict get $e bits]"
foreach ib [dict get $e errors] {
    puts "error read [lindex $ib 0] bit [lindex $ib 1]"
}
