#-----------------------------------------------------------------------
# meas.test : unit tests of the measurement package
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
eval configure $argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root meas]
package require meas
cd $root
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] meas_test_[pid]]
file mkdir $scratch

# Numbers in (nested) lists equal within 1 fs / 1e-9 relative; words exact.
proc near {expected actual} {
    if {[string is double -strict $expected] && [string is double -strict $actual]} {
        return [expr {abs($expected - $actual) <= 1e-15 + 1e-9 * abs($expected)}]
    }
    if {[llength $expected] != [llength $actual]} {return 0}
    if {[llength $expected] == 1 && [llength [lindex $expected 0]] == 1} {
        return [expr {$expected eq $actual}]
    }
    foreach e $expected a $actual {if {![near $e $a]} {return 0}}
    return 1
}
customMatch near near

proc wave {name} {meas::load [file join $::cases $name]}
# Error code of a failing script (in the caller), or "no error".
proc code {script} {
    if {[catch {uplevel 1 $script} msg opts]} {return [dict get $opts -errorcode]}
    return "no error"
}

set B [wave basic.txt]
set S [wave strike.txt]
set R [wave read.txt]
set N [wave ngspice_divider.txt]

# ---- load ------------------------------------------------------------------

test load-1 {real ngspice wrdata file} -body {
    list [dict get $N short] [llength [dict get $N time]] [lindex [dict get $N time] 0]
} -result {{time a n1} 73 0.00000000e+00}

test load-2 {short names, case-insensitive lookup by short or full name} -body {
    list [dict get $B short] [meas::shortname v(rdata3)] [meas::shortname V(X.Y.N1)] \
        [string equal [meas::column $B N1] [meas::column $B v(xdut.xcell.n1)]]
} -result {{time a n1} rdata3 n1 1}

foreach {n file pattern} {
    3  nosuch.txt     {*no such file*}
    4  empty.txt      {*empty file*}
    5  noheader.txt   {*no header*}
    6  headeronly.txt {*0 data row(s)*}
    7  garbled.txt    {*line 3: '5.0e-0l' is not a finite real*}
    8  shortrow.txt   {*line 3: 2 fields, expected 3*}
    9  nan.txt        {*'nan' is not a finite real*}
    10 inf.txt        {*'1.0e+999' is not a finite real*}
    11 nonmono.txt    {*line 4: time 1.0e-09 not after 1.0e-09*}
    12 onerow.txt     {*1 data row(s)*}
    13 dupname.txt    {*two columns with short name 'n1'*}
} {
    test load-$n "load fails: $file" -body {
        list [code {wave $file}] [catch {wave $file} msg] $msg
    } -match glob -result "{MEAS LOAD} 1 $pattern"
}

test load-14 {missing column fails} -body {
    list [code {meas::column $B n2}] [catch {meas::column $B n2} msg] $msg
} -match glob -result {{MEAS COLUMN} 1 *no column 'n2'*}

# ---- crossings, value_at ------------------------------------------------------

test cross-1 {interpolated crossings, both directions} -body {
    meas::crossings $B a 0.6
} -match near -result {{0.75e-9 rise} {2.5e-9 fall} {4.25e-9 rise}}

test cross-2 {another level} -body {
    meas::crossings $B v(a) 0.3
} -match near -result {{0.375e-9 rise} {2.75e-9 fall} {4.125e-9 rise}}

test cross-3 {window, ends inclusive} -body {
    list [meas::crossings $B a 0.6 1e-9 4e-9] [meas::crossings $B a 0.6 2.5e-9 4.25e-9]
} -match near -result {{{2.5e-9 fall}} {{2.5e-9 fall} {4.25e-9 rise}}}

test cross-4 {touching the level is no crossing; leaving a run at it is} -body {
    meas::crossings $B n1 0.6
} -match near -result {{2e-9 rise} {3e-9 fall}}

test cross-5 {window starting inside a run at the level} -body {
    list [meas::crossings $B n1 0.6 3.2e-9] [meas::crossings $B n1 0.6 3e-9]
} -match near -result {{} {{3e-9 fall}}}

test cross-6 {ngspice file} -body {
    list [meas::crossings $N a 0.6] [meas::crossings $N n1 0.3]
} -match near -result {{{1.05e-9 rise} {3.15e-9 fall}} {{1.05e-9 rise} {3.15e-9 fall}}}

test cross-7 {bad level fails} -body {
    code {meas::crossings $B a 0.6x}
} -result {MEAS ARG}

test value-1 {interpolation and range} -body {
    list [meas::value_at $B a 0.5e-9] [meas::value_at $B a 2.25e-9] [code {meas::value_at $B a 6e-9}]
} -match near -result {0.4 0.9 {MEAS RANGE}}

# ---- recovery (strike.txt, VDD 1.2: bands 1.08 / 0.12) ----------------------

test rec-1 {single nodes: holding 0 and holding 1} -body {
    list [meas::recovery $S 1e-9 4e-9 {n3 0} 1.2] [meas::recovery $S 1e-9 4e-9 {n5 0} 1.2] \
        [meas::recovery $S 1e-9 4e-9 {x3 1} 1.2]
} -match near -result {{recovered 1 time 0.68e-9 node n3}
    {recovered 1 time 0.48e-9 node n5} {recovered 1 time 0.28e-9 node x3}}

test rec-2 {worst node first and last} -body {
    list [meas::recovery $S 1e-9 4e-9 {n3 0 n5 0 x3 1} 1.2] \
        [meas::recovery $S 1e-9 4e-9 {x3 1 n5 0 n3 0} 1.2]
} -match near -result {{recovered 1 time 0.68e-9 node n3} {recovered 1 time 0.68e-9 node n3}}

test rec-3 {all nodes, stored 0} -body {
    meas::recovery $S 11e-9 14e-9 {n1 1 n2 0 n3 1 n4 0 n5 1 n6 0 n7 1 x3 0 x5 0} 1.2
} -match near -result {recovered 1 time 0.96e-9 node n5}

test rec-4 {in-band excursion: 0} -body {
    meas::recovery $S 18e-9 18.9e-9 {n6 0} 1.2
} -result {recovered 1 time 0.0 node {}}

test rec-5 {out of band at T0} -body {
    meas::recovery $S 1.1e-9 4e-9 {n3 0} 1.2
} -match near -result {recovered 1 time 0.58e-9 node n3}

test rec-6 {unrecovered node: distinct result, no time} -body {
    set r [meas::recovery $S 21e-9 23e-9 {n1 0 n7 0} 1.2]
    list $r [dict exists $r time]
} -match near -result {{recovered 0 bound 2e-9 nodes n7} 0}

test rec-7 {swapped levels are misses} -body {
    list [meas::recovery $S 1e-9 4e-9 {x3 0} 1.2] [meas::recovery $S 1e-9 4e-9 {n3 1} 1.2]
} -match near -result {{recovered 0 bound 3e-9 nodes x3} {recovered 0 bound 3e-9 nodes n3}}

test rec-8 {missing node, bad level, window outside the data, empty window} -body {
    list [code {meas::recovery $S 1e-9 4e-9 {n3 0 n9 0} 1.2}] \
        [code {meas::recovery $S 1e-9 4e-9 {n3 2} 1.2}] \
        [code {meas::recovery $S 25e-9 31e-9 {n3 0} 1.2}] \
        [code {meas::recovery $S 4e-9 1e-9 {n3 0} 1.2}]
} -result {{MEAS COLUMN} {MEAS ARG} {MEAS RANGE} {MEAS ARG}}

# ---- race ---------------------------------------------------------------------

test race-1 {stored 1: positive margin} -body {
    meas::race $S 5e-9 8e-9 1 1e-9 4e-9 1.2
} -match near -result {chain 0.7e-9 restore 0.6e-9 margin 0.1e-9}

test race-2 {stored 0: negative margin} -body {
    meas::race $S 15e-9 18e-9 0 11e-9 14e-9 1.2
} -match near -result {chain 0.4e-9 restore 0.8e-9 margin -0.4e-9}

test race-3 {n7 never crosses: probe failed} -body {
    list [code {meas::race $S 25e-9 28e-9 1 1e-9 4e-9 1.2}] \
        [catch {meas::race $S 25e-9 28e-9 1 1e-9 4e-9 1.2} msg] $msg
} -match glob -result {{MEAS NOPROBE} 1 *race probe did not work*}

test race-4 {wrong stored value, partner not restored} -body {
    list [code {meas::race $S 5e-9 8e-9 0 1e-9 4e-9 1.2}] \
        [code {meas::race $S 5e-9 8e-9 1 1e-9 1.55e-9 1.2}]
} -result {{MEAS NORESTORE} {MEAS NORESTORE}}

# ---- access, read_errors (read.txt, clock rises at 1.05 10.05 20.05 30.05 ns) --

set out {rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7}
set r0 {1e-9 10e-9 0xA5}
set r1 {10e-9 20e-9 0x5A}
set r3 {30e-9 40e-9 0x5B}

test acc-1 {worst read last, then first} -body {
    list [meas::access $R rclk $out [list $r0 $r1] 1.2] [meas::access $R rclk $out [list $r1 $r0] 1.2]
} -match near -result {{time 0.65e-9 read 1 bit 2 edge fall output rdata2}
    {time 0.65e-9 read 0 bit 2 edge fall output rdata2}}

test acc-2 {single read, rising edge worst} -body {
    meas::access $R rclk $out [list $r0] 1.2
} -match near -result {time 0.55e-9 read 0 bit 7 edge rise output rdata7}

test acc-3 {outputs in reverse order: worst bit first} -body {
    list [meas::access $R rclk [lreverse $out] [list $r0] 1.2] \
        [meas::access $R rclk [lreverse $out] [list $r1] 1.2]
} -match near -result {{time 0.55e-9 read 0 bit 0 edge rise output rdata7}
    {time 0.65e-9 read 0 bit 5 edge fall output rdata2}}

test acc-4 {last crossing counts: glitch} -body {
    meas::access $R rclk $out [list $r0 $r1 $r3] 1.2
} -match near -result {time 2.075e-9 read 2 bit 6 edge rise output rdata6}

test acc-5 {window may start up to 0.2 ns after the clock edge} -body {
    list [meas::access $R rclk $out {{1.2e-9 10e-9 0xA5}} 1.2] \
        [code {meas::access $R rclk $out {{1.3e-9 10e-9 0xA5}} 1.2}]
} -match near -result {{time 0.55e-9 read 0 bit 7 edge rise output rdata7} {MEAS NOCLOCK}}

test acc-6 {wrong read fails} -body {
    list [code {meas::access $R rclk $out [list $r0 $r1 {20e-9 30e-9 0x4A}] 1.2}] \
        [catch {meas::access $R rclk $out [list $r0 $r1 {20e-9 30e-9 0x4A}] 1.2} msg] $msg
} -match glob -result {{MEAS WRONGREAD 2 4} 1 {wrong read: read 2 bit 4 *}}

test acc-7 {no output moves: no figure} -body {
    code {meas::access $R rclk $out {{20e-9 30e-9 0x5A}} 1.2}
} -result {MEAS NOFIGURE}

test acc-8 {bad word, missing clock} -body {
    list [code {meas::access $R rclk $out {{1e-9 10e-9 0x1A5}} 1.2}] \
        [code {meas::access $R clk $out [list $r0] 1.2}]
} -result {{MEAS ARG} {MEAS COLUMN}}

test err-1 {valid time 1 ns: no errors} -body {
    meas::read_errors $R rclk $out [list $r0 $r1] 1.2 1e-9
} -result {count 0 errors {} reads 2 bits 16}

test err-2 {valid time 0.6 ns, 0.5 ns} -body {
    list [meas::read_errors $R rclk $out [list $r0 $r1] 1.2 0.6e-9] \
        [meas::read_errors $R rclk $out [list $r0 $r1] 1.2 0.5e-9]
} -result {{count 1 errors {{1 2}} reads 2 bits 16} {count 2 errors {{0 7} {1 2}} reads 2 bits 16}}

test err-3 {wrong read counts; glitch after the valid time counts} -body {
    list [meas::read_errors $R rclk $out [list $r0 $r1 {20e-9 30e-9 0x4A}] 1.2 1e-9] \
        [meas::read_errors $R rclk $out [list $r0 $r1 $r3] 1.2 1e-9] \
        [meas::read_errors $R rclk $out [list $r0 $r1 $r3] 1.2 3e-9]
} -result {{count 1 errors {{2 4}} reads 3 bits 24} {count 1 errors {{2 6}} reads 3 bits 24} {count 0 errors {} reads 3 bits 24}}

test err-4 {valid time past the window fails} -body {
    code {meas::read_errors $R rclk $out [list $r0] 1.2 9e-9}
} -result {MEAS ARG}

# ---- drivers, run as a bench runs them ------------------------------------------

# {status stdout stderr} of 'tclsh meas/SCRIPT ARGS' run from the repository root.
proc run {script args} {
    set o [file join $::scratch out.txt]
    set e [file join $::scratch err.txt]
    set rc 0
    if {[catch {exec [info nameofexecutable] meas/$script {*}$args >$o 2>$e} msg opts]} {
        set c [dict get $opts -errorcode]
        set rc [expr {[lindex $c 0] eq "CHILDSTATUS" ? [lindex $c 2] : $msg}]
    }
    set f [open $o]; set out [read -nonewline $f]; close $f
    set f [open $e]; set err [read -nonewline $f]; close $f
    return [list $rc $out $err]
}
set c tests/cases

test drv-1 {strike_report, worst case and race first} -body {
    run strike_report.tcl $c/strike.txt $c/strike_worst_first.cases 1.2
} -result {0 {recovery_ns = 0.9600
case_n3_n5_a0_ns = 0.9600
case_n3_n5_a1_ns = 0.6800
case_n2_a0_ns = 0.2800
missed = 0
race_margin_ps = -400.00
race_margin_a0_ps = -400.00
race_margin_a1_ps = 100.00} {}}

test drv-2 {strike_report, worst case and race last} -body {
    run strike_report.tcl $c/strike.txt $c/strike_worst_last.cases 1.2
} -result {0 {recovery_ns = 0.9600
case_n2_a0_ns = 0.2800
case_n3_n5_a1_ns = 0.6800
case_n3_n5_a0_ns = 0.9600
missed = 0
race_margin_ps = -400.00
race_margin_a1_ps = 100.00
race_margin_a0_ps = -400.00} {}}

test drv-3 {strike_report, a missed case is printed and fails 1 ns} -body {
    run strike_report.tcl $c/strike.txt $c/strike_miss.cases 1.2
} -result {0 {recovery_ns = 2.0000
case_n3_n5_a1_ns = 0.6800
case_n2_a0_ns = 0.2800
missed = 1
missed case n7_a1_miss (n7 out of band at t1; recovery_ns >= 2.0000 is a lower bound)} {}}

test drv-4 {strike_report, a race that did not run leaves race_margin out} -body {
    run strike_report.tcl $c/strike.txt $c/strike_noprobe.cases 1.2
} -match glob -result {0 {recovery_ns = 0.6800
case_n3_n5_a1_ns = 0.6800
missed = 0
race_unmeasured = 1
unmeasured race race_a1 (partner n3_n5_a1): n7 never crosses VDD/2 toward 1 in *race probe did not work} {}}

test drv-4b {strike_report, one race of two unmeasured: no race_margin at all} -body {
    set result [run strike_report.tcl $c/strike.txt $c/strike_noprobe_one.cases 1.2]
    list [lindex $result 0] [regexp {race_margin} [lindex $result 1]] \
        [regexp -line {^race_unmeasured = 1$} [lindex $result 1]]
} -result {0 0 1}

foreach {n argv pattern} {
    5 {strike.txt strike_badpartner.cases 1.2}  {*partner 'n3_n5_a2' is not a strike case*}
    6 {strike.txt strike_garbled.cases 1.2}     {*line 3: bad window*}
    7 {nosuch.txt strike_worst_first.cases 1.2} {*no such file*}
    8 {read.txt strike_worst_first.cases 1.2}   {*no column 'n1'*}
    9 {garbled.txt strike_worst_first.cases 1.2} {*not a finite real*}
    10 {strike.txt strike_worst_first.cases 1.2V} {*not a finite real*}
    11 {strike.txt strike_worst_first.cases}    {*usage*}
} {
    set a {}
    foreach x $argv {lappend a [expr {[regexp {\.(txt|cases)$} $x] ? "$c/$x" : $x}]}
    test drv-$n "strike_report fails: $argv" -body {
        run strike_report.tcl {*}$a
    } -match glob -result [list 1 {} "strike_report: $pattern"]
}

test drv-12 {read_report, worst read last, then first} -body {
    list [run read_report.tcl $c/read.txt $c/reads_ok.txt 1.2 1.0] \
        [lindex [run read_report.tcl $c/read.txt $c/reads_rev.txt 1.2 1.0] 1]
} -result {{0 {access_ns = 0.6500
access_read = 1
access_bit = 2
read_errors = 0
reads = 2
bits_compared = 16} {}} {access_ns = 0.6500
access_read = 0
access_bit = 2
read_errors = 0
reads = 2
bits_compared = 16}}

test drv-13 {read_report, VALID_NS in ns; glitch} -body {
    list [lindex [run read_report.tcl $c/read.txt $c/reads_ok.txt 1.2 0.6] 1] \
        [lindex [run read_report.tcl $c/read.txt $c/reads_glitch.txt 1.2 1] 1]
} -result {{access_ns = 0.6500
access_read = 1
access_bit = 2
read_errors = 1
reads = 2
bits_compared = 16
error read 1 bit 2} {access_ns = 2.0750
access_read = 2
access_bit = 6
read_errors = 1
reads = 3
bits_compared = 24
error read 2 bit 6}}

test drv-14 {read_report, wrong read: status 2, no figures} -body {
    run read_report.tcl $c/read.txt $c/reads_wrong.txt 1.2 1.0
} -match glob -result {2 {} {read_report: wrong read: read 2 bit 4 *}}

foreach {n argv pattern} {
    15 {read.txt reads_garbled.txt 1.2 1.0}  {*'5G' is not an 8-bit hex word*}
    16 {nosuch.txt reads_ok.txt 1.2 1.0}     {*no such file*}
    17 {shortrow.txt reads_ok.txt 1.2 1.0}   {*2 fields, expected 3*}
    18 {strike.txt reads_ok.txt 1.2 1.0}     {*no column 'rclk'*}
    19 {read.txt reads_ok.txt 1.2 abc}       {*not a finite real*}
} {
    set a {}
    foreach x $argv {lappend a [expr {[regexp {\.txt$} $x] ? "$c/$x" : $x}]}
    test drv-$n "read_report fails: $argv" -body {
        run read_report.tcl {*}$a
    } -match glob -result [list 1 {} "read_report: $pattern"]
}

test drv-20 {read_report, a masked bit is not compared} -body {
    run read_report.tcl $c/read.txt $c/reads_masked.txt 1.2 1.0
} -result {0 {access_ns = 0.6500
access_read = 1
access_bit = 2
read_errors = 0
reads = 3
bits_compared = 23} {}}

test drv-21 {function_report counts a wrong read, mask in both orders} -body {
    list [run function_report.tcl $c/read.txt $c/reads_wrong.txt 1.2 1.0] \
        [lindex [run function_report.tcl $c/read.txt $c/reads_onlywrong.txt 1.2 1.0] 1]
} -result {{0 {bit_errors = 1
bits_compared = 24
reads = 3
error read 2 bit 4} {}} {bit_errors = 1
bits_compared = 2
reads = 2
error read 0 bit 4}}

foreach {n argv pattern} {
    22 {read.txt reads_garbled.txt 1.2 1.0}  {*'5G' is not an 8-bit hex word*}
    23 {nosuch.txt reads_ok.txt 1.2 1.0}     {*no such file*}
    24 {strike.txt reads_ok.txt 1.2 1.0}     {*no column 'rclk'*}
    25 {read.txt reads_ok.txt 1.2}           {*usage*}
} {
    set a {}
    foreach x $argv {lappend a [expr {[regexp {\.txt$} $x] ? "$c/$x" : $x}]}
    test drv-$n "function_report fails: $argv" -body {
        run function_report.tcl {*}$a
    } -match glob -result [list 1 {} "function_report: $pattern"]
}

test drv-26 {write_report, worst case first, then last} -body {
    list [run write_report.tcl $c/write.txt $c/neighbour_ok.txt $c/write_ok.cases 1.2] \
        [lindex [run write_report.tcl $c/write.txt $c/neighbour_ok.txt $c/write_rev.cases 1.2] 1]
} -result {{0 {settle_ns = 0.8200
neighbour_errors = 0
case_write0_ns = 0.8200
case_write1_ns = 0.3700} {}} {settle_ns = 0.8200
neighbour_errors = 0
case_write1_ns = 0.3700
case_write0_ns = 0.8200}}

test drv-27 {write_report counts a disturbed neighbour} -body {
    run write_report.tcl $c/write.txt $c/neighbour_bad.txt $c/write_ok.cases 1.2
} -result {0 {settle_ns = 0.8200
neighbour_errors = 1
case_write0_ns = 0.8200
case_write1_ns = 0.3700
disturbed neighbour} {}}

foreach {n argv pattern} {
    28 {write.txt neighbour_ok.txt write_norise.cases 1.2}   {*the wordline does not rise*}
    29 {write.txt neighbour_ok.txt write_garbled.cases 1.2}  {*kind must be settle or keep*}
    30 {write.txt nosuch.txt write_ok.cases 1.2}             {*no such file*}
    31 {strike.txt neighbour_ok.txt write_ok.cases 1.2}      {*no column 'wwl15'*}
    32 {write.txt neighbour_ok.txt write_ok.cases}           {*usage*}
} {
    set a {}
    foreach x $argv {lappend a [expr {[regexp {\.(txt|cases)$} $x] ? "$c/$x" : $x}]}
    test drv-$n "write_report fails: $argv" -body {
        run write_report.tcl {*}$a
    } -match glob -result [list 1 {} "write_report: $pattern"]
}

proc spread {args} {
    run spread.tcl race_margin_ps fs_hot {*}[lmap name $args {expr {"tests/cases/$name"}}]
}

test drv-33 {spread of a figure, in both orders} -body {
    list [spread spread_a.log spread_b.log spread_c.log] [lindex [spread spread_c.log spread_b.log spread_a.log] 1]
} -result {{0 {fs_hot race_margin_ps: samples = 3, least = 1, greatest = 4, mean = 2.333, sigma = 1.53} {}} {fs_hot race_margin_ps: samples = 3, least = 1, greatest = 4, mean = 2.333, sigma = 1.53}}

test drv-34 {spread fails on a garbled value, a missing file and a lone file} -body {
    list [lindex [spread spread_a.log spread_garbled.log] 2] [lindex [spread spread_a.log nosuch.log] 2] \
        [lindex [spread spread_a.log] 2] [lindex [spread spread_a.log write.txt] 2]
} -match glob -result {{spread: *'4.0x' is not a number} {spread: no such file: *} {spread: a spread needs two files or more} {spread: *no line 'race_margin_ps = number'}}

# ---- the committed inputs are what the generator writes --------------------------

test gen-1 {gen_cases.tcl reproduces tests/cases} -body {
    set d [file join $scratch gen]
    exec [info nameofexecutable] $c/gen_cases.tcl $d
    set diff {}
    foreach f [lsort [glob -tails -directory $d *]] {
        set h [open [file join $d $f]]; set new [read $h]; close $h
        set h [open [file join $c $f]]; set old [read $h]; close $h
        if {$new ne $old} {lappend diff $f}
    }
    list [llength [glob -directory $d *]] $diff
} -result {57 {}}

file delete -force $scratch
test figure-1 {the last printed value of a figure, a dot taken literally} -body {
    set path [makeFile "recovery_ns = 0.5\nrace_margin_ps = 61.2\nrecovery_ns = 1.25\nrecoveryXns = 9\n" figure_log.txt]
    list [meas::figure $path recovery_ns] [meas::figure $path race_margin_ps] \
        [catch {meas::figure $path recovery.ns}]
} -result {1.25 61.2 1}

test figure-2 {a figure that is not a number or not there fails} -body {
    set path [makeFile "read_errors = nan0\n" figure_bad.txt]
    list [catch {meas::figure $path read_errors} first] $first \
        [catch {meas::figure $path hold_na} second] $second
} -match glob -result {1 {*read_errors = 'nan0' is not a number} 1 {*no line 'hold_na = number'}}

# ---- capacitors ------------------------------------------------------------

test capacitors-1 {the cards of the named subcircuit only, in fF} -body {
    set path [makeFile ".subckt other A B\nC9 A B 9e-15\n.ends other\n.subckt dsrl_bit WWL n1 VSS\nC1 WWL VSS 2.5e-15\nc2 n1 WWL 0.25e-15\nM1 n1 WWL VSS VSS nmos\n.ends dsrl_bit\n" capacitors.spice]
    lmap card [meas::capacitors $path dsrl_bit] {
        lassign $card first second value
        list $first $second [format %.3f $value]
    }
} -result {{WWL VSS 2.500} {n1 WWL 0.250}}

test capacitors-2 {a garbled card, no capacitor or no file fails} -body {
    set garbled [makeFile ".subckt dsrl_bit A B\nC1 A B 2.5f\n.ends\n" capacitors_bad.spice]
    set empty   [makeFile ".subckt dsrl_bit A B\n.ends\nC1 A B 1e-15\n" capacitors_empty.spice]
    list [catch {meas::capacitors $garbled dsrl_bit} first] $first \
        [catch {meas::capacitors $empty dsrl_bit} second] $second \
        [catch {meas::capacitors [file join [temporaryDirectory] none.spice] dsrl_bit} third] $third
} -match glob -result {1 {*unparsed capacitor: C1 A B 2.5f} 1 {*no capacitor in subcircuit dsrl_bit} 1 {no such file:*}}

# ---- logic_wave ------------------------------------------------------------

# Two reads of bits d0 and d1: RCLK rises at 1 and 11 ns; in the first read
# d0 leaves X at 3.5 ns and d1 at 3.6 ns, in the second d0 at 13.7 ns and
# d1 at 13.4 ns.
set logic_two_reads {time rclk d0 d1
0        0 x x
1e-9     1 x x
3.5e-9   1 0 x
3.6e-9   1 0 1
5e-9     0 0 1
11e-9    1 x x
13.4e-9  1 x 0
13.7e-9  1 1 0
15e-9    0 1 0
}
set logic_reads {{0.9e-9 9e-9 2} {10.9e-9 14.9e-9 1}}

test logic-1 {X is drawn as the complement of the next level, no crossing where that keeps it} -body {
    set w [meas::logic_wave [makeFile $logic_two_reads logic_a.txt] 1.2]
    list [meas::crossings $w d0 0.6] [meas::value_at $w d1 2e-9] [meas::value_at $w d1 4e-9]
} -match near -result {{{3.5e-9 fall} {13.7e-9 rise}} 0.0 1.2}

test logic-2 {access: worst bit in the second read, 2.7 ns} -body {
    set w [meas::logic_wave [makeFile $logic_two_reads logic_b.txt] 1.2]
    set a [meas::access $w rclk {d0 d1} $logic_reads 1.2]
    list [dict get $a time] [dict get $a read] [dict get $a bit]
} -match near -result {2.7e-9 1 0}

test logic-3 {access: the reads' order and the bits' order swapped} -body {
    set text "time rclk d1 d0
0        0 x x
1e-9     1 x x
3.4e-9   1 0 x
3.7e-9   1 0 1
5e-9     0 0 1
11e-9    1 x x
13.5e-9  1 x 0
13.6e-9  1 1 0
15e-9    0 1 0
"
    set w [meas::logic_wave [makeFile $text logic_c.txt] 1.2]
    set a [meas::access $w rclk {d1 d0} {{0.9e-9 9e-9 2} {10.9e-9 14.9e-9 1}} 1.2]
    list [dict get $a time] [dict get $a read] [dict get $a bit]
} -match near -result {2.7e-9 0 1}

test logic-4 {an X left at the end reads wrong} -body {
    set w [meas::logic_wave [makeFile "time rclk d0\n0 0 1\n1e-9 1 x\n3e-9 1 x\n" logic_d.txt] 1.2]
    list [meas::value_at $w d0 2e-9] [code {meas::access $w rclk {d0} {{0.9e-9 3e-9 1 1}} 1.2}]
} -result {0.6 {MEAS WRONGREAD 0 0}}

foreach {n text pattern} {
    5  "time rclk d0\n0 0 1\n1e-9 1 2\n"        {*'2' is not 0, 1, x or z (column d0)*}
    6  "time rclk d0\n0 0 1\n0.5e-12 1 0\n"     {*is not 1 ps after*}
    7  "clock rclk d0\n0 0 1\n1e-9 1 0\n"       {*not 'time'*}
    8  "time rclk d0\n0 0 1\n1e-9 1\n"          {*2 fields, expected 3*}
    9  "time rclk d0\n0 0 1\n"                   {*1 data row(s)*}
    10 "time rclk d0\n0 0 1\n1e-9q 1 0\n"       {*'1e-9q' is not a finite real*}
} {
    test logic-$n "a garbled trace fails: $pattern" -body {
        meas::logic_wave [makeFile [subst -nocommands -novariables $text] logic_bad_$n.txt] 1.2
    } -returnCodes error -match glob -result $pattern
}

test logic-11 {a missing trace fails} -body {
    code {meas::logic_wave [file join $scratch no_trace.txt] 1.2}
} -result {MEAS LOAD}

# ---- delay -----------------------------------------------------------------

# a rises through 0.6 V at 0.75, falls at 3.5 and rises at 5.5 ns; b
# falls at 1.5, rises at 4.2 and falls at 6.2 ns.
set delay_wave {time a b
0      0.0 1.2
0.5e-9 0.0 1.2
1.0e-9 1.2 1.2
2.0e-9 1.2 0.0
3.0e-9 1.2 0.0
4.0e-9 0.0 0.0
4.4e-9 0.0 1.2
5.0e-9 0.0 1.2
6.0e-9 1.2 1.2
6.4e-9 1.2 0.0
7.0e-9 1.2 0.0
}

test delay-1 {rise to fall, and fall to rise: the first of each after the start} -body {
    set w [meas::load [makeFile $delay_wave delay_a.txt]]
    list [dict get [meas::delay $w a rise b fall 0 7e-9 1.2] time] \
         [dict get [meas::delay $w a fall b rise 0 7e-9 1.2] time]
} -match near -result {0.75e-9 0.7e-9}

test delay-2 {the window picks the later edges; the columns swapped} -body {
    set w [meas::load [makeFile $delay_wave delay_b.txt]]
    list [dict get [meas::delay $w a rise b fall 5e-9 7e-9 1.2] time] \
         [dict get [meas::delay $w b rise a rise 0 7e-9 1.2] time]
} -match near -result {0.7e-9 1.3e-9}

test delay-3 {no edge of the target after the start fails} -body {
    set w [meas::load [makeFile $delay_wave delay_c.txt]]
    code {meas::delay $w a rise b fall 5e-9 6e-9 1.2}
} -result {MEAS NOCROSS}

test delay-4 {no start edge, a bad edge name, an empty or outside window fail} -body {
    set w [meas::load [makeFile $delay_wave delay_d.txt]]
    list [code {meas::delay $w a fall b fall 0 3e-9 1.2}] \
         [code {meas::delay $w a up b fall 0 7e-9 1.2}] \
         [code {meas::delay $w a rise b fall 2e-9 1e-9 1.2}] \
         [code {meas::delay $w a rise b fall 0 8e-9 1.2}] \
         [code {meas::delay $w a rise c fall 0 7e-9 1.2}]
} -result {{MEAS NOCROSS} {MEAS ARG} {MEAS ARG} {MEAS RANGE} {MEAS COLUMN}}

cleanupTests
