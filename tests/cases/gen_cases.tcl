#-----------------------------------------------------------------------
# gen_cases.tcl : writes the waveform cases of the unit tests
#-----------------------------------------------------------------------

# Every file in tests/cases comes from here except ngspice_divider.sp and
# its ngspice output ngspice_divider.txt. Waveforms are piecewise linear
# with a sample at every corner, so interpolated answers are exact.

set dir [expr {[llength $argv] ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]
file mkdir $dir

proc put {name text} {
    set f [open [file join $::dir $name] w]
    puts -nonewline $f $text
    close $f
}

# Value of a PWL list {t v t v ...} at t; constant outside its ends.
proc pwl {pts t} {
    if {$t <= [lindex $pts 0]} {return [lindex $pts 1]}
    foreach {ta va} $pts {
        if {[info exists tp] && $t <= $ta} {
            return [expr {$vp + ($va - $vp) * ($t - $tp) / ($ta - $tp)}]
        }
        set tp $ta
        set vp $va
    }
    return $vp
}

# Write a wrdata-style file: columns {name pwl ...}, times in ns, volts.
proc wave {name columns} {
    set times {}
    foreach {col pts} $columns {foreach {t v} $pts {lappend times $t}}
    set text [format " %-15s" time]
    foreach {col pts} $columns {append text [format " %-15s" $col]}
    append text \n
    foreach t [lsort -real -unique $times] {
        append text [format " %-15s" [format %.8e [expr {$t * 1e-9}]]]
        foreach {col pts} $columns {
            append text [format " %-15s" [format %.8e [pwl $pts $t]]]
        }
        append text \n
    }
    put $name $text
}

# ---- basic.txt: crossings. a: 0.6 V rise at 0.75 ns, fall at 2.5 ns,
# rise at 4.25 ns; n1 touches 0.6 at 1 ns and 2 ns without crossing,
# then holds 0.6 from 3 to 3.5 ns and crosses down (fall at 3 ns).
wave basic.txt {
    v(a)              {0 0  1 0.8  2 1.2  3 0  4 0  4.5 1.2  5 1.2}
    v(xdut.xcell.n1)  {0 0  1 0.6  1.5 0  2 0.6  2.5 1.2  3 0.6  3.5 0.6  4 0  5 0}
}

# ---- strike.txt: DSRL nodes, VDD 1.2 (band 1.08 / 0.12, half 0.6).
# 0-9 ns stored 1, 9.2-19 ns stored 0, 19.2-30 ns stored 1.
#  n3_n5_a1 [1,4]:  n3 back in band 1.68 (half 1.60), n5 1.48 (1.40),
#                   x3 dips to 0.9, back in band 1.28 -> recovery 0.68 (n3),
#                   restore 0.60.
#  race_a1  [5,8]:  n7 rises through 0.6 at 5.7 -> chain 0.70, margin +0.10.
#  n3_n5_a0 [11,14]: n3 band 11.38 (half 11.30), n5 band 11.96 (11.80)
#                   -> recovery 0.96 (n5), restore 0.80.
#  race_a0  [15,18]: n7 falls through 0.6 at 15.4 -> chain 0.40, margin -0.40.
#  n2_a0 [18,18.9]: n2 to 0.3, back in band 18.28 -> 0.28; n6 stays in band.
#  n7_a1_miss [21,23]: n7 up until 24 -> missed; n1 back in band 21.26.
#  25-28 ns: nothing moves (race probe that does not work).
set H1 {0 1.2  9.0 1.2  9.2 0  19.0 0  19.2 1.2}
set L1 {0 0  9.0 0  9.2 1.2  19.0 1.2  19.2 0}
wave strike.txt [list \
    v(xdut.n1) {0 0  9.0 0  9.2 1.2  19.0 1.2  19.2 0  21.0 0  21.1 0.6  21.3 0  30 0} \
    v(xdut.n2) {0 1.2  9.0 1.2  9.2 0  18.0 0  18.1 0.3  18.4 0  19.0 0  19.2 1.2  30 1.2} \
    v(xdut.n3) {0 0  1.0 0  1.05 1.2  1.5 1.2  1.7 0  9.0 0  9.2 1.2
                11.0 1.2  11.05 0  11.2 0  11.4 1.2  19.0 1.2  19.2 0  30 0} \
    v(xdut.n4) "$H1 30 1.2" \
    v(xdut.n5) {0 0  1.0 0  1.05 1.2  1.3 1.2  1.5 0  9.0 0  9.2 1.2
                11.0 1.2  11.05 0  11.6 0  12.0 1.2  19.0 1.2  19.2 0  30 0} \
    v(xdut.n6) {0 1.2  9.0 1.2  9.2 0  18.0 0  18.2 0.1  18.3 0  19.0 0  19.2 1.2  30 1.2} \
    v(xdut.n7) {0 0  5.5 0  5.9 1.2  7.0 1.2  7.2 0  9.0 0  9.2 1.2  15.3 1.2  15.5 0
                16.0 0  16.2 1.2  19.0 1.2  19.2 0  21.0 0  21.1 1.2  24.0 1.2  24.2 0  30 0} \
    v(xdut.x3) {0 1.2  1.0 1.2  1.1 0.9  1.4 1.2  9.0 1.2  9.2 0  19.0 0  19.2 1.2  30 1.2} \
    v(xdut.x5) "$H1 30 1.2"]

set hdr "# name t0 t1 stored kind partner\n"
put strike_worst_first.cases "$hdr[join {
    {n3_n5_a0 11e-9 14e-9 0 strike -}
    {race_a0 15e-9 18e-9 0 race n3_n5_a0}
    {n3_n5_a1 1e-9 4e-9 1 strike -   # recovery 0.68 ns}
    {race_a1 5e-9 8e-9 1 race n3_n5_a1}
    {n2_a0 18e-9 18.9e-9 0 strike -}
} \n]\n"
put strike_worst_last.cases "$hdr[join {
    {n2_a0 18e-9 18.9e-9 0 strike -}
    {race_a1 5e-9 8e-9 1 race n3_n5_a1}
    {n3_n5_a1 1e-9 4e-9 1 strike -}
    {race_a0 15e-9 18e-9 0 race n3_n5_a0}
    {n3_n5_a0 11e-9 14e-9 0 strike -}
} \n]\n"
put strike_miss.cases "$hdr[join {
    {n3_n5_a1 1e-9 4e-9 1 strike -}
    {n7_a1_miss 21e-9 23e-9 1 strike -}
    {n2_a0 18e-9 18.9e-9 0 strike -}
} \n]\n"
put strike_noprobe.cases "$hdr[join {
    {n3_n5_a1 1e-9 4e-9 1 strike -}
    {race_a1 25e-9 28e-9 1 race n3_n5_a1}
} \n]\n"
put strike_badpartner.cases "$hdr[join {
    {n3_n5_a1 1e-9 4e-9 1 strike -}
    {race_a1 5e-9 8e-9 1 race n3_n5_a2}
} \n]\n"
put strike_garbled.cases "$hdr[join {
    {n3_n5_a1 1e-9 4e-9 1 strike -}
    {n2_a0 18e-9 18.9x-9 0 strike -}
} \n]\n"

# ---- read.txt: rclk rises through 0.6 at 1.05, 10.05, 20.05, 30.05 ns.
#  read 0 [1,10] 0xA5: bit0 1.30, bit2 1.40, bit5 1.25, bit7 1.60 (rise)
#                      -> worst 0.55 bit 7 rise.
#  read 1 [10,20] 0x5A: every bit flips; bit2 falls at 10.70 -> 0.65 (worst
#                      overall), bit6 rises at 10.50, others <= 10.40.
#  read 2 [20,30]: nothing moves (holds 0x5A); 0x4A is a wrong read (bit 4).
#  read 3 [30,40] 0x5B: bit0 rises at 30.30; bit6 glitches to 0.4 V
#                      (below 0.6 from 32.075 to 32.125) -> access 2.075 rise.
proc edges {start pts} {concat [list 0 $start] $pts [list 40 [lindex $pts end]]}
wave read.txt [list \
    v(rclk) {0 0  1.0 0  1.1 1.2  5.0 1.2  5.1 0  10.0 0  10.1 1.2  15.0 1.2  15.1 0
             20.0 0  20.1 1.2  25.0 1.2  25.1 0  30.0 0  30.1 1.2  35.0 1.2  35.1 0  40 0} \
    v(xdut.rdata0) [edges 0 {1.2 0  1.4 1.2  10.2 1.2  10.4 0  30.2 0  30.4 1.2}] \
    v(xdut.rdata1) [edges 0 {10.2 0  10.4 1.2}] \
    v(xdut.rdata2) [edges 0 {1.3 0  1.5 1.2  10.6 1.2  10.8 0}] \
    v(xdut.rdata3) [edges 0 {10.2 0  10.3 1.2}] \
    v(xdut.rdata4) [edges 0 {10.3 0  10.5 1.2}] \
    v(xdut.rdata5) [edges 0 {1.2 0  1.3 1.2  10.2 1.2  10.3 0}] \
    v(xdut.rdata6) [edges 0 {10.4 0  10.6 1.2  32.0 1.2  32.1 0.4  32.2 1.2}] \
    v(xdut.rdata7) [edges 0 {1.5 0  1.7 1.2  10.2 1.2  10.4 0}]]

set hdr "# t_start t_end expected_hex\n"
put reads_ok.txt "${hdr}1e-9 10e-9 A5\n10e-9 20e-9 0x5a\n"
put reads_rev.txt "${hdr}10e-9 20e-9 5A\n1e-9 10e-9 a5\n"
put reads_wrong.txt "${hdr}1e-9 10e-9 A5\n10e-9 20e-9 5A\n20e-9 30e-9 4A\n"
put reads_glitch.txt "${hdr}1e-9 10e-9 A5\n10e-9 20e-9 5A\n30e-9 40e-9 5B\n"
put reads_garbled.txt "${hdr}1e-9 10e-9 A5\n10e-9 20e-9 5G\n"
put reads_masked.txt "${hdr}1e-9 10e-9 A5 FF\n10e-9 20e-9 5A\n20e-9 30e-9 4A EF\n"
put reads_onlywrong.txt "${hdr}20e-9 30e-9 4A 10\n1e-9 10e-9 A5 01\n"

# ---- loader failures
set hd " time            v(a)            v(xdut.n1)\n"
put empty.txt ""
put noheader.txt " 0.0e+00 0.0e+00 0.0e+00\n 1.0e-09 1.0e+00 5.0e-01\n"
put garbled.txt "$hd 0.0e+00 0.0e+00 0.0e+00\n 1.0e-09 1.0e+00 5.0e-0l\n 2.0e-09 1.0e+00 5.0e-01\n"
put shortrow.txt "$hd 0.0e+00 0.0e+00 0.0e+00\n 1.0e-09 1.0e+00\n 2.0e-09 1.0e+00 5.0e-01\n"
put nan.txt "$hd 0.0e+00 0.0e+00 0.0e+00\n 1.0e-09 nan 5.0e-01\n"
put inf.txt "$hd 0.0e+00 0.0e+00 0.0e+00\n 1.0e-09 1.0e+00 1.0e+999\n"
put nonmono.txt "$hd 0.0e+00 0.0e+00 0.0e+00\n 1.0e-09 1.0e+00 5.0e-01\n 1.0e-09 1.0e+00 5.0e-01\n"
put onerow.txt "$hd 0.0e+00 0.0e+00 0.0e+00\n"
put headeronly.txt $hd
put dupname.txt " time v(xa.n1) v(xb.N1)\n 0 0 0\n 1e-9 1 1\n"

# ---- write.txt: a write of 1 then of 0, VDD 1.2. The wordline crosses
# 0.6 V rising at 1.1 and 6.1 ns. Nodes that take a and nodes that take
# not a reach their bands at 1.46 and 6.28 ns; n7 is slower and reaches
# its band at 1.92 ns (settle 0.82 ns) and 6.47 ns (settle 0.37 ns).
set rise_a   {0 0  1.1 0  1.5 1.2  6.1 1.2  6.3 0  12 0}
set fall_a   {0 1.2  1.1 1.2  1.5 0  6.1 0  6.3 1.2  12 1.2}
wave write.txt [list \
    v(xh.xmacro.wwl15) {0 0  1.0 0  1.2 1.2  4.0 1.2  4.2 0  6.0 0  6.2 1.2  9.0 1.2  9.2 0  12 0} \
    v(xc15_7.n1) $fall_a  v(xc15_7.n2) $rise_a  v(xc15_7.n3) $fall_a \
    v(xc15_7.n4) $rise_a  v(xc15_7.n5) $fall_a  v(xc15_7.n6) $rise_a \
    v(xc15_7.n7) {0 1.2  1.2 1.2  2.0 0  6.2 0  6.5 1.2  12 1.2} \
    v(xc15_7.x3) $rise_a  v(xc15_7.x5) $rise_a]

# ---- neighbour_ok.txt holds a 1 throughout; in neighbour_bad.txt n2
# dips to 0.9 V at 7.1 ns.
set high {0 1.2  12 1.2}
set low  {0 0  12 0}
wave neighbour_ok.txt [list v(xc14_7.n1) $low v(xc14_7.n2) $high v(xc14_7.n3) $low \
    v(xc14_7.n4) $high v(xc14_7.n5) $low v(xc14_7.n6) $high v(xc14_7.n7) $low \
    v(xc14_7.x3) $high v(xc14_7.x5) $high]
wave neighbour_bad.txt [list v(xc14_7.n1) $low v(xc14_7.n2) {0 1.2  7.0 1.2  7.1 0.9  7.3 1.2  12 1.2} \
    v(xc14_7.n3) $low v(xc14_7.n4) $high v(xc14_7.n5) $low v(xc14_7.n6) $high \
    v(xc14_7.n7) $low v(xc14_7.x3) $high v(xc14_7.x5) $high]

set hdr "# name kind t_from t_to stored\n"
put write_ok.cases "${hdr}write0 settle 0 5e-9 1\nwrite1 settle 5e-9 12e-9 0\nneighbour keep 0 12e-9 1\n"
put write_rev.cases "${hdr}neighbour keep 0 12e-9 1\nwrite1 settle 5e-9 12e-9 0\nwrite0 settle 0 5e-9 1\n"
put write_norise.cases "${hdr}late settle 9.5e-9 12e-9 0\n"
put write_garbled.cases "${hdr}write0 settle 0 5e-9 1\nwrite1 hold 5e-9 12e-9 0\n"

# ---- spread_*.log: race_margin_ps 1, 2 and 4 in three sample logs
# (mean 2.333, sigma 1.528); a later line of a file wins.
put spread_a.log "race_margin_ps = 9\nrecovery_ns = 0.5\nrace_margin_ps = 1\n"
put spread_b.log "race_margin_ps = 2\n"
put spread_c.log "race_margin_a0_ps = 7\nrace_margin_ps = 4.0\n"
put spread_garbled.log "race_margin_ps = 4.0x\n"

# ---- collision_*.txt: six reads of a word with two writes, VDD 1.2.
# RCLK rises through 0.6 V at 1.05, 7.05, ..., 31.05 ns; each read is
# sampled 5.9 ns after its source edge (6.9, 12.9, ..., 36.9 ns) and
# again at its rise + 3.5 ns for late bits.
#  writes: WCLK at 7.55 and 24.80 ns (0.50 and -0.25 ns from the
#          colliding rises at 7.05 and 25.05); WWL15 8.05-10.55 ns (1.0
#          to 3.5) and 25.55-28.05 ns (0.5 to 3.0); RWL15 0.5 to 4.5 ns
#          after each rise.
#  A: reads 00, 0F (bit 0 late, after 10.55 ns), FF, FF, X1 (bit 7 at
#     0.6 V, mixed 1 against FF to 00), 00.
#  B: reads 00, XE (bit 7 at 0.6 V, mixed 1), FF, FF, F0 (bit 3 late,
#     mixed 4), 00: the worst class and the worst mix swap episodes.
proc steps {start changes} {
    set pts [list 0 $start]
    set now $start
    foreach {t level} $changes {
        lappend pts $t $now [expr {$t + 0.1}] $level
        set now $level
    }
    lappend pts 37.5 $now
    return $pts
}
set rclk {}
set rwl {0 0}
foreach rise {1 7 13 19 25 31} {
    lappend rclk $rise 1.2 [expr {$rise + 4}] 0
    lappend rwl [expr {$rise + 0.45}] 0 [expr {$rise + 0.65}] 1.2 \
        [expr {$rise + 4.45}] 1.2 [expr {$rise + 4.65}] 0
}
lappend rwl 37.5 0
set wclk2 {7.5 1.2 10.5 0 24.75 1.2 27.75 0}
set wwl   [steps 0 {8.0 1.2 10.5 0 25.5 1.2 28.0 0}]
set hi 1.2
set bits_a [list \
    [steps 0 {10.8 1.2 31.5 0}] \
    [steps 0 {7.5 1.2 25.5 0}] [steps 0 {7.5 1.2 25.5 0}] [steps 0 {7.5 1.2 25.5 0}] \
    [steps 0 {13.5 1.2 25.5 0}] [steps 0 {13.5 1.2 25.5 0}] [steps 0 {13.5 1.2 25.5 0}] \
    [steps 0 {13.5 1.2 25.5 0.6 31.5 0}]]
set bits_b [list \
    [steps 0 {13.5 1.2 25.5 0}] \
    [steps 0 {7.5 1.2 25.5 0}] [steps 0 {7.5 1.2 25.5 0}] [steps 0 {7.5 1.2 29.0 0}] \
    [steps 0 {7.5 1.2 31.5 0}] [steps 0 {7.5 1.2 31.5 0}] [steps 0 {7.5 1.2 31.5 0}] \
    [steps 0 {7.5 0.6 13.5 1.2 31.5 0}]]
proc collision_wave {name wclk bits} {
    set columns [list v(xh.wclk) [steps 0 $wclk] v(xh.xmacro.wwl15) $::wwl \
        v(xh.xmacro.rwl15) $::rwl v(xh.rclk) [steps 0 $::rclk]]
    foreach pts $bits index {0 1 2 3 4 5 6 7} {
        lappend columns v(rdata$index) $pts
    }
    wave $name $columns
}
collision_wave collision_a.txt $wclk2 $bits_a
collision_wave collision_b.txt $wclk2 $bits_b
collision_wave collision_onewrite.txt [lrange $wclk2 0 3] $bits_a

set hdr "# episode role t_start t_sample old new\n"
proc collision_reads {up down} {
    lassign $up up_old up_new
    lassign $down down_old down_new
    set lines {}
    foreach {episode role start sample old new} [list \
        up before 0.9e-9 6.9e-9 $up_old $up_new  up collide 6.9e-9 12.9e-9 $up_old $up_new \
        up after1 12.9e-9 18.9e-9 $up_old $up_new  down before 18.9e-9 24.9e-9 $down_old $down_new \
        down collide 24.9e-9 30.9e-9 $down_old $down_new  down after1 30.9e-9 36.9e-9 $down_old $down_new] {
        lappend lines "$episode $role $start $sample $old $new"
    }
    return "[join $lines \n]\n"
}
put collision_reads.txt "$hdr[collision_reads {00 FF} {FF 00}]"
put collision_foreign.txt "$hdr[collision_reads {0F F0} {55 AA}]"
put collision_garbled.txt "$hdr[collision_reads {00 FF} {FF G0}]"
put collision_steady.txt "$hdr[collision_reads {00 0F} {FF 00}]"
put collision_nocollide.txt "$hdr[string map {{down collide} {down middle}} [collision_reads {00 FF} {FF 00}]]"

# ---- sweep.txt: six reads of a struck-read sweep, VDD 1.2. RCLK rises
# through 0.6 V at 1.05, 11.05, ..., 51.05 ns and RWL 1.05 ns after it;
# KEEP_OFF reaches 1.08 V at 3.45 ns (release 2.40 ns, read 0 only).
#  unstruck_a0:  RDATA falls through 0.6 at 3.3   -> settle 2.25
#  unstruck_a1:  rises at 12.2                    -> 1.15
#  n1_t1000_a0:  down at 23.6                    -> 2.55
#  n1_t2500_a0:  up at 31.2, down at 34.6         -> 3.55, wrong at 3.5
#  n1_t1000_a1:  up at 41.2, glitch 43.1 to 44.1  -> 3.05
#  n1_t2500_a1:  down at 54.7 for good          -> never settles
set rclk {0 0}
set rwl  {0 0}
foreach rise {1 11 21 31 41 51} {
    lappend rclk $rise 0 [expr {$rise + 0.1}] 1.2 [expr {$rise + 4.0}] 1.2 [expr {$rise + 4.1}] 0
    lappend rwl [expr {$rise + 1.05}] 0 [expr {$rise + 1.15}] 1.2 [expr {$rise + 4.0}] 1.2 \
        [expr {$rise + 4.1}] 0
}
lappend rclk 61 0
lappend rwl 61 0
# sweep_norelease.txt: KEEP_OFF stops at 1.0 V; sweep_nokeeper.txt has none.
set rdata {0 1.2  3.2 1.2  3.4 0  12.1 0  12.3 1.2  23.5 1.2  23.7 0  31.1 0  31.3 1.2
           34.5 1.2  34.7 0  41.1 0  41.3 1.2  43.0 1.2  43.2 0  44.0 0  44.2 1.2
           54.6 1.2  54.8 0  61 0}
wave sweep.txt [list v(rclk) $rclk v(rdata0) $rdata v(rwl) $rwl \
    v(xsense.keep_off) {0 0  3.0 0  3.5 1.2  6.0 1.2  6.1 0  61 0}]
wave sweep_norelease.txt [list v(rclk) $rclk v(rdata0) $rdata v(rwl) $rwl \
    v(xsense.keep_off) {0 0  3.0 0  3.5 1.0  6.0 1.0  6.1 0  61 0}]
wave sweep_nokeeper.txt [list v(rclk) $rclk v(rdata0) $rdata v(rwl) $rwl]

set hdr "# t_start t_end expected mask case\n"
set sweep_reads {
    {0.95e-9 11e-9 00 01 unstruck_a0}
    {10.95e-9 21e-9 01 01 unstruck_a1}
    {20.95e-9 31e-9 00 01 n1_t1000_a0}
    {30.95e-9 41e-9 00 01 n1_t2500_a0}
    {40.95e-9 51e-9 01 01 n1_t1000_a1}
    {50.95e-9 61e-9 01 01 n1_t2500_a1}
}
put sweep_reads.txt "$hdr[join $sweep_reads \n]\n"
put sweep_rev_reads.txt "$hdr[join [lreverse $sweep_reads] \n]\n"
put sweep_settled_reads.txt "$hdr[join [lrange $sweep_reads 0 4] \n]\n"
put sweep_settled_rev_reads.txt "$hdr[join [lreverse [lrange $sweep_reads 0 4]] \n]\n"
put sweep_short_reads.txt "$hdr[join [lmap i {0 1 2 4} {lindex $sweep_reads $i}] \n]\n"
put sweep_nounstruck_reads.txt "$hdr[join [lrange $sweep_reads 0 0] \n]\n[join [lrange $sweep_reads 2 end] \n]\n"
put sweep_garbled_reads.txt "$hdr[string map {n1_t2500_a0 n1_x2500_a0} [join $sweep_reads \n]]\n"

# sweep_count_reads.txt, valid time 3.0 ns: instant 1.0 has two late
# reads that settle (3.55 and 3.05), instant 2.5 one that never does.
set count_reads {
    {0.95e-9 11e-9 00 01 unstruck_a0}
    {10.95e-9 21e-9 01 01 unstruck_a1}
    {20.95e-9 31e-9 00 01 n1_t2500_a0}
    {30.95e-9 41e-9 00 01 n1_t1000_a0}
    {40.95e-9 51e-9 01 01 n1_t1000_a1}
    {50.95e-9 61e-9 01 01 n1_t2500_a1}
}
put sweep_count_reads.txt "$hdr[join $count_reads \n]\n"
put sweep_count_rev_reads.txt "$hdr[join [lreverse $count_reads] \n]\n"
