#-----------------------------------------------------------------------
# model_times_gen.tcl : writes the timed model's default stage times
#-----------------------------------------------------------------------

# Reads runs/model_ss_hot.txt, the record of the model bench at ss_hot,
# and writes its stage times as the defaults of model/vescar_rf16x8.sv,
# in the block from the "Stage times" heading of its parameter list to
# "end of the generated stage times". An optional argument names another
# root to write into, for checks. tests/model_times.test sources it.

namespace eval model_times {
    variable begin_marker {^    // Stage times, ns,}
    variable end_marker   {^    // end of the generated stage times$}
    variable real_number  {^[0-9]+(\.[0-9]+)?$}

    # Groups of the parameter block: heading, then each stage time with
    # what it covers
    variable groups {
        {read path stages (architecture section 5)} {
            t_rclk_rwl     {RCLK input, register, predecode, read enable, NAND2, RWL driver}
            t_rwl_so       {RBL discharge through 16 ports and the keeper, struck-read filter, SO}
            t_so_rdata     {output latch to RDATA with its load}
        }
        {write path} {
            t_wclk_wwl     {WCLK input, register, predecode, write enable, WWL driver}
            t_write_settle {WWL rise to all nine nodes in band}
        }
        {upset} {
            t_recovery     {strike onset to every node back in band, worst strike}
        }
    }
}

# Stage times of a record as a dict from name to ns. Every line is a
# comment, blank, or "name = number"; each stage time must be there once.
proc model_times::read_record {path} {
    variable groups
    variable real_number
    set file [open $path]
    set text [read $file]
    close $file
    set figures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} continue
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "$path line $number: unparsed line '$line'"
        }
        if {[dict exists $figures $name]} {error "$path line $number: $name given twice"}
        dict set figures $name $value
    }
    set times [dict create]
    foreach {heading stages} $groups {
        foreach {name -} $stages {
            if {![dict exists $figures ${name}_ns]} {error "$path: no ${name}_ns"}
            set value [dict get $figures ${name}_ns]
            if {![regexp $real_number $value] || $value <= 0} {
                error "$path: ${name}_ns = '$value' is not a positive time"
            }
            dict set times $name $value
        }
    }
    return $times
}

# The parameter block for TIMES, a dict from name to ns
proc model_times::block {times} {
    variable groups
    set lines [list \
        "    // Stage times, ns, of the model bench at ss_hot (runs/model_ss_hot.txt)," \
        "    // written by benches/model_times_gen.tcl: edit the generator, not here" \
        ""]
    foreach {heading stages} $groups {
        lappend lines "    // $heading"
        foreach {name about} $stages {
            lappend lines [format "    parameter real %-14s = %.4f,  // %s" $name [dict get $times $name] $about]
        }
        lappend lines ""
    }
    lappend lines "    // end of the generated stage times"
    return [join $lines \n]
}

# TEXT, the model's source, with its block of stage times replaced
proc model_times::replace {text block} {
    variable begin_marker
    variable end_marker
    set lines [split $text \n]
    set begins [lsearch -all -regexp $lines $begin_marker]
    set ends   [lsearch -all -regexp $lines $end_marker]
    if {[llength $begins] != 1 || [llength $ends] != 1 || [lindex $ends 0] < [lindex $begins 0]} {
        error "the model has no single block of stage times ([llength $begins] headings, [llength $ends] ends)"
    }
    set first [lindex $begins 0]
    set last  [lindex $ends 0]
    return [join [concat [lrange $lines 0 [expr {$first - 1}]] [list $block] [lrange $lines [expr {$last + 1}] end]] \n]
}

#-----------------------------------------------------------------------
# Run
#-----------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set out  [expr {$argc ? [lindex $argv 0] : $root}]
    set record [file join $root runs model_ss_hot.txt]
    set model  [file join $root model vescar_rf16x8.sv]
    if {[catch {
        set times [model_times::read_record $record]
        set file [open $model]
        set text [read $file]
        close $file
        set text [model_times::replace $text [model_times::block $times]]
        file mkdir [file join $out model]
        set file [open [file join $out model vescar_rf16x8.sv] w]
        puts -nonewline $file $text
        close $file
    } message]} {
        puts stderr "model_times_gen: $message"
        exit 1
    }
}
