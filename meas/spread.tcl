#-----------------------------------------------------------------------
# spread.tcl : spread of one printed figure over sample runs
#-----------------------------------------------------------------------

lappend auto_path [file dirname [file normalize [info script]]]
package require meas

proc fail {message} {
    puts stderr "spread: $message"
    exit 1
}

if {[llength $argv] < 3} {fail "usage: tclsh spread.tcl NAME LABEL FILE FILE ..."}
set files [lassign $argv name label]
if {[llength $files] < 2} {fail "a spread needs two files or more"}
if {[catch {
    set values [lmap path $files {meas::figure $path $name}]
    set count [llength $values]
    set mean  [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {set sum [expr {$sum + ($value - $mean) ** 2}]}
    set sigma [expr {sqrt($sum / ($count - 1))}]
} message]} {
    fail $message
}
puts [format "%s %s: samples = %d, least = %.4g, greatest = %.4g, mean = %.4g, sigma = %.3g" \
    $label $name $count [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] $mean $sigma]
