#-----------------------------------------------------------------------
# strike_report.tcl : recovery and race figures of the strike bench
#-----------------------------------------------------------------------

lappend auto_path [file dirname [file normalize [info script]]]
package require meas

proc fail {msg} {
    puts stderr "strike_report: $msg"
    exit 1
}

proc report {datafile casefile vdd} {
    meas::Real vdd
    if {$vdd <= 0} {error "VDD must be positive"}
    set cases [dict create]
    foreach row [meas::read_table $casefile 6] {
        lassign $row lineno fields
        lassign $fields name t0 t1 stored kind partner
        set where "$casefile line $lineno"
        if {![regexp {^\w+$} $name]} {error "$where: bad case name '$name'"}
        if {[dict exists $cases $name]} {error "$where: case '$name' given twice"}
        if {[catch {meas::Real t0 t1}] || $t1 <= $t0} {error "$where: bad window '$t0 $t1'"}
        if {$stored ni {0 1}} {error "$where: stored value must be 0 or 1"}
        if {$kind eq "strike" && $partner ne "-"} {error "$where: a strike case has partner '-'"}
        if {$kind ni {strike race}} {error "$where: kind must be strike or race"}
        dict set cases $name [dict create t0 $t0 t1 $t1 stored $stored kind $kind partner $partner]
    }
    set wave [meas::load $datafile]
    set lines {}
    set worst {}
    set missed {}
    set race {}
    set unmeasured {}
    dict for {name c} $cases {
        dict with c {}
        if {$kind eq "race"} {
            if {![dict exists $cases $partner] || [dict get $cases $partner kind] ne "strike"} {
                error "race case $name: partner '$partner' is not a strike case"
            }
            set p [dict get $cases $partner]
            if {[dict get $p stored] != $stored} {
                error "race case $name: partner $partner stores another value"
            }
            if {[catch {meas::race $wave $t0 $t1 $stored [dict get $p t0] [dict get $p t1] $vdd} r opts]} {
                # A race that did not run (n7 never flips, or n3 and n5 never
                # return) leaves race_margin out, so that its row fails while
                # the recovery figures still print; other errors end the report.
                if {[lindex [dict get $opts -errorcode] 1] ni {NOPROBE NORESTORE}} {
                    error "race case $name (partner $partner): $r"
                }
                lappend unmeasured "unmeasured race $name (partner $partner): $r"
                continue
            }
            regsub {^race_} $name {} short
            lappend race $short [expr {[dict get $r margin] * 1e12}]
            continue
        }
        set r [meas::recovery $wave $t0 $t1 [meas::cell_levels $stored] $vdd]
        if {[dict get $r recovered]} {
            set ns [expr {[dict get $r time] * 1e9}]
            lappend lines [format "case_%s_ns = %.4f" $name $ns]
        } else {
            set ns [expr {[dict get $r bound] * 1e9}]
            lappend missed [format "missed case %s (%s out of band at t1;\
                recovery_ns >= %.4f is a lower bound)" $name [dict get $r nodes] $ns]
        }
        if {$worst eq "" || $ns > $worst} {set worst $ns}
    }
    if {$worst eq ""} {error "$casefile: no strike case"}
    set out [linsert $lines 0 [format "recovery_ns = %.4f" $worst]]
    lappend out "missed = [llength $missed]" {*}$missed
    if {[llength $unmeasured]} {
        lappend out "race_unmeasured = [llength $unmeasured]" {*}$unmeasured
    } elseif {[llength $race]} {
        set m [lindex [lsort -real [dict values $race]] 0]
        lappend out [format "race_margin_ps = %.2f" $m]
        dict for {short v} $race {lappend out [format "race_margin_%s_ps = %.2f" $short $v]}
    }
    return $out
}

if {[llength $argv] != 3} {fail "usage: tclsh strike_report.tcl DATAFILE CASEFILE VDD"}
if {[catch {report {*}$argv} out]} {fail $out}
puts [join $out \n]
