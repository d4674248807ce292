#-----------------------------------------------------------------------
# strike_sweep.test : settle times and the struck-read sweep report
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
eval configure $argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require meas
cd $root
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sweep_test_[pid]]
file mkdir $scratch
set c tests/cases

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

# Error code of a failing script (in the caller), or "no error".
proc code {script} {
    if {[catch {uplevel 1 $script} msg opts]} {return [dict get $opts -errorcode]}
    return "no error"
}

# {status stdout stderr} of 'tclsh meas/SCRIPT ARGS' run from the repository root.
proc run {script args} {
    set o [file join $::scratch out.txt]
    set e [file join $::scratch err.txt]
    set rc 0
    if {[catch {exec [info nameofexecutable] meas/$script {*}$args >$o 2>$e} msg opts]} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $msg}]
    }
    set f [open $o]; set out [read -nonewline $f]; close $f
    set f [open $e]; set err [read -nonewline $f]; close $f
    return [list $rc $out $err]
}

# Status and stderr of a run
proc failure {args} {
    lassign [run {*}$args] status output error
    return [list $status $error]
}

set R   [meas::load $c/read.txt]
set W   [meas::load $c/sweep.txt]
set out {rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7}

# ---- settle (read.txt: clock rises at 1.05 10.05 20.05 30.05 ns) ------------

test settle-1 {last crossing of any bit, rising and falling worst} -body {
    meas::settle $R rclk $out {{1e-9 10e-9 0xA5} {10e-9 20e-9 0x5A}} 1.2
} -match near -result {{settled 1 time 0.55e-9} {settled 1 time 0.65e-9}}

test settle-2 {a glitch settles at its return, not at the first edge} -body {
    meas::settle $R rclk $out {{30e-9 40e-9 0x5B}} 1.2
} -match near -result {{settled 1 time 2.075e-9}}

test settle-3 {no crossing after the edge settles at once} -body {
    meas::settle $R rclk $out {{20e-9 30e-9 0x5A}} 1.2
} -match near -result {{settled 1 time 0.0}}

test settle-4 {a bit wrong at t_end never settles; the mask leaves it out} -body {
    list [meas::settle $R rclk $out {{20e-9 30e-9 0x4A}} 1.2] \
        [meas::settle $R rclk $out {{20e-9 30e-9 0x4A 0xEF}} 1.2]
} -match near -result {{{settled 0 bits 4}} {{settled 1 time 0.0}}}

test settle-5 {one output of the sweep: fall, glitch, wrong at the end} -body {
    meas::settle $W rclk rdata0 {{20.95e-9 31e-9 0} {40.95e-9 51e-9 1} {50.95e-9 61e-9 1}} 1.2
} -match near -result {{settled 1 time 2.55e-9} {settled 1 time 3.05e-9} {settled 0 bits 0}}

test settle-6 {missing clock, missing output, bad word, window off the wave} -body {
    list [code {meas::settle $R clk $out {{1e-9 10e-9 0xA5}} 1.2}] \
        [code {meas::settle $W rclk rdata1 {{0.95e-9 11e-9 0}} 1.2}] \
        [code {meas::settle $W rclk rdata0 {{0.95e-9 11e-9 2}} 1.2}] \
        [code {meas::settle $W rclk rdata0 {{0.95e-9 70e-9 0}} 1.2}] \
        [code {meas::settle $W rclk rdata0 {{0.95e-9 11e-9 0}} 1.2x}]
} -result {{MEAS COLUMN} {MEAS COLUMN} {MEAS ARG} {MEAS RANGE} {MEAS ARG}}

# ---- worst -------------------------------------------------------------------

test worst-1 {largest time, in both orders} -body {
    list [meas::worst {a 2.5 b 3.1 c 1.0}] [meas::worst {c 1.0 b 3.1 a 2.5}]
} -result {{key b time 3.1} {key b time 3.1}}

test worst-2 {a read that never settles is worst, in both orders} -body {
    list [meas::worst {a 9.0 b {}}] [meas::worst {b {} a 9.0}]
} -result {{key b time {}} {key b time {}}}

test worst-3 {the first key wins a tie} -body {
    list [meas::worst {a 2.0 b 2.0}] [meas::worst {a {} b {}}]
} -result {{key a time 2.0} {key a time {}}}

test worst-4 {no points, an odd list or a garbled time fails} -body {
    list [code {meas::worst {}}] [code {meas::worst {a 1.0 b}}] [code {meas::worst {a 1.0 b 2.o}}]
} -result {{MEAS ARG} {MEAS ARG} {MEAS ARG}}

# ---- strike_sweep_report -------------------------------------------------------

set sweep_table {rwl_rise_ns = 1.0500
keeper_release_ns = 2.4000
unstruck_a0_settle_ns = 2.2500
unstruck_a1_settle_ns = 1.1500
read_errors = 2
unsettled_reads = 1
worst_instant_ns = 2.500
worst_instant_errors = 2
worst read n1_t2500_a1: RDATA still wrong at the next RCLK rise
worst_a0_instant_ns = 2.500
worst_a0_instant_errors = 1
worst_a0_settle_ns = 3.5500
worst_a0 read n1_t2500_a0: RDATA settles 3.550 ns after RCLK rise
worst_a1_instant_ns = 2.500
worst_a1_instant_errors = 1
worst_a1 read n1_t2500_a1: RDATA still wrong at the next RCLK rise

RDATA settle time from RCLK rise (ns) at each strike instant; * wrong at or after 3.5 ns, none wrong at the next RCLK rise
instant         n1_a0       n1_a1
1.000           2.550       3.050
2.500          3.550*        none

Worst instant of each case, and the instants whose read is wrong at or after 3.5 ns
case            at_ns settle_ns  wrong_at_ns
n1_a0           2.500     3.550  2.500
n1_a1           2.500      none  2.500}

# Figure lines of the worst instants and the case table of a report
proc worst_lines {result} {
    list [lindex $result 0] {*}[lsearch -all -inline -regexp [split [lindex $result 1] \n] {^(worst|read_errors|n1_a)}]
}

test report-1 {settle table, release and worst read} -body {
    run strike_sweep_report.tcl $c/sweep.txt $c/sweep_reads.txt 1.2 3.5
} -result [list 0 "$sweep_table\nerror read n1_t2500_a0\nerror read n1_t2500_a1" {}]

test report-2 {reads in reverse order give the same table} -body {
    run strike_sweep_report.tcl $c/sweep.txt $c/sweep_rev_reads.txt 1.2 3.5
} -result [list 0 "$sweep_table\nerror read n1_t2500_a1\nerror read n1_t2500_a0" {}]

test report-3 {worst settled read, in both orders of the reads} -body {
    lmap file {sweep_settled_reads.txt sweep_settled_rev_reads.txt} {
        worst_lines [run strike_sweep_report.tcl $c/sweep.txt $c/$file 1.2 3.5]
    }
} -result [lrepeat 2 {0 {read_errors = 1} {worst_instant_ns = 2.500} {worst_instant_errors = 1} {worst_settle_ns = 3.5500} {worst read n1_t2500_a0: RDATA settles 3.550 ns after RCLK rise} {worst_a0_instant_ns = 2.500} {worst_a0_instant_errors = 1} {worst_a0_settle_ns = 3.5500} {worst_a0 read n1_t2500_a0: RDATA settles 3.550 ns after RCLK rise} {worst_a1_instant_ns = 1.000} {worst_a1_instant_errors = 0} {worst_a1_settle_ns = 3.0500} {worst_a1 read n1_t1000_a1: RDATA settles 3.050 ns after RCLK rise} {n1_a0           2.500     3.550  2.500} {n1_a1           1.000     3.050  -}}]

test report-4 {the instant with more wrong reads is worse than one read that never settles, in both orders} -body {
    lmap file {sweep_count_reads.txt sweep_count_rev_reads.txt} {
        worst_lines [run strike_sweep_report.tcl $c/sweep.txt $c/$file 1.2 3.0]
    }
} -result [lrepeat 2 {0 {read_errors = 3} {worst_instant_ns = 1.000} {worst_instant_errors = 2} {worst_settle_ns = 3.5500} {worst read n1_t1000_a0: RDATA settles 3.550 ns after RCLK rise} {worst_a0_instant_ns = 1.000} {worst_a0_instant_errors = 1} {worst_a0_settle_ns = 3.5500} {worst_a0 read n1_t1000_a0: RDATA settles 3.550 ns after RCLK rise} {worst_a1_instant_ns = 2.500} {worst_a1_instant_errors = 1} {worst_a1 read n1_t2500_a1: RDATA still wrong at the next RCLK rise} {n1_a0           1.000     3.550  1.000} {n1_a1           2.500      none  1.000-2.500}}]

test report-5 {a longer valid time counts no error} -body {
    lsearch -all -inline -regexp [split [lindex [run strike_sweep_report.tcl $c/sweep.txt \
        $c/sweep_settled_reads.txt 1.2 3.6] 1] \n] {^(read_errors|2\.500)}
} -result {{read_errors = 0} {2.500           3.550           -}}

test report-6 {instants that stop before the keeper's release fail} -body {
    run strike_sweep_report.tcl $c/sweep.txt $c/sweep_short_reads.txt 1.2 3.5
} -result {1 {} {strike_sweep_report: the swept instants 1.000 to 1.000 ns do not span RWL rise (1.050 ns) to the keeper's release (2.400 ns)}}

test report-7 {a garbled label, a missing unstruck read, a missing wave, bad arguments} -body {
    list [run strike_sweep_report.tcl $c/sweep.txt $c/sweep_garbled_reads.txt 1.2 3.5] \
        [run strike_sweep_report.tcl $c/sweep.txt $c/sweep_nounstruck_reads.txt 1.2 3.5] \
        [failure strike_sweep_report.tcl $c/nosuch.txt $c/sweep_reads.txt 1.2 3.5] \
        [failure strike_sweep_report.tcl $c/sweep.txt $c/sweep_reads.txt 1.2] \
        [failure strike_sweep_report.tcl $c/garbled.txt $c/sweep_reads.txt 1.2 3.5]
} -match glob -result {{1 {} {strike_sweep_report: tests/cases/sweep_garbled_reads.txt: read label 'n1_x2500_a0' is not CASE_tPS_aSTORED or unstruck_aSTORED}} {1 {} {strike_sweep_report: tests/cases/sweep_nounstruck_reads.txt: no unstruck read of 1}} {1 {strike_sweep_report: no such file: tests/cases/nosuch.txt}} {1 {strike_sweep_report: usage:*}} {1 {strike_sweep_report: *'5.0e-0l' is not a finite real*}}}

test report-8 {a keeper that never lets go, or no KEEP_OFF at all, fails} -body {
    list [failure strike_sweep_report.tcl $c/sweep_norelease.txt $c/sweep_reads.txt 1.2 3.5] \
        [failure strike_sweep_report.tcl $c/sweep_nokeeper.txt $c/sweep_reads.txt 1.2 3.5]
} -match glob -result {{1 {strike_sweep_report: KEEP_OFF never reaches 90% of VDD in the unstruck read of 0}} {1 {strike_sweep_report: no column 'keep_off' in *}}}

file delete -force $scratch
cleanupTests
