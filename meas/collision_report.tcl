#-----------------------------------------------------------------------
# collision_report.tcl : words read while the same word is written
#-----------------------------------------------------------------------
# usage: tclsh collision_report.tcl DATAFILE READFILE VDD VALID_NS
#
# READFILE lists the reads in time order, a line each: episode, role,
# t_start (before the RCLK rise), t_sample, old and new word in hex. An
# episode holds one write and one read of role collide; the episodes'
# writes are the WCLK rises of the run, in order. Each read is taken at
# its t_sample, the end of its valid window just before the next RCLK
# rise, because that is the value that the reader's flip-flop captures
# and the output latch holds it from RCLK fall on.

lappend auto_path [file dirname [file normalize [info script]]]
package require meas

proc fail {message} {
    puts stderr "collision_report: $message"
    exit 1
}

set class_names {old new mix undefined}

# Reads of READFILE: a list of dicts in time order.
proc read_list {path} {
    set reads {}
    set labels {}
    set episodes {}
    foreach row [meas::read_table $path 6] {
        lassign $row lineno fields
        lassign $fields episode role start sample old new
        set where "$path line $lineno"
        if {![regexp {^[a-z]\w*$} $episode] || ![regexp {^[a-z]\w*$} $role]} {
            error "$where: bad episode or role '$episode $role'"
        }
        set label ${episode}_$role
        if {$label in $labels} {error "$where: read $label given twice"}
        lappend labels $label
        if {[catch {meas::Real start sample}] || $sample <= $start} {
            error "$where: bad window '$start $sample'"
        }
        if {[llength $reads] && $start < [dict get [lindex $reads end] sample]} {
            error "$where: read starts before the previous read's sample"
        }
        set words {}
        foreach hex [list $old $new] {
            if {![regexp {^(?:0[xX])?([0-9a-fA-F]{1,2})$} $hex -> digits]} {
                error "$where: '$hex' is not an 8-bit hex word"
            }
            lappend words [scan $digits %x]
        }
        if {([lindex $words 0] ^ [lindex $words 1]) != 0xFF} {
            error "$where: old and new words must differ in every bit"
        }
        if {$role eq "collide"} {
            if {[dict exists $episodes $episode]} {error "$where: episode $episode collides twice"}
            dict set episodes $episode [llength $reads]
        }
        lappend reads [dict create label $label start $start sample $sample \
            old [lindex $words 0] new [lindex $words 1]]
    }
    foreach read $reads {
        set episode [lindex [split [dict get $read label] _] 0]
        if {![dict exists $episodes $episode]} {error "episode $episode has no colliding read"}
    }
    return [list $reads $episodes]
}

# First crossing of VDD/2 by NAME in direction EDGE within [FROM, TO].
proc first_edge {wave name edge from to vdd} {
    foreach crossing [meas::crossings $wave $name [expr {$vdd / 2.0}] $from $to] {
        if {[lindex $crossing 1] eq $edge} {return [lindex $crossing 0]}
    }
    error "no $edge of $name in \[$from, $to\]"
}

if {[llength $argv] != 4} {
    fail "usage: tclsh collision_report.tcl DATAFILE READFILE VDD VALID_NS"
}
lassign $argv datafile readfile vdd valid_ns
set outputs {rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7}

if {[catch {
    meas::Real vdd valid_ns
    if {$vdd <= 0 || $valid_ns < 0} {error "VDD must be positive, VALID_NS not negative"}
    set valid [expr {$valid_ns * 1e-9}]
    lassign [read_list $readfile] reads episodes
    set wave [meas::load $datafile]
    set half [expr {$vdd / 2.0}]

    # each read at its sample time and at the end of its access time
    set results {}
    set levels_list {}
    set written {}
    foreach read $reads {
        dict with read {}
        set rise [meas::ClockEdge $wave rclk $start $sample $vdd]
        if {$rise + $valid > $sample} {error "read $label: RCLK rise + VALID_NS is after t_sample"}
        foreach crossing [meas::crossings $wave rclk $half [expr {$rise + 0.5e-9}] $sample] {
            if {[lindex $crossing 1] eq "rise"} {error "read $label: another RCLK rise before t_sample"}
        }
        set levels [meas::levels_at $wave $outputs $sample $vdd]
        set early  [meas::levels_at $wave $outputs [expr {$rise + $valid}] $vdd]
        set late 0
        foreach a $levels b $early {
            if {$a ne $b} {incr late}
        }
        set result [meas::word_class $levels $old $new]
        dict set result rise $rise
        dict set result late $late
        dict set result text [meas::word_text $levels]
        lappend results $result
        lappend levels_list $levels
        foreach word [list $old $new] {
            if {$word ni $written} {lappend written $word}
        }
    }
    set rule [meas::equal_pairs $levels_list $written]

    # the writes: WCLK rises at the macro pin, one an episode, in order
    set writes {}
    foreach crossing [meas::crossings $wave wclk $half] {
        if {[lindex $crossing 1] eq "rise"} {lappend writes [lindex $crossing 0]}
    }
    if {[llength $writes] != [dict size $episodes]} {
        error "[llength $writes] WCLK rises for [dict size $episodes] episodes"
    }
    set end [lindex [dict get $wave time] end]
    set timing {}
    foreach {episode index} $episodes write $writes {
        set rise [dict get [lindex $results $index] rise]
        set wwl_on  [first_edge $wave wwl15 rise $write $end $vdd]
        set wwl_off [first_edge $wave wwl15 fall $wwl_on $end $vdd]
        set rwl_on  [first_edge $wave rwl15 rise $rise $end $vdd]
        set rwl_off [first_edge $wave rwl15 fall $rwl_on $end $vdd]
        foreach {name time} [list wclk $write wwl_on $wwl_on wwl_off $wwl_off rwl_on $rwl_on rwl_off $rwl_off] {
            dict set timing $episode $name [expr {($time - $rise) * 1e9}]
        }
    }
} message]} {
    fail $message
}

# figures of each colliding read, then the worst over the episodes
set worst {class 0 mixed 0 undefined 0 late 0}
dict for {episode index} $episodes {
    set result [lindex $results $index]
    foreach key {class mixed undefined late} name {class mixed_bits undefined_bits late_bits} {
        puts "${episode}_$name = [dict get $result $key]"
        if {[dict get $result $key] > [dict get $worst $key]} {
            dict set worst $key [dict get $result $key]
        }
    }
    dict for {name value} [dict get $timing $episode] {
        puts [format "%s_%s_ns = %.4f" $episode $name $value]
    }
}
puts "colliding_read_class = [dict get $worst class]"
puts "mixed_bits = [dict get $worst mixed]"
puts "undefined_bits = [dict get $worst undefined]"
puts "late_bits = [dict get $worst late]"
puts "equal_pairs = [dict get $rule pairs]"
puts "equal_pair_wrong = [dict get $rule wrong]"
foreach read $reads result $results {
    puts "read [dict get $read label] [dict get $result text]\
        [lindex $class_names [dict get $result class]]"
}
foreach pair [dict get $rule which] {
    lassign $pair index word
    puts [format "wrong pair %s %s %02X" [dict get [lindex $reads $index] label] \
        [dict get [lindex $reads $index+1] label] $word]
}
