#-----------------------------------------------------------------------
# strike_gen.tcl : writes the DSRL strike decks and their case files
#-----------------------------------------------------------------------

# An optional argument names another root to write into, for checks.
set here [file dirname [file normalize [info script]]]
if {$argc} {
    set here [file join [lindex $argv 0] benches]
    file mkdir $here
}

#-----------------------------------------------------------------------
# Timing
#-----------------------------------------------------------------------
# All times in ns. A case strikes at its t0; its window runs to t0 + window.
set edge       0.1     ;# input PWL edges
set write_len  3.5     ;# bitline setup 0.5, WWL high 2.0, then 1.0
set wl_delay   0.5     ;# bitlines to WWL rise
set wl_width   2.0
set bl_release 0.5     ;# WWL fall to bitlines at the opposite data
set first_hit  1.5     ;# WWL fall to the first strike
set spacing    2.5     ;# strike to strike
set window     2.4     ;# recovery window of a case (at least 2 ns)
set probe_len  1.0     ;# race probe hold time
set probe_win  2.4
set probe_gap  2.5     ;# race probe to the next write

# Probe current, pulled from (stored 0) or pushed into (stored 1) n3 and
# n5. It overpowers the widest restoring stack at every corner.
set probe_amps 0.4e-3

set nodes {n1 n2 n3 n4 n5 n6 n7 x3 x5}

# Inner stack nodes of the C-elements on the slow chains: beside the
# clock devices (pu1, pd1) and between the data devices (pu2, pd2).
set stack_nodes {}
foreach element {ce2 ce3 ce5 ce7} {
    foreach inner {pu1 pu2 pd2 pd1} {lappend stack_nodes x$element.$inner}
}

# Level of NODE when the cell stores A. An inner stack node takes its
# output's level, so that its strike drives the output toward the wrong
# value through whichever series device conducts.
proc level {node a} {
    if {[regexp {^xce(\d)\.} $node -> k]} {set node n$k}
    if {$node in {n2 n4 n6 x3 x5}} {return $a}
    return [expr {!$a}]
}

# Case-name form of a node: xce2.pu1 becomes ce2_pu1.
proc short {node} {
    return [string map {xce ce . _} $node]
}

#-----------------------------------------------------------------------
# Schedule
#-----------------------------------------------------------------------
# w0 (from the power-up state), w1 and w0 (both timed), strikes on a
# stored 0, race probe (inverts the cell to 1), w1, strikes on a stored
# 1, race probe. A bench without the probe leaves it out.
# a stored 0.
proc clear {} {
    global t writes cases hits probes
    set t      0.5
    set writes {}      ;# {t_bitlines value timed}
    set cases  {}      ;# {name t0 t1 stored kind partner}
    set hits   {}      ;# {name node t0 stored}
    set probes {}      ;# {t0 stored}
}

proc add_write {value timed} {
    global t writes write_len
    lappend writes [list $t $value $timed]
    set t [expr {$t + $write_len}]
}

set tail [expr {$write_len - $wl_delay - $wl_width}]
# Strikes on every group of nodes in TARGETS, then the race probe.
proc strike_block {a targets race} {
    global t cases hits probes spacing window probe_win probe_gap first_hit tail
    set t [expr {$t - $tail + $first_hit}]
    foreach tg $targets {
        set name "[join [lmap n $tg {short $n}] _]_a$a"
        lappend cases [list $name $t [expr {$t + $window}] $a strike -]
        foreach n $tg {lappend hits [list $name $n $t $a]}
        set t [expr {$t + $spacing}]
    }
    if {$race} {
        lappend cases [list race_a$a $t [expr {$t + $probe_win}] $a race n3_n5_a$a]
        lappend probes [list $t $a]
        set t [expr {$t + $probe_gap}]
    }
}

proc schedule {targets race} {
    global t tstop
    clear
    add_write 0 0
    add_write 1 1
    add_write 0 1
    strike_block 0 $targets $race
    add_write 1 0
    strike_block 1 $targets $race
    set tstop [expr {$t + 0.5}]
}

proc pwl {points invert} {
    set out {}
    foreach {tp v} $points {
        if {$invert} {set v [expr {!$v}]}
        lappend out [format "%.4fn %s" $tp [expr {$v ? "{vdd}" : "0"}]]
    }
    set text "PWL("
    set line ""
    foreach p $out {
        if {[string length $line] > 60} {
            append text $line "\n+ "
            set line ""
        }
        append line "$p "
    }
    return "$text[string trimright $line])"
}

# Strike source pins: a node at 1 is pulled to VSS, a node at 0 is
# pushed from VDD.
proc pins {node a} {
    if {[level $node $a]} {return "xdut.$node 0"}
    return "vdd xdut.$node"
}

#-----------------------------------------------------------------------
# Bench writer
#-----------------------------------------------------------------------
# Writes benches/BENCH.sp and benches/BENCH_cases.txt from the schedule
# last built; ABOUT holds the deck's description lines.
proc write_bench {bench about} {
    global here writes cases hits probes tstop nodes
    global wl_delay wl_width bl_release edge probe_len probe_amps

    # input waveforms, PWL points {t v} with v in units of vdd
    set pw_wwl {0 0}
    set pw_wbl {0 0}
    set bl 0
    foreach w $writes {
        lassign $w tb value timed
        set tr [expr {$tb + $wl_delay}]
        set tf [expr {$tr + $wl_width}]
        set tx [expr {$tf + $bl_release}]
        lappend pw_wbl $tb $bl [expr {$tb + $edge}] $value \
            $tx $value [expr {$tx + $edge}] [expr {!$value}]
        set bl [expr {!$value}]
        lappend pw_wwl $tr 0 [expr {$tr + $edge}] 1 $tf 1 [expr {$tf + $edge}] 0
    }

    set ruler [string repeat - 71]
    set d {}
    lappend d "*$ruler" \
        "* $bench.sp : [lindex $about 0]" \
        "*$ruler" \
        "* Generated by benches/strike_gen.tcl with benches/${bench}_cases.txt;" \
        "* edit the generator, not this file." \
        {*}[lmap line [lrange $about 1 end] {string cat "* " $line}] \
        "" \
        ".lib \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" \
        ".lib \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ" \
        ".include \$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
        ".include ../build/netlist/dsrl_bit.spice" \
        ".include strike_charge.sp" \
        ".param vdd = 1.2" \
        ".options method=gear reltol=1e-4" \
        "" \
        "*$ruler" \
        "* Supply and inputs" \
        "*$ruler" \
        "Vdd     vdd     0 {vdd}" \
        "Vrbl    rbl_in  0 {vdd}" \
        "Vrwl    rwl_in  0 0" \
        "" \
        "Vwwl    wwl_in  0 [pwl $pw_wwl 0]" \
        "Vwwlb   wwlb_in 0 [pwl $pw_wwl 1]" \
        "Vwbl    wbl_in  0 [pwl $pw_wbl 0]" \
        "Vwblb   wblb_in 0 [pwl $pw_wbl 1]" \
        "" \
        "* input buffers (kit cells)" \
        "Xbwwl   wwl     wwl_in  vdd 0 sg13g2_buf_2" \
        "Xbwwlb  wwlb    wwlb_in vdd 0 sg13g2_buf_2" \
        "Xbwbl   wbl     wbl_in  vdd 0 sg13g2_buf_2" \
        "Xbwblb  wblb    wblb_in vdd 0 sg13g2_buf_2" \
        "Xbrwl   rwl     rwl_in  vdd 0 sg13g2_buf_2" \
        "Xbrbl   rbl     rbl_in  vdd 0 sg13g2_buf_2" \
        "" \
        "*$ruler" \
        "* Cell" \
        "*$ruler" \
        "Xdut wwl wwlb wbl wblb rwl rbl vdd 0 dsrl_bit" \
        "" \
        "*$ruler" \
        "* Wire estimate" \
        "*$ruler" \
        "* cwire on each logic node, on top of the extracted cell's own wire:" \
        "* 0 in sign-off, 1 fF for the schematic in make sizing-sweep. The" \
        "* kit's parasitic capacitor follows the cap corner." \
        ".param cwire = 0"
    foreach n $nodes {
        lappend d [format "%-16s %-14s cparasitic c={cwire}" Xwire_$n "xdut.$n 0"]
    }
    lappend d "" \
        "*$ruler" \
        "* Strikes" \
        "*$ruler" \
        "* EXP(0 ipk td 0.1p td 3p) carries ipk * 2.9 ps; a node at 1 is pulled" \
        "* to VSS, a node at 0 is pushed from VDD." \
        ".param ipk = {qstrike / 2.9e-12}"
    foreach h $hits {
        lassign $h name node t0 a
        set td [format "%.4fn" $t0]
        lappend d [format "%-16s %-14s EXP(0 {ipk} %s 0.1p %s 3p)" \
            I_${name}_[short $node] [pins $node $a] $td $td]
    }

    # step control points at every strike onset
    set brk {}
    set lv 0
    foreach cs $cases {
        lassign $cs name t0
        foreach dt {0 0.0001 0.0005 0.002 0.006 0.015} {
            lappend brk [format "%.4fp %s" [expr {($t0 + $dt) * 1000.0}] [expr {$lv ? "1m" : "0"}]]
            set lv [expr {!$lv}]
        }
    }
    set text "Vbreak  break   0 PWL("
    set line ""
    foreach p $brk {
        if {[string length $line] > 60} {
            append text $line "\n+ "
            set line ""
        }
        append line "$p "
    }
    lappend d "" \
        "*$ruler" \
        "* Step control" \
        "*$ruler" \
        "* ngspice sets no breakpoint at an EXP onset, so a long time step can" \
        "* skip part of a 3 ps strike; the corners of this dummy PWL force short" \
        "* steps at every strike." \
        "$text[string trimright $line])" \
        "Rbreak  break   0 1k"

    if {[llength $probes]} {
        lappend d "" \
            "*$ruler" \
            "* Race probes" \
            "*$ruler" \
            "* n3 and n5 held at the wrong level for [format %.1f $probe_len] ns, so that x3/x5 and CE7" \
            "* run unopposed; the cell ends inverted."
        foreach p $probes {
            lassign $p t0 a
            set ta [format "%.4fn" $t0]
            set tb [format "%.5fn" [expr {$t0 + 0.0001}]]
            set tc [format "%.4fn" [expr {$t0 + $probe_len}]]
            set te [format "%.4fn" [expr {$t0 + $probe_len + 0.01}]]
            foreach node {n3 n5} {
                lappend d [format "%-16s %-14s PWL(0 0 %s 0 %s %g %s %g %s 0)" \
                    I_race_a${a}_$node [pins $node $a] $ta $tb $probe_amps $tc $probe_amps $te]
            }
        }
    }

    # timed writes: WWL rise (vdd/2 at the cell) to the last node into its band
    set meas {}
    foreach w $writes {
        lassign $w tb value timed
        if {!$timed} continue
        set from [format "%.4fn" $tb]
        set to   [format "%.4fn" [expr {$tb + $wl_delay + $wl_width - 0.05}]]
        lappend meas "" "* write of $value" \
            "let t_wl = -1" \
            "meas tran t_wl when v(wwl)=\$&half rise=1 from=$from to=$to" \
            "if t_wl < 0" "  set failed = 1" "end"
        foreach n $nodes {
            set th [expr {[level $n $value] ? "\$&high" : "\$&low"}]
            lappend meas "let t_$n = -1" \
                "meas tran t_$n when v(xdut.$n)=$th cross=last from=$from to=$to" \
                "if t_$n < 0" "  set failed = 1" "end" \
                "if t_$n - t_wl > write_$value" "  let write_$value = t_$n - t_wl" "end"
        }
    }

    set probes_v [lmap n $nodes {string cat "v(xdut.$n)"}]
    lappend d "" \
        "*$ruler" \
        "* Run" \
        "*$ruler" \
        ".control" \
        "set num_threads=1" \
        "save $probes_v v(wwl) v(vdd)" \
        [format "tran 10p %.4fn" $tstop] \
        "set failed = 0" \
        "let half = 0.5 * v(vdd)\[0\]" \
        "let high = 0.9 * v(vdd)\[0\]" \
        "let low  = 0.1 * v(vdd)\[0\]" \
        "let write_0 = 0" \
        "let write_1 = 0" \
        {*}$meas \
        "" \
        "* waveform for meas/strike_report.tcl, 15 digits because a step at a" \
        "* breakpoint can be finer than the default print" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "set numdgt=15" \
        "wrdata $bench.dat $probes_v" \
        "" \
        "if \$failed = 1" \
        "  echo \"$bench: a write measurement found nothing\"" \
        "  quit 1" \
        "end" \
        "let write_ns = 1e9 * write_0" \
        "if write_1 > write_0" \
        "  let write_ns = 1e9 * write_1" \
        "end" \
        "print write_ns" \
        "quit 0" \
        ".endc" \
        "" \
        ".end"

    set f [open [file join $here $bench.sp] w]
    puts $f [join $d \n]
    close $f

    # case file
    set c {}
    lappend c "#$ruler" \
        "# ${bench}_cases.txt : case windows of benches/$bench.sp" \
        "#$ruler" \
        "# Generated by benches/strike_gen.tcl; edit the generator, not this file." \
        "# name t0 t1 stored kind partner (times in s)"
    foreach cs $cases {
        lassign $cs name t0 t1 a kind partner
        lappend c [format "%-12s %-12s %-12s %s %-6s %s" $name \
            [format %.4fe-9 $t0] [format %.4fe-9 $t1] $a $kind $partner]
    }
    set f [open [file join $here ${bench}_cases.txt] w]
    puts $f [join $c \n]
    close $f
}

#-----------------------------------------------------------------------
# Node strikes
#-----------------------------------------------------------------------
# Every node alone and every pair of nodes, then the race probe.
set targets {}
foreach n $nodes {lappend targets [list $n]}
for {set i 0} {$i < 9} {incr i} {
    for {set j [expr {$i + 1}]} {$j < 9} {incr j} {
        lappend targets [list [lindex $nodes $i] [lindex $nodes $j]]
    }
}
schedule $targets 1
write_bench strike {
    "single and double node strikes on the DSRL bit"
    "Writes the cell at 0 and 1 (both timed), then strikes every node and"
    "every pair of nodes with qstrike per node, with the bitlines at the"
    "opposite data. A race probe holds n3 and n5 wrong to time the chain"
    "x3/x5, CE7 to n7. meas/strike_report.tcl reads strike.dat."
}

#-----------------------------------------------------------------------
# Stack-node strikes
#-----------------------------------------------------------------------
# Each inner stack node paired with n7 and with n2 (recorded run, make
# stack-strikes).
set targets {}
foreach inner $stack_nodes {
    foreach partner {n7 n2} {lappend targets [list $inner $partner]}
}
schedule $targets 0
write_bench stack_strike {
    "inner stack nodes of CE2, CE3, CE5, CE7 struck with n7 or n2"
    "Writes the cell at 0 and 1 (both timed), then strikes each inner node"
    "of the four C-elements on the slow chains (beside the clock devices and"
    "between the data devices) together with n7 and with n2, qstrike per"
    "node. An inner node is struck toward the wrong level of its output."
    "meas/strike_report.tcl reads stack_strike.dat."
}
