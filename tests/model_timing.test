#-----------------------------------------------------------------------
# model_timing.test : the timed model's port timing checks, one a case
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
eval configure $argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_timing_[pid]]
file mkdir $scratch

# ---------------------------------------------------------------- one run

# A failed compile or run leaves its message as the output, so every
# check below then fails on it.
set image [file join $scratch timing_tb.vvp]
if {[catch {
    exec iverilog -g2012 -Wall -o $image [file join $root model vescar_rf16x8.sv] \
        [file join $root tests model timing_tb.sv] 2>@1
    exec vvp -n $image 2>@1
} output]} {
    set output "bench did not run: $output"
}

proc verdict {name} {
    if {[regexp -line "^(PASS|FAIL) ${name}(:.*)?$" $::output line]} {return $line}
    return "no line for $name in:\n$::output"
}

# ---------------------------------------------------------------- cases

# The answer of each case is written beside it in tests/model/timing_tb.sv.
set cases {
    clean_minimums              {every width and the hold at its minimum: clean data, no violation}
    clean_back_to_back          {writes then reads at the minimum periods: clean data}
    clean_long_read             {RCLK held high 7.5 ns: clean data}
    clean_unknown_wclk_no_write {WCLK X with WEN low loses no word and counts nothing}
    collision_until_rclk_fall   {a write 5 ns into a 7.5 ns read makes its changing bits X}
    clean_write_after_rclk_fall {a write whose wordline rises after RCLK fall leaves the read clean}
    wclk_high                   {WCLK high 2.5 ns: the word written is X}
    wclk_low                    {WCLK low 1.5 ns: the last and the new word are X}
    rclk_high                   {RCLK high 3.5 ns: RDATA X}
    rclk_low                    {RCLK low 1.5 ns: RDATA X}
    write_hold                  {WADDR moved 0.2 ns after WCLK rise: both words X}
    read_hold                   {RADDR moved 0.2 ns after RCLK rise: RDATA X}
    wclk_unknown                {WCLK X with WEN high: the addressed word X}
    wclk_unknown_high           {WCLK X during a write: the word written is X}
    wen_unknown                 {WEN X at WCLK rise: the addressed word X}
    waddr_unknown               {WADDR X in a write: every word X}
}

foreach {name about} $cases {
    test model_timing-$name $about -body {verdict $name} -result "PASS $name"
}

# ---------------------------------------------------------------- reports

# Each violation is reported by its name once: two cases hold an
# unknown WCLK, the clean ones none.
set reported {
    wclk_high 1  wclk_low 1  rclk_high 1  rclk_low 1  write_hold 1  read_hold 1
    wclk_unknown 2  wen_unknown 1  waddr_unknown 1
}

test model_timing-reports {every violation reported by its name, once} -body {
    set counts {}
    foreach {name -} $reported {
        lappend counts $name [regexp -all -line "vescar_rf16x8 $name at \[0-9.\]+ ns: " $output]
    }
    set counts
} -result [list {*}$reported]

test model_timing-summary {the bench counts every case and none fails} -body {
    if {![regexp -line {^timing checks: (\d+) passed, (\d+) failed$} $output -> passed failed]} {
        return "no summary in:\n$output"
    }
    list $passed $failed
} -result [list [expr {[llength $cases] / 2}] 0]

file delete -force $scratch
cleanupTests
