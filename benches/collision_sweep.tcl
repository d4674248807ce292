#-----------------------------------------------------------------------
# collision_sweep.tcl : record of the write and read collision sweep
#-----------------------------------------------------------------------
# usage: tclsh benches/collision_sweep.tcl CORNER OFFSETS_NS ?CORNER OFFSETS_NS ...?
#
# Runs the collision bench at each corner over its list of offsets (WCLK
# rise less RCLK rise, ns), three simulations at a time, and writes the
# record to stdout: a line for each corner and offset, then the window
# of each corner. A run that gives no figures is recorded with the
# reason; the status is 1 when any run failed.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require meas
cd $root
set config signoff/vescar.toml
set cores  3
set build  build/collision

proc fail {message} {
    puts stderr "collision_sweep: $message"
    exit 1
}

if {![llength $argv] || [llength $argv] % 2} {
    fail "usage: tclsh benches/collision_sweep.tcl CORNER OFFSETS_NS ?CORNER OFFSETS_NS ...?"
}
foreach {corner offsets} $argv {
    if {![regexp {^\w+$} $corner]} {fail "bad corner '$corner'"}
    if {![llength $offsets]} {fail "no offsets for $corner"}
    foreach offset $offsets {
        if {[catch {meas::Real offset}]} {fail "offset '$offset' is not a number"}
    }
}

# ---------------------------------------------------------------- helpers

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Offset of a run folder in ns, from the last .param offset of its deck
proc run_offset {folder} {
    set path [file join $folder run.sp]
    if {![file isfile $path]} {return ""}
    set found ""
    foreach line [split [read_text $path] \n] {
        regexp {^\.param offset=(\S+)\s*$} $line -> found
    }
    return [expr {$found eq "" ? "" : $found * 1e9}]
}

# Why a run gave no figures: the post script's message or ngspice's
proc failure {folder} {
    if {![file isdir $folder]} {return "no run folder"}
    set post [file join $folder post.log]
    if {[file isfile $post] && [string trim [read_text $post]] ne ""} {
        return "post: [lindex [split [string trim [read_text $post]] \n] 0]"
    }
    set run [file join $folder run.log]
    if {[file isfile $run]} {
        foreach line [split [read_text $run] \n] {
            if {[regexp -nocase {error|too small|abort} $line]} {return "ngspice: [string trim $line]"}
        }
        return "no post.log; ngspice stopped without an error line"
    }
    return "no run.log"
}

proc figures {folder} {
    set post [file join $folder post.log]
    set values {}
    foreach name {up_class up_mixed_bits up_late_bits down_class down_mixed_bits down_late_bits
                  equal_pairs equal_pair_wrong up_wwl_on_ns up_wwl_off_ns up_rwl_on_ns up_rwl_off_ns
                  down_wwl_on_ns down_rwl_on_ns down_rwl_off_ns} {
        dict set values $name [meas::figure $post $name]
    }
    set words {}
    set reads {}
    set episode ""
    foreach line [split [read_text $post] \n] {
        if {![regexp {^read (\w+)_(\w+) (\S+) (\w+)$} $line -> this role word class]} continue
        if {$episode ne "" && $this ne $episode} {lappend reads |}
        set episode $this
        lappend reads $word
        if {$role eq "collide"} {dict set words $this $word}
    }
    foreach name {up down} {
        if {![dict exists $words $name]} {error "$post: no colliding read of $name"}
        dict set values ${name}_word [dict get $words $name]
    }
    dict set values reads [join $reads]
    return $values
}

set class_names {old new mix undef}

# An offset with two decimals, or none; expr would drop the trailing zero
proc offset_text {offset} {
    if {$offset eq ""} {return none}
    return [format %.2f $offset]
}

# ---------------------------------------------------------------- runs

puts "# Record of make collision-sweep (extracted cell, no mismatch samples)"
puts "# benches/collision.sp: word 15 of the critical macro read in every RCLK cycle at the"
puts "# minimum clock times; the up episode writes FF over 00 and the down episode 00 over FF,"
puts "# WCLK rising offset_ns after the RCLK rise of the colliding read (at the bench sources)."
puts "# Each read is taken just before the next RCLK rise, the value the reader's flip-flop"
puts "# captures. class: old, new, mix, undef (a bit between 10% and 90% of VDD); mixed: bits"
puts "# off the nearer clean word; late: bits that moved after RCLK rise + 3.5 ns. pairs:"
puts "# consecutive equal reads; wrong: such pairs whose word was never written. wwl: WWL15"
puts "# on and off, ns after the RCLK rise at the macro pin."
set failed 0
set results {}
foreach {corner offsets} $argv {
    set at [join [lmap offset $offsets {format %ge-9 $offset}] ,]
    set command [list signoff sim $config collision --corner $corner --at offset=$at \
        -j $cores --out $build/$corner]
    puts "# command: [join $command]"
    file mkdir build
    set log build/collision_$corner.log
    set script {TIMEFORMAT='cpu %U %S'; time "$@" > "$0" 2>&1}
    set status [catch {exec bash -c $script $log {*}$command 2>@1} output]
    set cpu ""
    regexp {cpu ([0-9.]+) ([0-9.]+)} $output -> user system
    if {[info exists user]} {
        set cpu [format "%.0f" [expr {$user + $system}]]
        unset user
    }
    set extracted 0
    set runs 0
    set found {}
    foreach folder [glob -nocomplain -type d $build/$corner/spec/collision/${corner}_offset_*] {
        set offset [run_offset $folder]
        if {$offset ne ""} {lappend found $offset $folder}
    }
    foreach offset $offsets {
        set folder ""
        foreach {value path} $found {
            if {abs($value - $offset) < 1e-6} {set folder $path}
        }
        set line [format "%-7s %6.2f" $corner $offset]
        if {$folder ne "" && [file isfile $folder/cells.spice]} {
            incr runs
            if {[string match "*\n* dsrl_bit, extracted by Magic\n*" "\n[read_text $folder/cells.spice]"]} {
                incr extracted
            }
        }
        if {$folder eq "" || [catch {figures $folder} values]} {
            set reason [expr {$folder eq "" ? "no run folder" : [failure $folder]}]
            append line "  FAILED: $reason"
            incr failed
        } else {
            dict with values {}
            append line [format "  up %-5s %s %d %d  down %-5s %s %d %d  pairs %d wrong %d  wwl %5.2f %5.2f  reads %s" \
                [lindex $class_names $up_class] $up_word $up_mixed_bits $up_late_bits \
                [lindex $class_names $down_class] $down_word $down_mixed_bits $down_late_bits \
                $equal_pairs $equal_pair_wrong $up_wwl_on_ns $up_wwl_off_ns $reads]
            dict set results $corner $offset $values
        }
        puts $line
    }
    puts "# $corner: $runs runs, dsrl_bit extracted by Magic in $extracted,\
        [expr {$cpu eq "" ? "CPU time not measured" : "$cpu s of CPU"}], signoff status\
        [expr {$status ? "failed" : "0"}]"
    foreach line [split [read_text $log] \n] {
        if {$line eq "" || [string match "collision $corner offset=*" $line]} continue
        puts "# signoff: $line"
    }
}

# ---------------------------------------------------------------- windows

puts "#"
puts "# Window: earliest and latest offsets (ns, WCLK rise less RCLK rise) whose colliding"
puts "# read was not a clean old or new word; the nearest clean offsets bound it. Changes:"
puts "# where the colliding read's class changes from one offset to the next."
foreach {corner offsets} $argv {
    if {![dict exists $results $corner]} {
        puts "$corner window: no run gave figures"
        continue
    }
    set runs [dict get $results $corner]
    foreach episode {up down either} {
        set points {}
        dict for {offset values} $runs {
            if {$episode eq "either"} {
                set class [expr {max([dict get $values up_class], [dict get $values down_class])}]
            } else {
                set class [dict get $values ${episode}_class]
            }
            lappend points $offset $class
        }
        if {$episode ne "either"} {
            set changes {}
            set previous {}
            foreach point [lsort -real -index 0 [lmap {offset class} $points {list $offset $class}]] {
                lassign $point offset class
                if {$previous ne "" && [lindex $previous 1] != $class} {
                    lappend changes [format "%s to %s between %.2f and %.2f" \
                        [lindex $class_names [lindex $previous 1]] [lindex $class_names $class] \
                        [lindex $previous 0] $offset]
                }
                set previous $point
            }
            puts [format "%-7s %-6s changes: %s" $corner $episode \
                [expr {[llength $changes] ? [join $changes {; }] : "none"}]]
        }
        set window [meas::collision_window $points]
        if {![dict size $window]} {
            puts [format "%-7s %-6s window: none, every read clean" $corner $episode]
            continue
        }
        dict with window {}
        set first [dict get $runs $earliest]
        set last  [dict get $runs $latest]
        set side [expr {$episode eq "down" ? "down" : "up"}]
        puts [format "%-7s %-6s window: %.2f to %.2f ns (%d unclean, %d clean inside;\
            clean at %s and %s); WWL15 on at %.2f to %.2f ns, RWL15 on %.2f to %.2f ns" \
            $corner $episode $earliest $latest $unclean $clean_inside \
            [offset_text $clean_below] [offset_text $clean_above] \
            [dict get $first ${side}_wwl_on_ns] [dict get $last ${side}_wwl_on_ns] \
            [dict get $first ${side}_rwl_on_ns] [dict get $first ${side}_rwl_off_ns]]
    }
}
exit [expr {$failed > 0}]
