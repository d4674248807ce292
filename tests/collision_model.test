#-----------------------------------------------------------------------
# collision_model.test : model's X window against the transistor sweep
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
eval configure $argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] collision_model_[pid]]
file mkdir $scratch

# Stage times of the model bench at each corner of the sweep, from its
# records (runs/model_tt.txt, runs/model_ss_hot.txt; the latter also sets
# the model's defaults): t_rclk_rwl t_rwl_so t_so_rdata t_wclk_wwl
# t_write_settle in ns. A corner without a record gets no model image.
source [file join $root benches model_times_gen.tcl]
set names {t_rclk_rwl t_rwl_so t_so_rdata t_wclk_wwl t_write_settle}
set stages {}
set reasons {}
foreach corner {tt ss_hot} {
    if {[catch {model_times::read_record [file join $root runs model_$corner.txt]} record]} {
        dict set reasons $corner "no record: $record"
    } else {
        lappend stages $corner [lmap name $names {dict get $record $name}]
    }
}

# ---------------------------------------------------------------- helpers

# Transistor reads of each corner and offset from runs/collision_sweep.txt
proc sweep_reads {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        # window summaries at the end of the record
        if {[regexp {^\S+\s+(up|down|either)\s} $line]} continue
        if {![regexp {^(\S+)\s+(-?[0-9.]+)\s+up\s+(\S+)\s+\S+\s+\d+\s+(\d+)\s+down\s+(\S+)\s+\S+\s+\d+\s+(\d+)\s.*reads\s+((?:[0-9A-F]{2}\s+){3})\|\s+((?:[0-9A-F]{2}\s*){4})$} \
                $line -> corner offset up_class up_late down_class down_late before after]} {
            error "unparsed line in $path: $line"
        }
        lappend result [list $corner $offset [list {*}$before {*}$after] \
            [list $up_class $up_late $down_class $down_late]]
    }
    if {![llength $result]} {error "$path: no runs"}
    return $result
}

# Model reads under the same stimulus, as 8-character binary strings
proc model_reads {image offset} {
    set output [exec vvp -n $image +offset=$offset 2>@1]
    set reads {}
    foreach {- index value} [regexp -all -inline -line {^READ (\d+) ([01xz]{8})$} $output] {
        lappend reads $value
    }
    if {[llength $reads] != 7} {error "model gave [llength $reads] reads at $offset:\n$output"}
    return $reads
}

# A model read agrees when it is X in some bit, or the transistors' word;
# it must hold an X where the transistors' read was neither clean word or
# settled late.
proc compare {model transistor clean late} {
    set unknown [regexp {[xz]} $model]
    if {!$clean || $late} {
        return [expr {$unknown ? "x" : "missed"}]
    }
    if {$unknown} {return "x"}
    set word [format %02X [scan $model %b]]
    return [expr {$word eq $transistor ? "same" : "differs"}]
}

# ---------------------------------------------------------------- runs

set images {}
foreach {corner times} $stages {
    set image [file join $scratch $corner.vvp]
    set parameters {}
    foreach name $names value $times {lappend parameters -Pcollision_tb.$name=$value}
    if {[catch {
        exec iverilog -g2012 -o $image {*}$parameters [file join $root tests model collision_tb.sv] \
            [file join $root model vescar_rf16x8.sv] 2>@1
    } message]} {
        dict set reasons $corner "compile failed: $message"
    } else {
        dict set images $corner $image
    }
}

set tally [dict create same 0 x 0 missed 0 differs 0]
set misses {}
set runs 0
if {[catch {
    foreach run [sweep_reads [file join $root runs collision_sweep.txt]] {
        lassign $run corner offset transistor classes
        lassign $classes up_class up_late down_class down_late
        if {![dict exists $images $corner]} {
            set reason [expr {[dict exists $reasons $corner] ? [dict get $reasons $corner] : "no record"}]
            error "no model image for corner $corner: $reason"
        }
        set model [model_reads [dict get $images $corner] $offset]
        foreach index {0 1 2 3 4 5 6} {
            set word [lindex $transistor $index]
            set clean [expr {$word in {00 FF}}]
            set late [expr {$index == 1 ? $up_late : ($index == 4 ? $down_late : 0)}]
            set verdict [compare [lindex $model $index] $word $clean $late]
            dict incr tally $verdict
            if {$verdict in {missed differs}} {
                lappend misses "$corner $offset read $index: model [lindex $model $index], transistors $word"
            }
        }
        incr runs
    }
} message]} {
    set tally "did not run: $message"
}
puts "collision_model: $runs runs, [expr {$runs * 7}] reads: $tally"

# ---------------------------------------------------------------- checks

test collision_model-1 {the comparison reads known answers} -body {
    list [compare 00000000 00 1 0] [compare 11111111 00 1 0] [compare 0xxxxxxx 7F 0 0] \
        [compare 01111111 7F 0 0] [compare 00000000 00 1 8] [compare xxxxxxxx FF 1 0]
} -result {same differs x missed missed x}

test collision_model-2 {every recorded run was compared} -body {
    expr {[string is list $tally] && [dict exists $tally same] && $runs >= 40}
} -result 1

test collision_model-3 {no unclean or late transistor read is a clean word in the model} -body {
    set misses
} -result {}

test collision_model-4 {no clean model read differs from the transistors'} -body {
    dict get $tally differs
} -result 0

test collision_model-5 {a garbled record line fails the reader} -body {
    set path [file join $scratch garbled.txt]
    set channel [open $path w]
    puts $channel "tt  0.40  up mix 7F"
    close $channel
    catch {sweep_reads $path} message
    string match "unparsed line*" $message
} -result 1

file delete -force $scratch
cleanupTests
