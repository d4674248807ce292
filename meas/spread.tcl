#-----------------------------------------------------------------------
# spread.tcl : spread of one printed figure over sample runs
#-----------------------------------------------------------------------

proc fail {message} {
    puts stderr "spread: $message"
    exit 1
}

# The last 'NAME = number' line of each file is its sample's value.
proc value_of {path name} {
    if {![file isfile $path]} {error "no such file: $path"}
    set file [open $path]
    set text [read $file]
    close $file
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            if {![string is double -strict $value]} {
                error "$path: $name = '$value' is not a number"
            }
            set found $value
        }
    }
    if {$found eq ""} {error "$path: no line '$name = number'"}
    return $found
}

if {[llength $argv] < 3} {fail "usage: tclsh spread.tcl NAME LABEL FILE FILE ..."}
set files [lassign $argv name label]
if {[llength $files] < 2} {fail "a spread needs two files or more"}
if {[catch {
    set values [lmap path $files {value_of $path $name}]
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
