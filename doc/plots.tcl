#-----------------------------------------------------------------------
# plots.tcl : datasheet plots from recorded bench runs
#-----------------------------------------------------------------------
# Run from the project root by make plots. Simulates the strike bench at
# the five corners and the read bench at ss_hot with the extracted cell,
# writes the figures to runs/plots.txt and draws the PNGs with gnuplot.

lappend auto_path [file join [file dirname [file normalize [info script]]] .. meas]
package require meas

set config  signoff/vescar.toml
set corners {tt ss_hot ff_cold sf_cold fs_hot}
set work    build/plots
set record  runs/plots.txt

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc run {args} {
    puts "+ $args"
    if {[catch {exec {*}$args >@ stdout 2>@ stderr} message]} {
        fail "'[lindex $args 0] [lindex $args 1]' failed: $message"
    }
}

#-----------------------------------------------------------------------
# gnuplot
#-----------------------------------------------------------------------

# Debian's gnuplot-nox draws PNGs with no display; install it when absent.
if {[auto_execok gnuplot] eq ""} {
    set sudo [expr {[exec id -u] == 0 ? {} : {sudo}}]
    run {*}$sudo apt-get install -y --no-install-recommends gnuplot-nox
    auto_reset
}
if {[auto_execok gnuplot] eq ""} {fail "gnuplot is not installed"}

#-----------------------------------------------------------------------
# Runs
#-----------------------------------------------------------------------

# signoff sim exits non-zero when a row is missed, which the open rows
# are; every figure read below fails when its run left none.
proc simulate {args} {
    puts "+ signoff sim $args"
    if {[catch {exec signoff sim {*}$args >@ stdout 2>@ stderr}]} {
        puts "plots: signoff sim reported a missed row or a failed run"
    }
}

file mkdir $work runs
simulate $config strike --corner [join $corners ,] --samples 0 -j 5 --out $work/strike
simulate $config read --corner ss_hot --samples 0 -j 1 --out $work/read

proc post {bench corner} {
    global work
    return $work/$bench/spec/$bench/$corner/post.log
}

proc figure {bench corner name} {
    if {[catch {meas::figure [post $bench $corner] $name} value]} {fail $value}
    return $value
}

#-----------------------------------------------------------------------
# Record
#-----------------------------------------------------------------------

set out [open $record w]
puts $out "# runs/plots.txt : figures behind the datasheet plots"
puts $out "# Written by doc/plots.tcl (make plots): signoff sim strike at five"
puts $out "# corners and read at ss_hot, bit cell extracted from its layout."
puts $out [format "%-8s %12s %14s" corner recovery_ns race_margin_ps]
set table {}
foreach corner $corners {
    set recovery [figure strike $corner recovery_ns]
    set race     [figure strike $corner race_margin_ps]
    puts $out [format "%-8s %12.4f %14.2f" $corner $recovery $race]
    lappend table [list $corner $recovery $race]
}
set access [figure read ss_hot access_ns]
puts $out [format "read access at ss_hot %.4f ns (read %s, bit %s)" $access \
    [figure read ss_hot access_read] [figure read ss_hot access_bit]]
close $out

#-----------------------------------------------------------------------
# Recovery and race margin by corner
#-----------------------------------------------------------------------

set data [open $work/corners.dat w]
set index 0
foreach row $table {
    lassign $row corner recovery race
    puts $data "$index $corner $recovery $race"
    incr index
}
close $data

set script [open $work/corners.gp w]
puts $script "set terminal png size 640,360 font ',10' noenhanced
set output 'doc/recovery_by_corner.png'
set title 'Worst upset recovery and N3/N5 race margin, extracted cell'
set style data histograms
set style fill solid 0.6 border -1
set boxwidth 0.35
set xtics nomirror
set ytics nomirror
set y2tics
set ylabel 'worst recovery (ns)'
set y2label 'race margin (ps)'
set yrange \[0:2.0\]
set y2range \[0:250\]
set key top left
plot '$work/corners.dat' using (\$1-0.2):3:xtic(2) with boxes lc rgb '#c04040' title 'recovery', \\
     '' using (\$1+0.2):4 axes x1y2 with boxes lc rgb '#4060c0' title 'race margin', \\
     1.0 with lines dt 2 lc rgb '#c04040' title 'recovery limit 1.0 ns', \\
     40 axes x1y2 with lines dt 3 lc rgb '#4060c0' title 'race margin limit 40 ps'"
close $script
run gnuplot $work/corners.gp

#-----------------------------------------------------------------------
# Worst upset at ss_hot
#-----------------------------------------------------------------------

# The worst case is the case figure equal to the bench's recovery_ns.
set worst {}
set worst_time -1
set text [read [set f [open [post strike ss_hot]]]][close $f]
foreach {- name value} [regexp -all -inline -line {^case_(\S+)_ns = (\S+)$} $text] {
    if {$value > $worst_time} {
        set worst $name
        set worst_time $value
    }
}
if {$worst eq ""} {fail "no case figures in [post strike ss_hot]"}

set window {}
foreach row [meas::read_table benches/strike_cases.txt 6] {
    set fields [lindex $row 1]
    if {[lindex $fields 0] eq $worst} {set window $fields}
}
if {$window eq ""} {fail "case $worst is not in benches/strike_cases.txt"}
set t0 [lindex $window 1]

set wave  [meas::load $work/strike/spec/strike/ss_hot/strike.dat]
set nodes {n1 n2 n3 n4 n5 n6 n7 x3 x5}
set data  [open $work/upset.dat w]
set times [meas::column $wave time]
set columns {}
foreach node $nodes {lappend columns [meas::column $wave $node]}
set from [expr {$t0 - 0.1e-9}]
set to   [expr {$t0 + 1.6e-9}]
for {set i 0} {$i < [llength $times]} {incr i} {
    set t [lindex $times $i]
    if {$t < $from || $t > $to} continue
    set line [format %.4f [expr {($t - $t0) * 1e9}]]
    foreach column $columns {append line " " [lindex $column $i]}
    puts $data $line
}
close $data

# The rails are the highest and lowest node levels before the strike.
set before [lsearch -bisect -real $times $from]
set vdd 0.0
foreach column $columns {set vdd [expr {max($vdd, [lindex $column $before])}]}
if {$vdd < 0.5} {fail "no node at VDD before the strike at $t0 s"}
set script [open $work/upset.gp w]
puts $script "set terminal png size 640,400 font ',10' noenhanced
set output 'doc/worst_upset_ss_hot.png'
array colours\[9\] = \['#1f77b4', '#ff7f0e', '#2ca02c', '#d62728', '#9467bd', '#8c564b', '#e377c2', '#7f7f7f', '#17becf'\]
set title 'Worst upset at ss_hot ($worst, [format %.3f $worst_time] ns), extracted cell'
set xlabel 'time from strike onset (ns)'
set ylabel 'node voltage (V)'
set key outside right
set xrange \[-0.1:1.6\]
set yrange \[-0.6:[expr {$vdd + 0.6}]\]
set arrow from [format %.4f $worst_time], graph 0 to [format %.4f $worst_time], graph 1 nohead dt 2
set arrow from -0.1, [expr {0.1 * $vdd}] to 1.6, [expr {0.1 * $vdd}] nohead dt 3 lc rgb 'gray'
set arrow from -0.1, [expr {0.9 * $vdd}] to 1.6, [expr {0.9 * $vdd}] nohead dt 3 lc rgb 'gray'
plot for \[i=2:10\] '$work/upset.dat' using 1:i with lines lw 1.5 lc rgb colours\[i-1\] title word('$nodes', i-1)"
close $script
run gnuplot $work/upset.gp

#-----------------------------------------------------------------------
# Read access at ss_hot
#-----------------------------------------------------------------------

set reads [meas::read_words benches/read_reads.txt]
set slow  [figure read ss_hot access_read]
set bit   [figure read ss_hot access_bit]
if {$slow < 0 || $slow >= [llength $reads]} {fail "read $slow is not in benches/read_reads.txt"}
lassign [lindex $reads $slow] start end
set wave  [meas::load $work/read/spec/read/ss_hot/read.dat]
set times [meas::column $wave time]
set clock [meas::column $wave rclk]
set dout  [meas::column $wave rdata$bit]
set data  [open $work/read.dat w]
for {set i 0} {$i < [llength $times]} {incr i} {
    set t [lindex $times $i]
    if {$t < $start || $t > $end} continue
    puts $data [format "%.4f %s %s" [expr {$t * 1e9}] [lindex $clock $i] [lindex $dout $i]]
}
close $data

set script [open $work/read.gp w]
puts $script "set terminal png size 640,360 font ',10' noenhanced
set output 'doc/read_access_ss_hot.png'
set title 'Slowest read at ss_hot, RCLK to RDATA$bit [format %.3f $access] ns, extracted cell'
set xlabel 'time (ns)'
set ylabel 'voltage (V)'
set key bottom right
plot '$work/read.dat' using 1:2 with lines lw 1.5 title 'RCLK', \\
     '' using 1:3 with lines lw 1.5 title 'RDATA$bit'"
close $script
run gnuplot $work/read.gp

puts "plots: doc/recovery_by_corner.png doc/worst_upset_ss_hot.png doc/read_access_ss_hot.png, record $record"
