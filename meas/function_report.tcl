#-----------------------------------------------------------------------
# function_report.tcl : bit errors of a macro read sequence
#-----------------------------------------------------------------------

lappend auto_path [file dirname [file normalize [info script]]]
package require meas

proc fail {message} {
    puts stderr "function_report: $message"
    exit 1
}

if {[llength $argv] ni {4 5}} {
    fail "usage: tclsh function_report.tcl DATAFILE READFILE VDD VALID_NS ?FIGURE?"
}
lassign $argv datafile readfile vdd valid_ns figure
if {$figure eq ""} {set figure bit_errors}
if {![regexp {^[a-z]\w*$} $figure]} {fail "'$figure' is not a figure name"}
set outputs {rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7}

# A read that never happens leaves its bits wrong, so it counts here.
if {[catch {
    meas::Real vdd valid_ns
    if {$vdd <= 0 || $valid_ns < 0} {error "VDD must be positive, VALID_NS not negative"}
    set reads  [meas::read_words $readfile]
    set labels [meas::read_labels $readfile]
    set wave   [meas::load $datafile]
    set result [meas::read_errors $wave rclk $outputs $reads $vdd [expr {$valid_ns * 1e-9}]]
} message]} {
    fail $message
}

puts "$figure = [dict get $result count]"
puts "bits_compared = [dict get $result bits]"
puts "reads = [dict get $result reads]"
foreach pair [dict get $result errors] {
    lassign $pair read bit
    puts "error read [lindex $labels $read] bit $bit"
}
