#-----------------------------------------------------------------------
# strike_sweep_report.tcl : settle times of the struck-read sweep
#-----------------------------------------------------------------------

lappend auto_path [file dirname [file normalize [info script]]]
package require meas

proc fail {message} {
    puts stderr "strike_sweep_report: $message"
    exit 1
}

# Instants of ps as ranges: 1.600-1.800, 2.100
proc ranges {instants step} {
    set text {}
    set first {}
    foreach ps [lsort -integer $instants] {
        if {$first eq ""} {
            set first $ps
        } elseif {$ps - $last > $step} {
            lappend text [span $first $last]
            set first $ps
        }
        set last $ps
    }
    if {$first eq ""} {return -}
    lappend text [span $first $last]
    return [join $text {, }]
}

proc span {first last} {
    set text [format %.3f [expr {$first / 1000.0}]]
    if {$last != $first} {append text [format -%.3f [expr {$last / 1000.0}]]}
    return $text
}

# A settle time in ns, or none where the read never settled
proc settle_text {ns} {
    if {$ns eq ""} {return none}
    return [format %.3f $ns]
}

# Columns with the reads of 0 first, then by the struck nodes
proc column_order {first second} {
    regexp {^(.*)_a([01])$} $first -> first_nodes first_stored
    regexp {^(.*)_a([01])$} $second -> second_nodes second_stored
    if {$first_stored != $second_stored} {return [expr {$first_stored - $second_stored}]}
    return [string compare $first_nodes $second_nodes]
}

# Worst strike instant over COLUMNS: the one with the most reads wrong
# after the valid time, then the latest settle (a read that never
# settles is latest), then the earliest. Returns {instant PS errors N
# time T read INDEX}, T {} where that read never settled.
proc worst_instant {columns instants at_name ns wrong} {
    upvar 1 $at_name at
    set most -1
    set candidates {}
    foreach ps $instants {
        set points {}
        set errors 0
        foreach column $columns {
            if {![info exists at($column,$ps)]} continue
            set index $at($column,$ps)
            lappend points $index [lindex $ns $index]
            if {$index in $wrong} {incr errors}
        }
        if {![llength $points]} continue
        if {$errors > $most} {
            set most $errors
            set candidates {}
        }
        if {$errors == $most} {
            set worst [meas::worst $points]
            lappend candidates $ps [dict get $worst time]
            set read($ps) [dict get $worst key]
        }
    }
    set pick [meas::worst $candidates]
    set ps [dict get $pick key]
    return [dict create instant $ps errors $most time [dict get $pick time] read $read($ps)]
}

proc report {datafile readfile vdd valid_ns} {
    meas::Real vdd valid_ns
    if {$vdd <= 0 || $valid_ns < 0} {error "VDD must be positive, VALID_NS not negative"}
    set reads  [meas::read_words $readfile]
    set labels [meas::read_labels $readfile]

    # labels: unstruck_aS, or the struck nodes, the instant in ps and aS
    set columns {}
    set unstruck [dict create]
    foreach label $labels index [lsearch -all $labels *] {
        if {[regexp {^unstruck_a([01])$} $label -> stored]} {
            if {[dict exists $unstruck $stored]} {error "$readfile: two unstruck reads of $stored"}
            dict set unstruck $stored $index
        } elseif {[regexp {^((?:n[1-7]|x[35])(?:_(?:n[1-7]|x[35]))*)_t([0-9]{4})_a([01])$} $label \
                -> nodes ps stored]} {
            set column ${nodes}_a$stored
            if {$column ni $columns} {lappend columns $column}
            set ps [scan $ps %d]
            if {[info exists at($column,$ps)]} {error "$readfile: read $label given twice"}
            set at($column,$ps) $index
            lappend instants $ps
        } else {
            error "$readfile: read label '$label' is not CASE_tPS_aSTORED or unstruck_aSTORED"
        }
    }
    foreach stored {0 1} {
        if {![dict exists $unstruck $stored]} {error "$readfile: no unstruck read of $stored"}
    }
    if {![info exists instants]} {error "$readfile: no struck read"}
    set instants [lsort -integer -unique $instants]
    set columns  [lsort -command column_order $columns]

    set wave    [meas::load $datafile]
    set settles [meas::settle $wave rclk rdata0 $reads $vdd]
    set errors  [meas::read_errors $wave rclk rdata0 $reads $vdd [expr {$valid_ns * 1e-9}]]
    set wrong   [lmap pair [dict get $errors errors] {lindex $pair 0}]

    # RWL rise and keeper release in the unstruck read of 0
    lassign [lindex $reads [dict get $unstruck 0]] ts te
    set rwl [meas::delay $wave rclk rise rwl rise $ts $te $vdd]
    set edge [dict get $rwl start]
    set release {}
    foreach crossing [meas::crossings $wave keep_off [expr {0.9 * $vdd}] $edge $te] {
        if {[lindex $crossing 1] eq "rise"} {
            set release [expr {([lindex $crossing 0] - $edge) * 1e9}]
            break
        }
    }
    if {$release eq ""} {error "KEEP_OFF never reaches 90% of VDD in the unstruck read of 0"}
    set rwl_ns [expr {[dict get $rwl time] * 1e9}]

    # the swept instants must span the evaluation
    set from [expr {[lindex $instants 0] / 1000.0}]
    set to   [expr {[lindex $instants end] / 1000.0}]
    if {$from > $rwl_ns || $to < $release} {
        error [format "the swept instants %.3f to %.3f ns do not span RWL rise (%.3f ns)\
            to the keeper's release (%.3f ns)" $from $to $rwl_ns $release]
    }

    # settle time in ns of read INDEX, {} where it never settled
    set ns {}
    foreach result $settles {
        lappend ns [expr {[dict get $result settled] ? [dict get $result time] * 1e9 : ""}]
    }

    set out {}
    lappend out [format "rwl_rise_ns = %.4f" $rwl_ns]
    lappend out [format "keeper_release_ns = %.4f" $release]
    foreach stored {0 1} {
        set index [dict get $unstruck $stored]
        if {[lindex $ns $index] eq ""} {error "the unstruck read of $stored never settles"}
        lappend out [format "unstruck_a%d_settle_ns = %.4f" $stored [lindex $ns $index]]
    }

    # worst instant of all reads, of reads of 0 and of reads of 1
    lappend out "read_errors = [dict get $errors count]"
    lappend out "unsettled_reads = [llength [lsearch -all -exact $ns {}]]"
    foreach group {{} _a0 _a1} {
        set chosen [lsearch -all -inline -glob $columns *$group]
        if {![llength $chosen]} continue
        set worst [worst_instant $chosen $instants at $ns $wrong]
        set label [lindex $labels [dict get $worst read]]
        lappend out [format "worst%s_instant_ns = %.3f" $group [expr {[dict get $worst instant] / 1000.0}]]
        lappend out "worst${group}_instant_errors = [dict get $worst errors]"
        if {[dict get $worst time] ne ""} {
            lappend out [format "worst%s_settle_ns = %.4f" $group [dict get $worst time]]
            lappend out [format "worst%s read %s: RDATA settles %.3f ns after RCLK rise" \
                $group $label [dict get $worst time]]
        } else {
            lappend out "worst$group read $label: RDATA still wrong at the next RCLK rise"
        }
    }

    # settle table
    lappend out "" "RDATA settle time from RCLK rise (ns) at each strike instant;\
        * wrong at or after $valid_ns ns, none wrong at the next RCLK rise"
    set line [format %-9s instant]
    foreach column $columns {append line [format " %11s" $column]}
    lappend out $line
    foreach ps $instants {
        set line [format %-9.3f [expr {$ps / 1000.0}]]
        foreach column $columns {
            if {![info exists at($column,$ps)]} {
                set cell -
            } else {
                set cell [settle_text [lindex $ns $at($column,$ps)]]
                if {$at($column,$ps) in $wrong && $cell ne "none"} {append cell *}
            }
            append line [format " %11s" $cell]
        }
        lappend out $line
    }

    # worst instant of each case; consecutive instants print as a range
    set step [expr {[lindex $instants end] - [lindex $instants 0]}]
    for {set i 1} {$i < [llength $instants]} {incr i} {
        set step [expr {min($step, [lindex $instants $i] - [lindex $instants $i-1])}]
    }
    lappend out "" "Worst instant of each case, and the instants whose read is wrong at or after $valid_ns ns"
    lappend out [format "%-11s %9s %9s  %s" case at_ns settle_ns wrong_at_ns]
    foreach column $columns {
        set points {}
        set bad {}
        foreach ps $instants {
            if {![info exists at($column,$ps)]} continue
            lappend points $ps [lindex $ns $at($column,$ps)]
            if {$at($column,$ps) in $wrong} {lappend bad $ps}
        }
        set worst [meas::worst $points]
        set time [dict get $worst time]
        lappend out [format "%-11s %9.3f %9s  %s" $column [expr {[dict get $worst key] / 1000.0}] \
            [settle_text [dict get $worst time]] [ranges $bad $step]]
    }

    foreach pair [dict get $errors errors] {
        lappend out "error read [lindex $labels [lindex $pair 0]]"
    }
    return $out
}

if {[llength $argv] != 4} {
    fail "usage: tclsh strike_sweep_report.tcl DATAFILE READFILE VDD VALID_NS"
}
if {[catch {report {*}$argv} out]} {fail $out}
puts [join $out \n]
