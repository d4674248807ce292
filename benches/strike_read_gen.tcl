#-----------------------------------------------------------------------
# strike_read_gen.tcl : writes the struck-read bench and its sweep
#-----------------------------------------------------------------------

source [file join [file dirname [info script]] stimulus.tcl]
source [file join $root macro array_loads.tcl]

#-----------------------------------------------------------------------
# Timing (ns)
#-----------------------------------------------------------------------

# The wordline and precharge follow RCLK as the macro's enables do. RWL
# rises 1.4 ns after RCLK at every corner, the macro's slowest RCLK to
# RWL delay (1.39 ns at ss_hot in the model bench), so that no corner
# reads earlier than the macro does; PRE_N falls 0.4 ns after RCLK falls.
set period       6.0
set rclk_rise    1.0
set rclk_high    4.0
set rwl_delay    1.4
set precharge    0.4
set write_length 3.0

# Strike instants from RCLK rise, five cycles a case: before the read
# and before RCLK fall, just after RWL rise, in the evaluation, and the
# instants with the most wrong reads in make struck-read-sweep at ss_hot
# and at ss, 1.08 V, -40 C (runs/struck_read_sweep.txt).
set slots {
    before_read  1.1   before_fall 3.8
    rwl_rise     1.45
    evaluation   1.75
    worst_hot    2.1
    worst_cold   1.9
}
set cycle_slots {{before_read before_fall} {rwl_rise} {evaluation} {worst_hot} {worst_cold}}

set nodes {n1 n2 n3 n4 n5 n6 n7 x3 x5}

# Sweep of the strike instant for the cases that hold N1 (make
# struck-read-sweep), one strike a cycle, from one step before RWL rise.
# The keeper lets go (KEEP_OFF at 90% of VDD in a read of 0) about
# 1.5 ns after RWL rise, but a struck stored 1 can still turn RDATA
# until the latch closes, so the sweep runs on to the before_fall slot.
set sweep_cases {{n1} {n1 n2} {n1 n4}}
set sweep_from  1.35
set sweep_to    3.8
set sweep_step  0.05

# ---------------------------------------------------------------- helpers

# Levels that a stored value puts on each node.
proc node_level {node stored} {
    return [expr {$node in {n2 n4 n6 x3 x5} ? $stored : !$stored}]
}

# A strike pulls a node at 1 to ground and pushes a node at 0 from VDD.
proc strike {name node stored time} {
    set pins [expr {[node_level $node $stored] ? "xdut.$node 0" : "vdd xdut.$node"}]
    return [format "i%-22s %-14s exp(0 {ipeak} %s 0.1p %s 3p)" $name $pins [ns $time] [ns $time]]
}

proc cases {} {
    global nodes
    set list {}
    foreach node $nodes {
        lappend list [list $node]
    }
    for {set first 0} {$first < [llength $nodes]} {incr first} {
        for {set second [expr {$first + 1}]} {$second < [llength $nodes]} {incr second} {
            lappend list [list [lindex $nodes $first] [lindex $nodes $second]]
        }
    }
    return $list
}

#-----------------------------------------------------------------------
# Sequence
#-----------------------------------------------------------------------

# A fresh sequence: no cycle yet
proc start {} {
    global time sources instants windows signals
    set time     0.0
    set sources  {}
    set instants {}
    set windows  {}
    set signals  [dict create wwl {} wbl {} rclk {} rwl {} pre {}]
}

# Write STORED, then hold the bitlines at its opposite
proc write_cycle {stored} {
    global time signals write_length
    dict lappend signals wbl [list [expr {$time + 0.2}] $stored]
    dict lappend signals wwl [list [expr {$time + 1.0}] 1] [list [expr {$time + 1.0 + $write_length}] 0]
    dict lappend signals wbl [list [expr {$time + 1.5 + $write_length}] [expr {!$stored}]]
    set time [expr {$time + 2.0 + $write_length}]
}

# One read of STORED with the nodes of CASE struck at each {slot offset}
# of STRIKES; LABEL names its window.
proc read_cycle {stored case strikes label} {
    global time signals sources instants windows period rclk_rise rclk_high rwl_delay precharge
    set rise [expr {$time + $rclk_rise}]
    dict lappend signals rclk [list $rise 1] [list [expr {$rise + $rclk_high}] 0]
    dict lappend signals pre  [list $rise 1] [list [expr {$rise + $rclk_high + $precharge}] 0]
    dict lappend signals rwl  [list [expr {$rise + $rwl_delay}] 1] [list [expr {$rise + $rclk_high}] 0]
    foreach {slot offset} $strikes {
        set at [expr {$rise + $offset}]
        lappend instants $at
        foreach node $case {
            lappend sources [strike [join $case _]_${slot}_a${stored}_$node $node $stored $at]
        }
    }
    lappend windows [format "%.4e %.4e %02X 01 %s" [expr {($rise - 0.1) * 1e-9}] \
        [expr {($rise + $period) * 1e-9}] $stored $label]
    set time [expr {$time + $period}]
}

#-----------------------------------------------------------------------
# Deck
#-----------------------------------------------------------------------

# Deck NAME.sp with its TITLE, saving PROBES, and its windows NAME_reads.txt
proc write_deck {name title probes} {
    global nodes facing out time period sources instants signals windows
    set stop [expr {$time + $period}]
    set text "*-----------------------------------------------------------------------
* $name.sp : $title
*-----------------------------------------------------------------------
* Generated by benches/strike_read_gen.tcl; edit the generator, not this file.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/dsrl_bit.spice
.include ../build/netlist/read_sense.spice
.include ../build/netlist/output_latch.spice
.include strike_charge.sp

.param vdd=1.2
.param ipeak={qstrike / 2.9p}
vsupply vdd 0 {vdd}

* drivers
xdrive_wwl   wwl   wwl_in  vdd 0 sg13g2_buf_4
xdrive_wwlb  wwlb  wwl_in  vdd 0 sg13g2_inv_4
xdrive_wbl   wbl   wbl_in  vdd 0 sg13g2_buf_2
xdrive_wblb  wblb  wbl_in  vdd 0 sg13g2_inv_2
xdrive_rwl   rwl   rwl_in  vdd 0 sg13g2_buf_4
xdrive_pre   pre_n pre_in  vdd 0 sg13g2_buf_4
xdrive_rclk  rclk  rclk_in vdd 0 sg13g2_buf_4

* cell on its column
xdut  wwl wwlb wbl wblb rwl rbl vdd 0 dsrl_bit
xsense rbl pre_n so vdd 0 read_sense

* cwire on each logic node, on top of the extracted cell's own wire: 0 in
* sign-off, 1 fF for the schematic in make sizing-sweep
.param cwire=0
[join [lmap node $nodes {format "xwire_%-3s xdut.%-3s 0 cparasitic c={cwire}" $node $node}] \n]

* fifteen lumped cells of the column, as in benches/array_critical.sp;
* their unselected ports store 0 and leak against the keeper
[lumped xlbn  nmos wbl  0   0 0   15 $facing(wbl_n)]
[lumped xlbp  pmos wbl  vdd 0 vdd 15 $facing(wbl_p)]
[lumped xlbbn nmos wblb 0   0 0   15 $facing(wblb_n)]
[lumped xlbbp pmos wblb vdd 0 vdd 15 $facing(wblb_p)]
[lumped xleak nmos rbl  0   0 0   15 $facing(port)]

* their extracted line wire
[wire_add {WBL wbl WBLB wblb RBL rbl} 15; wire_cards 0]

* inverting output latch, open while RCLK is high, and its load
xlatch   so rclk rdata0 vdd 0 output_latch
xcapture capture rclk rdata0 vdd vdd 0 sg13g2_dfrbpq_1
xload    rdata0 0 cparasitic c=10f

* stimulus
"
    dict for {signal changes} $signals {
        append text [format "v%-6s %-8s 0 %s\n" $signal ${signal}_in [pwl 0 $changes]]
    }
    append text "\n* strikes\n[join $sources \n]\n"

    # ngspice sets no breakpoint at an EXP onset, so a long step could skip
    # part of a 3 ps strike; the corners of this dummy PWL force short steps.
    set points "0 0"
    set count 0
    foreach at [lsort -real -unique $instants] {
        if {[incr count] % 3 == 0} {append points "\n+"}
        append points [format " %.4fn 0 %.5fn 1 %.4fn 0" $at [expr {$at + 0.0001}] [expr {$at + 0.003}]]
    }
    append text "\n* step control\nvbreak break 0 pwl($points)\nrbreak break 0 1k\n"
    # 15 digits, since a step at a breakpoint can be finer than the default print
    append text "
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save $probes
tran 50p [ns $stop]
wrdata $name.dat $probes
.endc

.end
"

    set file [open [file join $out benches $name.sp] w]
    puts -nonewline $file $text
    close $file

    set file [open [file join $out benches ${name}_reads.txt] w]
    puts $file "# t_start t_end expected mask case (generated by benches/strike_read_gen.tcl)"
    puts $file [join $windows \n]
    close $file
}

#-----------------------------------------------------------------------
# Sign-off bench
#-----------------------------------------------------------------------

start
foreach stored {0 1} {
    write_cycle $stored
    foreach case [cases] {
        foreach group $cycle_slots {
            set strikes {}
            foreach slot $group {lappend strikes $slot [dict get $slots $slot]}
            read_cycle $stored $case $strikes [join $case _]_[join $group +]_a$stored
        }
    }
}
write_deck strike_read "struck cell read continuously through its sense" "v(rclk) v(rdata0)"

#-----------------------------------------------------------------------
# Sweep of the strike instant
#-----------------------------------------------------------------------

# An unstruck read of each value first: its RWL rise and keeper release
# (KEEP_OFF rise) show that the swept instants span the evaluation.
set steps [expr {round(($sweep_to - $sweep_from) / $sweep_step)}]
start
foreach stored {0 1} {
    write_cycle $stored
    read_cycle $stored {} {} unstruck_a$stored
    foreach case $sweep_cases {
        for {set step 0} {$step <= $steps} {incr step} {
            set offset [expr {$sweep_from + $step * $sweep_step}]
            set slot   [format t%04d [expr {round($offset * 1000)}]]
            read_cycle $stored $case [list $slot $offset] [join $case _]_${slot}_a$stored
        }
    }
}
write_deck strike_read_sweep "struck reads swept through the evaluation" \
    "v(rclk) v(rdata0) v(rwl) v(xsense.keep_off)"
