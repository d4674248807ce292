#-----------------------------------------------------------------------
# collision.test : unit tests of the collision measurements
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
eval configure $argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root meas]
package require meas
cd $root
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] collision_test_[pid]]
file mkdir $scratch

# Error code of a failing script (in the caller), or "no error".
proc code {script} {
    if {[catch {uplevel 1 $script} msg opts]} {return [dict get $opts -errorcode]}
    return "no error"
}

set B [meas::load [file join $cases basic.txt]]
set A [meas::load [file join $cases collision_a.txt]]
set out {rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7}

# ---- levels_at, word_text ---------------------------------------------------

# basic.txt: a rises 0.8 V a ns, then 0.4 V a ns from 1 ns; VDD 1.2 gives
# bands at 1.08 V (1.7 ns) and 0.12 V (0.15 ns).
test levels-1 {90% and 10% of VDD, not VDD/2} -body {
    list [meas::levels_at $B {a a} 1.71e-9 1.2] [meas::levels_at $B {a} 1.69e-9 1.2] \
        [meas::levels_at $B {a} 0.16e-9 1.2] [meas::levels_at $B {a} 0.14e-9 1.2]
} -result {{1 1} x x 0}

test levels-2 {a word of the collision case, bit 0 first} -body {
    list [meas::levels_at $A $out 12.9e-9 1.2] [meas::levels_at $A $out 30.9e-9 1.2] \
        [meas::levels_at $A $out 10.55e-9 1.2]
} -result {{1 1 1 1 0 0 0 0} {1 0 0 0 0 0 0 x} {0 1 1 1 0 0 0 0}}

test levels-3 {outside the waveform, bad VDD, missing column} -body {
    list [code {meas::levels_at $A $out 40e-9 1.2}] [code {meas::levels_at $A $out 1e-9 0}] \
        [code {meas::levels_at $A {rdata8} 1e-9 1.2}]
} -result {{MEAS RANGE} {MEAS ARG} {MEAS COLUMN}}

test text-1 {hex digits, most significant first; X for a digit with an x bit} -body {
    list [meas::word_text {1 1 1 1 0 0 0 0}] [meas::word_text {0 0 0 0 1 1 1 1}] \
        [meas::word_text {1 0 0 0 0 0 0 x}] [meas::word_text {0 1 0 1}]
} -result {0F F0 X1 A}

test text-2 {a bad level fails} -body {
    list [code {meas::word_text {1 0 2 0}}] [code {meas::word_text {}}]
} -result {{MEAS ARG} {MEAS ARG}}

# ---- word_class -------------------------------------------------------------

test class-1 {old, new, in both write directions} -body {
    list [meas::word_class {0 0 0 0 0 0 0 0} 0x00 0xFF] [meas::word_class {1 1 1 1 1 1 1 1} 0x00 0xFF] \
        [meas::word_class {0 0 0 0 0 0 0 0} 0xFF 0x00] [meas::word_class {1 1 1 1 1 1 1 1} 0xFF 0x00]
} -result {{class 0 mixed 0 undefined 0} {class 1 mixed 0 undefined 0} {class 1 mixed 0 undefined 0} {class 0 mixed 0 undefined 0}}

test class-2 {a mix counts the bits off the nearer clean word} -body {
    list [meas::word_class {1 1 1 1 0 0 0 0} 0x00 0xFF] [meas::word_class {1 1 1 0 0 0 0 0} 0x00 0xFF] \
        [meas::word_class {1 1 1 1 1 0 0 0} 0x00 0xFF] [meas::word_class {0 0 0 0 0 0 0 1} 0x0F 0xF0]
} -result {{class 2 mixed 4 undefined 0} {class 2 mixed 3 undefined 0} {class 2 mixed 3 undefined 0} {class 2 mixed 3 undefined 0}}

test class-3 {a mid-rail bit makes the read undefined} -body {
    list [meas::word_class {0 0 0 0 0 0 0 x} 0x00 0xFF] [meas::word_class {1 0 0 0 0 0 0 x} 0xFF 0x00]
} -result {{class 3 mixed 0 undefined 1} {class 3 mixed 1 undefined 1}}

test class-4 {steady bits, bad words and levels fail} -body {
    list [code {meas::word_class {0 0 0 0 0 0 0 0} 0x00 0x0F}] \
        [code {meas::word_class {0 0 0 0 0 0 0 0} 0x00 0x1FF}] \
        [code {meas::word_class {0 0 0 0 0 0 0 y} 0x00 0xFF}]
} -result {{MEAS ARG} {MEAS ARG} {MEAS ARG}}

# ---- equal_pairs ------------------------------------------------------------

test pairs-1 {equal written, equal unwritten, unequal} -body {
    list [meas::equal_pairs {{1 1} {1 1} {0 1}} {3 0}] [meas::equal_pairs {{0 1} {0 1}} {3 0}] \
        [meas::equal_pairs {{1 0} {0 1}} {3 0}]
} -result {{pairs 1 wrong 0 which {}} {pairs 1 wrong 1 which {{0 2}}} {pairs 0 wrong 0 which {}}}

test pairs-2 {an x bit may equal either level} -body {
    list [meas::equal_pairs {{x 0} {1 0}} {1}] [meas::equal_pairs {{x 0} {x 0}} {0}] \
        [meas::equal_pairs {{x 0} {x 0}} {0 1}] [meas::equal_pairs {{x 1} {0 0}} {0}]
} -result {{pairs 1 wrong 0 which {}} {pairs 1 wrong 1 which {{0 1}}} {pairs 1 wrong 0 which {}} {pairs 0 wrong 0 which {}}}

test pairs-3 {one read, unequal widths, no written word fail} -body {
    list [code {meas::equal_pairs {{0 0}} {0}}] [code {meas::equal_pairs {{0 0} {0 0 0}} {0}}] \
        [code {meas::equal_pairs {{0 0} {0 0}} {}}] [code {meas::equal_pairs {{0 0} {0 0}} {4}}]
} -result {{MEAS ARG} {MEAS ARG} {MEAS ARG} {MEAS ARG}}

# ---- collision_window -------------------------------------------------------

test window-1 {unclean span and its clean neighbours, in both orders} -body {
    set points {-1.0 1  0.0 2  0.5 3  1.0 3  2.0 0  3.0 0}
    set reversed {}
    foreach {offset class} $points {set reversed [linsert $reversed 0 $offset $class]}
    list [meas::collision_window $points] [meas::collision_window $reversed]
} -result [lrepeat 2 {earliest 0.0 latest 1.0 unclean 3 clean_inside 0 clean_below -1.0 clean_above 2.0}]

test window-2 {a clean read inside, no clean read outside, all clean} -body {
    list [meas::collision_window {0 2  1 1  2 2}] [meas::collision_window {0 1  1 0}]
} -result {{earliest 0 latest 2 unclean 2 clean_inside 1 clean_below {} clean_above {}} {}}

test window-3 {bad class, odd list, bad offset fail} -body {
    list [code {meas::collision_window {0 4}}] [code {meas::collision_window {0 1 2}}] \
        [code {meas::collision_window {x 1}}]
} -result {{MEAS ARG} {MEAS ARG} {MEAS ARG}}

# ---- collision_report, run as the bench runs it ------------------------------

# {status stdout stderr} of 'tclsh meas/collision_report.tcl ARGS' from the root.
proc run {args} {
    set o [file join $::scratch out.txt]
    set e [file join $::scratch err.txt]
    set rc 0
    if {[catch {exec [info nameofexecutable] meas/collision_report.tcl {*}$args >$o 2>$e} msg opts]} {
        set c [dict get $opts -errorcode]
        set rc [expr {[lindex $c 0] eq "CHILDSTATUS" ? [lindex $c 2] : $msg}]
    }
    set f [open $o]; set out [read -nonewline $f]; close $f
    set f [open $e]; set err [read -nonewline $f]; close $f
    return [list $rc $out $err]
}
set c tests/cases

test report-1 {a mix first, an undefined read second} -body {
    run $c/collision_a.txt $c/collision_reads.txt 1.2 3.5
} -result {0 {up_class = 2
up_mixed_bits = 4
up_undefined_bits = 0
up_late_bits = 1
up_wclk_ns = 0.5000
up_wwl_on_ns = 1.0000
up_wwl_off_ns = 3.5000
up_rwl_on_ns = 0.5000
up_rwl_off_ns = 4.5000
down_class = 3
down_mixed_bits = 1
down_undefined_bits = 1
down_late_bits = 0
down_wclk_ns = -0.2500
down_wwl_on_ns = 0.5000
down_wwl_off_ns = 3.0000
down_rwl_on_ns = 0.5000
down_rwl_off_ns = 4.5000
colliding_read_class = 3
mixed_bits = 4
undefined_bits = 1
late_bits = 1
equal_pairs = 1
equal_pair_wrong = 0
read up_before 00 old
read up_collide 0F mix
read up_after1 FF new
read down_before FF old
read down_collide X1 undefined
read down_after1 00 new} {}}

test report-2 {an undefined read first, a mix second: the same worst} -body {
    set result [run $c/collision_b.txt $c/collision_reads.txt 1.2 3.5]
    list [lindex $result 0] [regexp -all -inline {(?n)^(?:up_class|up_mixed_bits|down_class|down_mixed_bits|colliding_read_class|mixed_bits|undefined_bits|late_bits|equal_pairs) = \d+$|read up_collide \S+ \S+|read down_collide \S+ \S+} [lindex $result 1]]
} -result {0 {{up_class = 3} {up_mixed_bits = 1} {down_class = 2} {down_mixed_bits = 4} {colliding_read_class = 3} {mixed_bits = 4} {undefined_bits = 1} {late_bits = 1} {equal_pairs = 1} {read up_collide XE undefined} {read down_collide F0 mix}}}

test report-3 {equal reads of a word never written break the rule} -body {
    set result [run $c/collision_a.txt $c/collision_foreign.txt 1.2 3.5]
    list [lindex $result 0] [regexp -all -inline {(?n)^(?:up_class|down_class|colliding_read_class|mixed_bits|equal_pairs|equal_pair_wrong) = \d+$|wrong pair .*} [lindex $result 1]]
} -result {0 {{up_class = 0} {down_class = 3} {colliding_read_class = 3} {mixed_bits = 3} {equal_pairs = 1} {equal_pair_wrong = 1} {wrong pair up_after1 down_before FF}}}

test report-4 {VALID_NS in ns: 6 ns is past the sample} -body {
    run $c/collision_a.txt $c/collision_reads.txt 1.2 6
} -match glob -result {1 {} {collision_report: read up_before: RCLK rise + VALID_NS is after t_sample}}

foreach {n argv pattern} {
    5  {nosuch.txt collision_reads.txt 1.2 3.5}            {*no such file*}
    6  {garbled.txt collision_reads.txt 1.2 3.5}           {*not a finite real*}
    7  {collision_a.txt collision_garbled.txt 1.2 3.5}     {*'G0' is not an 8-bit hex word*}
    8  {collision_a.txt collision_steady.txt 1.2 3.5}      {*must differ in every bit*}
    9  {collision_a.txt collision_nocollide.txt 1.2 3.5}   {*episode down has no colliding read*}
    10 {collision_onewrite.txt collision_reads.txt 1.2 3.5} {*1 WCLK rises for 2 episodes*}
    11 {strike.txt collision_reads.txt 1.2 3.5}            {*no column 'rclk'*}
    12 {collision_a.txt nosuch.txt 1.2 3.5}                {*no such file*}
    13 {collision_a.txt collision_reads.txt 1.2V 3.5}      {*not a finite real*}
    14 {collision_a.txt collision_reads.txt 1.2}           {*usage*}
} {
    set a {}
    foreach x $argv {lappend a [expr {[regexp {\.txt$} $x] ? "$c/$x" : $x}]}
    test report-$n "collision_report fails: $argv" -body {
        run {*}$a
    } -match glob -result [list 1 {} "collision_report: $pattern"]
}

file delete -force $scratch
cleanupTests
