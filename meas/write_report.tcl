#-----------------------------------------------------------------------
# write_report.tcl : write settling time and neighbour disturbance
#-----------------------------------------------------------------------

lappend auto_path [file dirname [file normalize [info script]]]
package require meas

proc fail {message} {
    puts stderr "write_report: $message"
    exit 1
}

# Settle cases time the cell from its wordline's rise; keep cases must
# never leave the band.
proc report {datafile neighbourfile casefile vdd} {
    meas::Real vdd
    if {$vdd <= 0} {error "VDD must be positive"}
    set cases {}
    foreach row [meas::read_table $casefile 5] {
        lassign $row line fields
        lassign $fields name kind from to stored
        if {$kind ni {settle keep}} {error "$casefile line $line: kind must be settle or keep"}
        if {[catch {meas::Real from to}] || $to <= $from} {error "$casefile line $line: bad window '$from $to'"}
        lappend cases [list $name $kind $from $to [meas::cell_levels $stored]]
    }
    set cell      [meas::load $datafile]
    set neighbour [meas::load $neighbourfile]

    set lines {}
    set worst {}
    set disturbed 0
    foreach one $cases {
        lassign $one name kind from to levels
        if {$kind eq "keep"} {
            set result [meas::recovery $neighbour $from $to $levels $vdd]
            if {![dict get $result recovered] || [dict get $result time] > 0} {
                incr disturbed
                lappend lines "disturbed $name"
            }
            continue
        }
        set rises [lsearch -all -inline -index 1 [meas::crossings $cell wwl15 [expr {$vdd / 2.0}] $from $to] rise]
        if {![llength $rises]} {error "case $name: the wordline does not rise"}
        set start [lindex $rises 0 0]
        set result [meas::recovery $cell $start $to $levels $vdd]
        if {[dict get $result recovered]} {
            set settle [expr {[dict get $result time] * 1e9}]
            lappend lines [format "case_%s_ns = %.4f" $name $settle]
        } else {
            set settle [expr {[dict get $result bound] * 1e9}]
            lappend lines [format "missed case %s (%s out of band at its end;\
                settle_ns >= %.4f is a lower bound)" $name [dict get $result nodes] $settle]
        }
        if {$worst eq "" || $settle > $worst} {set worst $settle}
    }
    if {$worst eq ""} {error "$casefile: no settle case"}
    return [list [format "settle_ns = %.4f" $worst] "neighbour_errors = $disturbed" {*}$lines]
}

if {[llength $argv] != 4} {fail "usage: tclsh write_report.tcl DATAFILE NEIGHBOURFILE CASEFILE VDD"}
if {[catch {report {*}$argv} out]} {fail $out}
puts [join $out \n]
