#-----------------------------------------------------------------------
# model.test : the timed model's Icarus bench, one test a check
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
eval configure $argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file mkdir $scratch

# ---------------------------------------------------------------- one run

# A failed compile or run leaves its message as the output, so every
# check below then fails on it.
set image [file join $scratch vescar_rf16x8_tb.vvp]
if {[catch {
    exec iverilog -g2012 -Wall -o $image [file join $root model vescar_rf16x8.sv] \
        [file join $root tests model vescar_rf16x8_tb.sv] 2>@1
    exec vvp -n $image 2>@1
} output]} {
    set output "bench did not run: $output"
}

proc verdict {name} {
    if {[regexp -line "^(PASS|FAIL) ${name}(:.*)?$" $::output line]} {return $line}
    return "no line for $name in:\n$::output"
}

# ---------------------------------------------------------------- checks

set checks {
    powerup_x                  {every word X after power-up}
    powerup_read_x             {a read of an unwritten word is X}
    write_not_before_settle    {the word keeps its value until t_wclk_wwl + t_write_settle}
    write_after_settle         {the word holds the new value after it}
    read_not_before_access     {RDATA not valid before t_access}
    read_at_access             {RDATA is the word after t_access}
    read_held_low_phase        {RDATA holds through RCLK low}
    read_short_clock_x         {a clock shorter than t_access gives no data}
    collision_changing_bits_x  {a same-word write during the read makes the changing bits X}
    collision_word_written     {the colliding write still lands}
    after_collision_clean      {the next read alone is clean}
    other_word_no_collision    {a write to another word does not collide}
    strike_rdata_unchanged     {a strike during a read leaves RDATA alone}
    strike_nodes_wrong         {the struck nodes are wrong during the strike}
    strike_nodes_restored      {and restored after t_recovery}
    strike_word_kept           {the stored word is kept}
    strike_bad_rejected        {repeated, unknown, none, three, and out-of-range are refused}
    strike_bad_no_upset        {a refused strike changes no node}
    strike_single_taken        {a single-node strike is taken}
    write_cut_short_x          {a write cut short leaves the whole word X}
}

foreach {name about} $checks {
    test model-$name $about -body {verdict $name} -result "PASS $name"
}

test model-summary {the bench counts every check and none fails} -body {
    regexp -line {^model checks: (\d+) passed, (\d+) failed$} $output -> passed failed
    list $passed $failed
} -result [list [expr {[llength $checks] / 2}] 0]

file delete -force $scratch
cleanupTests
