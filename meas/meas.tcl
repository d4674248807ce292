#-----------------------------------------------------------------------
# meas.tcl : waveform measurements of the VESCAR benches
#-----------------------------------------------------------------------

package require Tcl 8.6
package provide meas 1.0

namespace eval meas {
    namespace export load column value_at crossings recovery access \
        read_errors race read_table read_words read_labels cell_levels shortname figure \
        levels_at word_text word_class equal_pairs collision_window logic_wave delay \
        settle worst capacitors
    # a plain decimal real: no nan, inf, hex, octal or binary forms
    variable realRE {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

proc meas::Fail {kind msg} {
    return -code error -errorcode [list MEAS {*}$kind] $msg
}

# Fail unless every named variable of the caller holds a finite real.
proc meas::Real {args} {
    variable realRE
    foreach name $args {
        upvar 1 $name v
        if {![regexp $realRE $v] || abs(double($v)) == Inf} {
            Fail ARG "$name is not a finite real: '$v'"
        }
    }
}

proc meas::shortname {name} {
    set n [string map {) {}} $name]
    set i [expr {max([string last . $n], [string last ( $n])}]
    return [string tolower [string range $n [expr {$i + 1}] end]]
}

proc meas::load {path} {
    variable realRE
    if {![file isfile $path]} {Fail LOAD "no such file: $path"}
    if {[catch {open $path r} f]} {Fail LOAD "cannot open $path: $f"}
    set text [read $f]
    close $f
    set lineno 0
    set header {}
    set rows 0
    foreach line [split $text \n] {
        incr lineno
        if {[string is space $line]} continue
        # fast path: a line of plain decimal characters is a Tcl list
        set ok [regexp {^[-+.0-9eE \t\r]*$} $line]
        set fields [expr {$ok ? $line : [regexp -all -inline {\S+} $line]}]
        if {![llength $header]} {
            # header line
            if {[regexp $realRE [lindex $fields 0]]} {
                Fail LOAD "$path: no header line (line $lineno starts with a number)"
            }
            if {[string tolower [lindex $fields 0]] ne "time"} {
                Fail LOAD "$path: first column is '[lindex $fields 0]', not 'time'"
            }
            if {[llength $fields] < 2} {Fail LOAD "$path: header has no data column"}
            set header $fields
            set short {}
            foreach name $fields {
                set s [shortname $name]
                if {$s eq ""} {Fail LOAD "$path: column '$name' has an empty short name"}
                if {$s in $short} {Fail LOAD "$path: two columns with short name '$s'"}
                lappend short $s
                set col($s) {}
            }
            set ncol [llength $fields]
            continue
        }
        if {[llength $fields] != $ncol} {
            Fail LOAD "$path line $lineno: [llength $fields] fields, expected $ncol"
        }
        # fast check (no 3-digit exponent, so finite): string is double
        if {$ok && [regexp {[eE][-+]?[0-9]{3}} $line]} {set ok 0}
        foreach v $fields s $short {
            if {!($ok && [string is double -strict $v]) &&
                (![regexp $realRE $v] || abs(double($v)) == Inf)} {
                Fail LOAD "$path line $lineno: '$v' is not a finite real (column $s)"
            }
            lappend col($s) $v
        }
        set t [lindex $fields 0]
        if {$rows && $t <= $tprev} {
            Fail LOAD "$path line $lineno: time $t not after $tprev"
        }
        set tprev $t
        incr rows
    }
    if {![llength $header]} {Fail LOAD "$path: empty file"}
    if {$rows < 2} {Fail LOAD "$path: $rows data row(s), need at least 2"}
    set data [dict create]
    foreach s $short {dict set data $s $col($s)}
    return [dict create file $path names $header short $short \
                time $col(time) data $data]
}

# Values of a column, by short (or full) name.
proc meas::column {wave name} {
    set s [shortname $name]
    if {![dict exists $wave data $s]} {
        Fail COLUMN "no column '$name' in [dict get $wave file]\
            (columns: [join [dict get $wave short] {, }])"
    }
    return [dict get $wave data $s]
}

proc meas::InRange {wave args} {
    set tl [dict get $wave time]
    foreach t $args {
        if {$t < [lindex $tl 0] || $t > [lindex $tl end]} {
            Fail RANGE "time $t outside the waveform\
                ([lindex $tl 0] .. [lindex $tl end]) of [dict get $wave file]"
        }
    }
}

# Linear interpolation of values vl over times tl at t (t within range).
proc meas::Interp {tl vl t} {
    set i [lsearch -sorted -real -bisect $tl $t]
    if {$i >= [llength $tl] - 1} {return [lindex $vl end]}
    if {$i < 0} {set i 0}
    set ta [lindex $tl $i]; set va [lindex $vl $i]
    set tb [lindex $tl $i+1]; set vb [lindex $vl $i+1]
    return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
}

proc meas::value_at {wave name t} {
    Real t
    InRange $wave $t
    return [Interp [dict get $wave time] [column $wave $name] $t]
}

# Flat list {t v t v ...} of a column on [from,to], with the end points
# interpolated and every sample strictly between them.
proc meas::Window {wave name from to} {
    InRange $wave $from $to
    set tl [dict get $wave time]
    set vl [column $wave $name]
    set pts [list $from [Interp $tl $vl $from]]
    set i [lsearch -sorted -real -bisect $tl $from]
    for {incr i} {$i < [llength $tl] && [lindex $tl $i] < $to} {incr i} {
        if {[lindex $tl $i] > $from} {lappend pts [lindex $tl $i] [lindex $vl $i]}
    }
    lappend pts $to [Interp $tl $vl $to]
    return $pts
}

# Crossings of LEVEL by column NAME with time in [FROM,TO]: a list of
# {time rise|fall}. A sample exactly at LEVEL is no crossing by itself;
# the crossing is counted when the signal leaves it on the other side,
# at the time it first reached LEVEL.
proc meas::crossings {wave name level {from -Inf} {to Inf}} {
    Real level
    foreach x {from to} {if {[set $x] ni {-Inf Inf}} {Real $x}}
    set tl [dict get $wave time]
    set vl [column $wave $name]
    set n [llength $tl]
    # start a little before FROM: on the last sample off LEVEL
    set i [expr {max(0, [lsearch -sorted -real -bisect $tl $from])}]
    while {$i > 0 && [lindex $vl $i] == $level} {incr i -1}
    set out {}
    set prev 0
    set tz {}
    for {} {$i < $n} {incr i} {
        set t [lindex $tl $i]
        set v [lindex $vl $i]
        set s [expr {$v > $level ? 1 : ($v < $level ? -1 : 0)}]
        if {$s == 0} {
            if {$tz eq ""} {set tz $t}
        } else {
            if {$prev != 0 && $s != $prev} {
                if {$tz ne ""} {
                    set tc $tz
                } else {
                    set tc [expr {$tp + ($level - $vp) * ($t - $tp) / ($v - $vp)}]
                }
                if {$tc > $to} break
                if {$tc >= $from} {
                    lappend out [list $tc [expr {$s > 0 ? "rise" : "fall"}]]
                }
            }
            set prev $s
            set tz {}
            if {$t > $to} break
        }
        set tp $t
        set vp $v
    }
    return $out
}

# Recovery of a struck cell. EXPECTED: dict short node name -> 0|1.
# Returns {recovered 1 time SECONDS node NODE} (time 0, node {} if no node
# ever leaves its band) or, when some node is out of band at T1,
# {recovered 0 bound T1-T0 nodes {NODES}}: no 'time' key for a miss.
proc meas::recovery {wave t0 t1 expected vdd} {
    Real t0 t1 vdd
    if {$t1 <= $t0} {Fail ARG "recovery window \[$t0,$t1\] is empty"}
    if {$vdd <= 0} {Fail ARG "VDD must be positive"}
    if {![dict size $expected]} {Fail ARG "no expected node levels"}
    set last {}
    set lastnode {}
    set bad {}
    dict for {node lvl} $expected {
        if {$lvl ni {0 1}} {Fail ARG "level of $node must be 0 or 1, not '$lvl'"}
        set th [expr {$lvl ? 0.9 * $vdd : 0.1 * $vdd}]
        set lo {}
        set pout 0
        foreach {t v} [Window $wave $node $t0 $t1] {
            set out [expr {$lvl ? $v < $th : $v > $th}]
            if {$out} {
                set lo $t
            } elseif {$pout} {
                set lo [expr {$tp + ($th - $vp) * ($t - $tp) / ($v - $vp)}]
            }
            set pout $out
            set tp $t
            set vp $v
        }
        if {$pout} {lappend bad $node}
        if {$lo ne "" && ($last eq "" || $lo > $last)} {
            set last $lo
            set lastnode $node
        }
    }
    if {[llength $bad]} {
        return [dict create recovered 0 bound [expr {$t1 - $t0}] nodes $bad]
    }
    if {$last eq ""} {return [dict create recovered 1 time 0.0 node {}]}
    return [dict create recovered 1 time [expr {$last - $t0}] node $lastnode]
}

proc meas::CheckRead {r nbits} {
    if {[llength $r] ni {3 4}} {Fail ARG "read '$r' is not {t_start t_end word ?mask?}"}
    lassign $r ts te word mask
    if {$mask eq ""} {set mask [expr {(1 << $nbits) - 1}]}
    Real ts te
    if {$te <= $ts} {Fail ARG "read '$r': t_end not after t_start"}
    foreach value [list $word $mask] {
        if {![string is entier -strict $value] || $value < 0 || $value >= (1 << $nbits)} {
            Fail ARG "read '$r': word or mask is not a $nbits-bit value"
        }
    }
    if {$mask == 0} {Fail ARG "read '$r': the mask compares no bit"}
    return [list $ts $te $word $mask]
}

proc meas::ClockEdge {wave clock ts te vdd} {
    set from [expr {$ts - 0.2e-9}]
    foreach x [crossings $wave $clock [expr {$vdd / 2.0}] $from $te] {
        if {[lindex $x 1] eq "rise"} {return [lindex $x 0]}
    }
    Fail NOCLOCK "no rising edge of $clock in \[$from,$te\]"
}

# Worst read access time: {time S read I bit B edge rise|fall output NAME}.
# Reads and bits are numbered from 0. Output crossings count from the clock
# edge (or t_start if earlier) to t_end; the last one gives the time.
proc meas::access {wave clock outputs reads vdd} {
    Real vdd
    set half [expr {$vdd / 2.0}]
    set best {}
    set i 0
    foreach r $reads {
        lassign [CheckRead $r [llength $outputs]] ts te word mask
        InRange $wave $ts $te
        set tc [ClockEdge $wave $clock $ts $te $vdd]
        set b 0
        foreach out $outputs {
            if {!(($mask >> $b) & 1)} {
                incr b
                continue
            }
            set want [expr {($word >> $b) & 1}]
            set vend [value_at $wave $out $te]
            if {$want ? $vend <= $half : $vend >= $half} {
                Fail [list WRONGREAD $i $b] "wrong read: read $i bit $b ($out)\
                    is $vend V at t_end $te, expected $want"
            }
            set xs [crossings $wave $out $half [expr {min($ts, $tc)}] $te]
            if {[llength $xs]} {
                lassign [lindex $xs end] tx edge
                set a [expr {$tx - $tc}]
                if {$best eq "" || $a > [dict get $best time]} {
                    set best [dict create time $a read $i bit $b edge $edge output $out]
                }
            }
            incr b
        }
        incr i
    }
    if {$best eq ""} {Fail NOFIGURE "no output crosses VDD/2 in any read: no access time"}
    return $best
}

# (read, bit) pairs on the wrong side of VDD/2 at any time in
# [clock rise + VALID, t_end]: {count E errors {{i b} ...} reads R bits B}.
proc meas::read_errors {wave clock outputs reads vdd valid} {
    Real vdd valid
    set half [expr {$vdd / 2.0}]
    set errs {}
    set nbits 0
    set i 0
    foreach r $reads {
        lassign [CheckRead $r [llength $outputs]] ts te word mask
        InRange $wave $ts $te
        set from [expr {[ClockEdge $wave $clock $ts $te $vdd] + $valid}]
        if {$from > $te} {Fail ARG "read $i: clock edge + valid time is after t_end"}
        set b 0
        foreach out $outputs {
            if {!(($mask >> $b) & 1)} {
                incr b
                continue
            }
            set want [expr {($word >> $b) & 1}]
            foreach {t v} [Window $wave $out $from $te] {
                if {$want ? $v <= $half : $v >= $half} {
                    lappend errs [list $i $b]
                    break
                }
            }
            incr b
            incr nbits
        }
        incr i
    }
    return [dict create count [llength $errs] errors $errs reads $i bits $nbits]
}

# Settle time of each read: from the clock edge to the last crossing of
# VDD/2 by a compared output, where every such output ends its window
# right. A read gives {settled 1 time S}, with time 0 where no output
# crosses after the edge, or {settled 0 bits {B ...}}, the bits wrong at
# t_end. Reads and bits are numbered from 0.
proc meas::settle {wave clock outputs reads vdd} {
    Real vdd
    set half [expr {$vdd / 2.0}]
    set results {}
    foreach r $reads {
        lassign [CheckRead $r [llength $outputs]] ts te word mask
        InRange $wave $ts $te
        set tc [ClockEdge $wave $clock $ts $te $vdd]
        set last $tc
        set wrong {}
        set b 0
        foreach out $outputs {
            if {($mask >> $b) & 1} {
                set want [expr {($word >> $b) & 1}]
                set vend [value_at $wave $out $te]
                if {$want ? $vend <= $half : $vend >= $half} {
                    lappend wrong $b
                } else {
                    set xs [crossings $wave $out $half $tc $te]
                    if {[llength $xs]} {set last [expr {max($last, [lindex $xs end 0])}]}
                }
            }
            incr b
        }
        if {[llength $wrong]} {
            lappend results [dict create settled 0 bits $wrong]
        } else {
            lappend results [dict create settled 1 time [expr {$last - $tc}]]
        }
    }
    return $results
}

# Worst of {KEY TIME ...}: the key of the largest time, where a time of
# {} (never settled) is worse than any number and the first key wins a
# tie. Returns {key K time T}.
proc meas::worst {points} {
    if {![llength $points] || [llength $points] % 2} {Fail ARG "points are not {key time ...}"}
    set best {}
    foreach {key time} $points {
        if {$time ne ""} {Real time}
        if {$best eq ""} {
            set better 1
        } elseif {[dict get $best time] eq ""} {
            set better 0
        } else {
            set better [expr {$time eq "" || $time > [dict get $best time]}]
        }
        if {$better} {set best [dict create key $key time $time]}
    }
    return $best
}

# N3/N5 race of the DSRL cell storing STORED (n7 holds not STORED).
# chain: first crossing of VDD/2 by n7 toward STORED in [T0,T1], minus T0.
# restore: in the partner strike [PT0,PT1], last crossing of VDD/2 by n3
# or n5 back toward not STORED, minus PT0 (both must end there).
# Returns {chain S restore S margin S} with margin = chain - restore.
proc meas::race {wave t0 t1 stored pt0 pt1 vdd} {
    Real t0 t1 pt0 pt1 vdd
    if {$stored ni {0 1}} {Fail ARG "stored value must be 0 or 1"}
    InRange $wave $t0 $t1 $pt0 $pt1
    set half [expr {$vdd / 2.0}]
    set chain {}
    set dir [expr {$stored ? "rise" : "fall"}]
    foreach x [crossings $wave n7 $half $t0 $t1] {
        if {[lindex $x 1] eq $dir} {
            set chain [expr {[lindex $x 0] - $t0}]
            break
        }
    }
    if {$chain eq ""} {
        Fail NOPROBE "n7 never crosses VDD/2 toward $stored in \[$t0,$t1\]:\
            the race probe did not work"
    }
    set back [expr {$stored ? "fall" : "rise"}]
    set last {}
    foreach node {n3 n5} {
        foreach x [crossings $wave $node $half $pt0 $pt1] {
            lassign $x t d
            if {$d eq $back && ($last eq "" || $t > $last)} {set last $t}
        }
        set v [value_at $wave $node $pt1]
        if {$stored ? $v >= $half : $v <= $half} {
            Fail NORESTORE "$node is not back at [expr {!$stored}] at $pt1 in the partner case"
        }
    }
    if {$last eq ""} {
        Fail NORESTORE "n3/n5 never cross VDD/2 back in \[$pt0,$pt1\]: the partner strike did not work"
    }
    set restore [expr {$last - $pt0}]
    return [dict create chain $chain restore $restore margin [expr {$chain - $restore}]]
}

# The last 'NAME = number' line of a bench log.
proc meas::figure {path name} {
    if {![file isfile $path]} {Fail LOAD "no such file: $path"}
    if {[catch {open $path r} f]} {Fail LOAD "cannot open $path: $f"}
    set text [read $f]
    close $f
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            if {![string is double -strict $value]} {
                Fail LOAD "$path: $name = '$value' is not a number"
            }
            set found $value
        }
    }
    if {$found eq ""} {Fail LOAD "$path: no line '$name = number'"}
    return $found
}

# Capacitor cards of one subcircuit of a SPICE netlist, such as the
# cell's extraction: {{first second femtofarads} ...} in file order.
proc meas::capacitors {path cell} {
    if {![file isfile $path]} {Fail LOAD "no such file: $path"}
    if {[catch {open $path r} f]} {Fail LOAD "cannot open $path: $f"}
    set text [read $f]
    close $f
    set out {}
    set inside 0
    foreach card [split $text \n] {
        set words [regexp -all -inline {\S+} $card]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {set inside [expr {[lindex $words 1] eq $cell}]; continue}
            .ends   {set inside 0; continue}
            c*      {}
            default {continue}
        }
        if {!$inside} continue
        if {[llength $words] != 4 || [catch {expr {double([lindex $words 3])}} farads]} {
            Fail LOAD "$path: unparsed capacitor: $card"
        }
        lappend out [list [lindex $words 1] [lindex $words 2] [expr {$farads * 1e15}]]
    }
    if {![llength $out]} {Fail LOAD "$path: no capacitor in subcircuit $cell"}
    return $out
}

# Lines of a small text table: {{lineno {fields}} ...}, skipping blank
# lines and '#' comments, every line with exactly NFIELDS fields.
proc meas::read_table {path nfields} {
    if {![file isfile $path]} {Fail LOAD "no such file: $path"}
    if {[catch {open $path r} f]} {Fail LOAD "cannot open $path: $f"}
    set text [read $f]
    close $f
    set out {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        regsub {#.*} $line {} line
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {[llength $fields] ni $nfields} {
            Fail LOAD "$path line $lineno: [llength $fields] fields, expected [join $nfields { or }]"
        }
        lappend out [list $lineno $fields]
    }
    if {![llength $out]} {Fail LOAD "$path: no entries"}
    return $out
}

# Read windows: t_start t_end expected_hex ?mask_hex? ?label? a line.
proc meas::read_words {path} {
    set reads {}
    foreach row [read_table $path {3 4 5}] {
        lassign $row lineno fields
        set words {}
        foreach hex [lrange $fields 2 3] {
            if {![regexp {^(?:0[xX])?([0-9a-fA-F]{1,2})$} $hex -> digits]} {
                Fail LOAD "$path line $lineno: '$hex' is not an 8-bit hex word"
            }
            lappend words [scan $digits %x]
        }
        lappend reads [list {*}[lrange $fields 0 1] {*}$words]
    }
    return $reads
}

# The label of each read window, or its number where it has none.
proc meas::read_labels {path} {
    set labels {}
    foreach row [read_table $path {3 4 5}] {
        lappend labels [lindex $row 1 4]
    }
    return [lmap label $labels index [lsearch -all $labels *] {
        expr {$label eq "" ? $index : $label}
    }]
}

# DSRL node levels for a stored value: a on n2 n4 n6 x3 x5, not a elsewhere.
proc meas::cell_levels {stored} {
    if {$stored ni {0 1}} {Fail ARG "stored value must be 0 or 1, not '$stored'"}
    set other [expr {!$stored}]
    return [dict create n1 $other n2 $stored n3 $other n4 $stored n5 $other \
                n6 $stored n7 $other x3 $stored x5 $stored]
}

#-----------------------------------------------------------------------
# Collisions of a write with a read of the same word
#-----------------------------------------------------------------------

# Level of each output at T, first output first: 1 at or above 90% of
# VDD, 0 at or below 10%, x between.
proc meas::levels_at {wave outputs t vdd} {
    Real t vdd
    if {$vdd <= 0} {Fail ARG "VDD must be positive"}
    set levels {}
    foreach out $outputs {
        set v [value_at $wave $out $t]
        lappend levels [expr {$v >= 0.9 * $vdd ? 1 : ($v <= 0.1 * $vdd ? 0 : "x")}]
    }
    return $levels
}

proc meas::CheckLevels {levels} {
    if {![llength $levels] || [llength $levels] > 16} {
        Fail ARG "levels '$levels' are not a list of 1 to 16 bits"
    }
    foreach level $levels {
        if {$level ni {0 1 x}} {Fail ARG "level '$level' is not 0, 1 or x"}
    }
}

# Hex text of levels (bit 0 first), most significant digit first; a
# digit that holds an x bit is printed X.
proc meas::word_text {levels} {
    CheckLevels $levels
    set text ""
    for {set low 0} {$low < [llength $levels]} {incr low 4} {
        set digit 0
        set unknown 0
        foreach level [lrange $levels $low [expr {$low + 3}]] weight {1 2 4 8} {
            if {$level eq "x"} {set unknown 1}
            if {$level eq "1"} {incr digit $weight}
        }
        set text [expr {$unknown ? "X" : [format %X $digit]}]$text
    }
    return $text
}

# Class of levels (bit 0 first) read while a write moved every bit from
# OLD to NEW: {class C mixed M undefined U}. Class 0 is the old word, 1
# the new one, 2 a mix of their bits, 3 a bit between 10% and 90% of
# VDD. Mixed bits are the defined bits that differ from the nearer of
# the old and the new word, so a clean read has none.
proc meas::word_class {levels old new} {
    CheckLevels $levels
    set nbits [llength $levels]
    foreach value [list $old $new] {
        if {![string is entier -strict $value] || $value < 0 || $value >= (1 << $nbits)} {
            Fail ARG "word '$value' is not a $nbits-bit value"
        }
    }
    if {($old ^ $new) != (1 << $nbits) - 1} {
        Fail ARG "old word $old and new word $new do not differ in every bit"
    }
    set from_old 0
    set from_new 0
    set undefined 0
    set bit 0
    foreach level $levels {
        if {$level eq "x"} {
            incr undefined
        } elseif {$level == (($old >> $bit) & 1)} {
            incr from_old
        } else {
            incr from_new
        }
        incr bit
    }
    set mixed [expr {min($from_old, $from_new)}]
    if {$undefined} {
        set class 3
    } elseif {$from_new == 0} {
        set class 0
    } elseif {$from_old == 0} {
        set class 1
    } else {
        set class 2
    }
    return [dict create class $class mixed $mixed undefined $undefined]
}

# Consecutive reads (levels, bit 0 first) that are equal, or could be
# where a bit is x in either: {pairs P wrong W which {{I WORD} ...}}. A
# pair is wrong when some word that both could be is not in WRITTEN; I
# numbers its first read from 0 and WORD is the first such word.
proc meas::equal_pairs {reads written} {
    if {[llength $reads] < 2} {Fail ARG "the rule needs two reads or more"}
    set nbits [llength [lindex $reads 0]]
    foreach levels $reads {
        CheckLevels $levels
        if {[llength $levels] != $nbits} {Fail ARG "reads of unequal widths"}
    }
    if {![llength $written]} {Fail ARG "no written word"}
    foreach word $written {
        if {![string is entier -strict $word] || $word < 0 || $word >= (1 << $nbits)} {
            Fail ARG "written word '$word' is not a $nbits-bit value"
        }
    }
    set pairs 0
    set which {}
    for {set i 0} {$i < [llength $reads] - 1} {incr i} {
        set fixed 0
        set free {}
        set equal 1
        set bit 0
        foreach a [lindex $reads $i] b [lindex $reads $i+1] {
            if {$a eq "x" && $b eq "x"} {
                lappend free $bit
            } elseif {$a eq "x" || $b eq "x" || $a == $b} {
                if {$a eq "1" || $b eq "1"} {set fixed [expr {$fixed | (1 << $bit)}]}
            } else {
                set equal 0
            }
            incr bit
        }
        if {!$equal} continue
        incr pairs
        for {set pick 0} {$pick < (1 << [llength $free])} {incr pick} {
            set word $fixed
            foreach bit $free index [lsearch -all $free *] {
                if {($pick >> $index) & 1} {set word [expr {$word | (1 << $bit)}]}
            }
            if {$word ni $written} {
                lappend which [list $i $word]
                break
            }
        }
    }
    return [dict create pairs $pairs wrong [llength $which] which $which]
}

# Window of a sweep from {OFFSET CLASS ...}: the earliest and latest
# offsets whose class is not a clean read (0 or 1), the clean offsets
# inside that span, and the nearest clean offsets outside it ({} where
# none). An offset whose run gave no class is left out by the caller.
# Returns {} when every read was clean.
proc meas::collision_window {points} {
    if {![llength $points] || [llength $points] % 2} {Fail ARG "points are not {offset class ...}"}
    set sorted {}
    foreach {offset class} $points {
        Real offset
        if {$class ni {0 1 2 3}} {Fail ARG "class '$class' is not 0, 1, 2 or 3"}
        lappend sorted [list $offset $class]
    }
    set sorted [lsort -real -index 0 $sorted]
    set unclean {}
    foreach point $sorted {
        if {[lindex $point 1] >= 2} {lappend unclean [lindex $point 0]}
    }
    if {![llength $unclean]} {return {}}
    set earliest [lindex $unclean 0]
    set latest   [lindex $unclean end]
    set inside 0
    set below {}
    set above {}
    foreach point $sorted {
        lassign $point offset class
        if {$class >= 2} continue
        if {$offset < $earliest} {
            set below $offset
        } elseif {$offset > $latest} {
            if {$above eq ""} {set above $offset}
        } else {
            incr inside
        }
    }
    return [dict create earliest $earliest latest $latest unclean [llength $unclean] \
        clean_inside $inside clean_below $below clean_above $above]
}

# Waveform of a logic trace, as meas::load returns one. The trace has a
# header line "time NAME ..." and rows "SECONDS LEVEL ..." with LEVEL 0,
# 1, x or z; a row holds from its time until the next. 0 and 1 become 0
# and VDD with an edge of 0.5 ps centred on the row's time. An unknown
# level is drawn as the complement of the next known level of its column,
# so that the column crosses VDD/2 only once it holds that level; an
# unknown with no known level after it is drawn at VDD/2.
proc meas::logic_wave {path vdd} {
    Real vdd
    if {$vdd <= 0} {Fail ARG "VDD must be positive"}
    set rows [read_table $path {2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}]
    set header [lindex $rows 0 1]
    if {[string tolower [lindex $header 0]] ne "time"} {
        Fail LOAD "$path: first column is '[lindex $header 0]', not 'time'"
    }
    set names [lrange $header 1 end]
    set times {}
    set levels {}
    foreach row [lrange $rows 1 end] {
        lassign $row lineno fields
        if {[llength $fields] != [llength $header]} {
            Fail LOAD "$path line $lineno: [llength $fields] fields, expected [llength $header]"
        }
        set t [lindex $fields 0]
        if {[catch {Real t}]} {Fail LOAD "$path line $lineno: time '$t' is not a finite real"}
        if {[llength $times] && $t - [lindex $times end] < 1e-12 * (1 - 1e-6)} {
            Fail LOAD "$path line $lineno: time $t is not 1 ps after [lindex $times end]"
        }
        set values [string tolower [lrange $fields 1 end]]
        foreach v $values name $names {
            if {$v ni {0 1 x z}} {Fail LOAD "$path line $lineno: '$v' is not 0, 1, x or z (column $name)"}
        }
        lappend times $t
        lappend levels [string map {z x} $values]
    }
    if {[llength $times] < 2} {Fail LOAD "$path: [llength $times] data row(s), need at least 2"}

    # unknowns take the complement of the next known level, backwards
    set count [llength $names]
    set next [lrepeat $count x]
    for {set i [expr {[llength $levels] - 1}]} {$i >= 0} {incr i -1} {
        set row [lindex $levels $i]
        for {set c 0} {$c < $count} {incr c} {
            set v [lindex $row $c]
            if {$v eq "x"} {
                lset levels $i $c [expr {[lindex $next $c] eq "x" ? "h" : ![lindex $next $c]}]
            } else {
                lset next $c $v
            }
        }
    }
    set volts [lmap row $levels {
        lmap v $row {expr {$v eq "h" ? $vdd / 2.0 : $v * $vdd}}
    }]

    # two points around each row's time, the first row's before it alone
    set half_edge 0.25e-12
    set tl {}
    set columns [lrepeat $count {}]
    foreach t $times row $volts index [lsearch -all $times *] {
        set before [expr {$index ? [lindex $volts $index-1] : $row}]
        lappend tl [expr {$t - $half_edge}] [expr {$t + $half_edge}]
        for {set c 0} {$c < $count} {incr c} {
            lset columns $c [list {*}[lindex $columns $c] [lindex $before $c] [lindex $row $c]]
        }
    }
    set short {time}
    set data [dict create time $tl]
    foreach name $names column $columns {
        set s [shortname $name]
        if {$s in $short} {Fail LOAD "$path: two columns with short name '$s'"}
        lappend short $s
        dict set data $s $column
    }
    return [dict create file $path names $header short $short time $tl data $data]
}

# Delay from the first EDGE1 (rise|fall) of column FROM through VDD/2 in
# [T0,T1] to the first EDGE2 of column TO through VDD/2 after it, up to
# T1: {time S start S end S}.
proc meas::delay {wave from edge1 to edge2 t0 t1 vdd} {
    Real t0 t1 vdd
    if {$t1 <= $t0} {Fail ARG "delay window \[$t0,$t1\] is empty"}
    if {$vdd <= 0} {Fail ARG "VDD must be positive"}
    foreach edge [list $edge1 $edge2] {
        if {$edge ni {rise fall}} {Fail ARG "edge must be rise or fall, not '$edge'"}
    }
    InRange $wave $t0 $t1
    set half [expr {$vdd / 2.0}]
    set start {}
    foreach x [crossings $wave $from $half $t0 $t1] {
        if {[lindex $x 1] eq $edge1} {
            set start [lindex $x 0]
            break
        }
    }
    if {$start eq ""} {Fail NOCROSS "$from does not $edge1 through VDD/2 in \[$t0,$t1\]"}
    foreach x [crossings $wave $to $half $start $t1] {
        if {[lindex $x 1] eq $edge2 && [lindex $x 0] >= $start} {
            set end [lindex $x 0]
            return [dict create time [expr {$end - $start}] start $start end $end]
        }
    }
    Fail NOCROSS "$to does not $edge2 through VDD/2 in \[$start,$t1\] after $from"
}
