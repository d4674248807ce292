#-----------------------------------------------------------------------
# macro_gen.tcl : writes the macro benches and their read files
#-----------------------------------------------------------------------

source [file join [file dirname [info script]] stimulus.tcl]

#-----------------------------------------------------------------------
# Cycle timing (ns)
#-----------------------------------------------------------------------

# RCLK runs at its minimum high and low times, 4.0 and 2.0 ns.
set period      6.0
set rclk_rise   1.0
set rclk_high   4.0
set wclk_rise   1.5
set wclk_high   3.0
set write_setup 2.5
set read_setup  1.5
set hold_time   0.4
set valid       3.5

# Leaf netlists that the decks include
set cells {dsrl_bit wl_decoder read_decoder write_driver read_sense input_register output_latch rf_ctrl}

set rows    16
set columns 8
set last_row    15
set last_column 7

# ---------------------------------------------------------------- helpers

proc bits {value count} {
    set list {}
    for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
        lappend list [expr {($value >> $bit) & 1}]
    }
    return $list
}

proc checkerboard {row inverse} {
    set word 0
    for {set column 0} {$column < 8} {incr column} {
        if {(($row + $column) % 2) ^ $inverse} {
            set word [expr {$word | (1 << $column)}]
        }
    }
    return $word
}

proc real_cell {row column} {
    global last_row last_column
    return [expr {$row == $last_row || $column == $last_column}]
}

proc mask_of {row} {
    global last_row last_column
    return [expr {$row == $last_row ? 0xFF : (1 << $last_column)}]
}

#-----------------------------------------------------------------------
# Stimulus from a cycle list
#-----------------------------------------------------------------------

# A cycle is a dict with optional keys write {address word}, read address,
# and hold {address word}: inputs that change hold_time after WCLK rise.
proc stimulus {cycles start free_clocks} {
    global period rclk_rise rclk_high wclk_rise wclk_high write_setup read_setup hold_time
    set changes [dict create]
    foreach name {wclk rclk wen waddr3 waddr2 waddr1 waddr0 raddr3 raddr2 raddr1 raddr0
                  wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0} {
        dict set changes $name {}
    }
    set index 0
    foreach cycle $cycles {
        set base [expr {$start + $index * $period}]
        set wclk_time [expr {$base + $wclk_rise}]
        set rclk_time [expr {$base + $rclk_rise}]

        # write port
        set inputs_time [expr {$wclk_time - $write_setup}]
        if {[dict exists $cycle write]} {
            lassign [dict get $cycle write] address word
            dict lappend changes wen [list $inputs_time 1]
            foreach bit [bits $address 4] index_bit {3 2 1 0} {
                dict lappend changes waddr$index_bit [list $inputs_time $bit]
            }
            foreach bit [bits $word 8] index_bit {7 6 5 4 3 2 1 0} {
                dict lappend changes wdata$index_bit [list $inputs_time $bit]
            }
        } else {
            dict lappend changes wen [list $inputs_time 0]
        }
        if {[dict exists $cycle write] || $free_clocks} {
            dict lappend changes wclk [list $wclk_time 1] [list [expr {$wclk_time + $wclk_high}] 0]
        }
        if {[dict exists $cycle hold]} {
            lassign [dict get $cycle hold] address word
            set hold_at [expr {$wclk_time + $hold_time}]
            foreach bit [bits $address 4] index_bit {3 2 1 0} {
                dict lappend changes waddr$index_bit [list $hold_at $bit]
            }
            foreach bit [bits $word 8] index_bit {7 6 5 4 3 2 1 0} {
                dict lappend changes wdata$index_bit [list $hold_at $bit]
            }
        }

        # read port
        if {[dict exists $cycle read]} {
            set address_time [expr {$rclk_time - $read_setup}]
            foreach bit [bits [dict get $cycle read] 4] index_bit {3 2 1 0} {
                dict lappend changes raddr$index_bit [list $address_time $bit]
            }
        }
        if {[dict exists $cycle read] || $free_clocks} {
            dict lappend changes rclk [list $rclk_time 1] [list [expr {$rclk_time + $rclk_high}] 0]
        }
        incr index
    }
    set lines {}
    dict for {name list} $changes {
        lappend lines [format "v%-8s %-10s 0 %s" $name ${name}_in [pwl 0 $list]]
    }
    return [join $lines \n]
}

# Read windows: expected words from a model of the contents, writes of a
# cycle landing after its read. Unknown words and collisions are skipped.
proc read_windows {cycles start contents} {
    global period rclk_rise
    set lines {}
    set index 0
    foreach cycle $cycles {
        set rise [expr {$start + $index * $period + $rclk_rise}]
        if {[dict exists $cycle read]} {
            set row [dict get $cycle read]
            set collision [expr {[dict exists $cycle write] && [lindex [dict get $cycle write] 0] == $row}]
            if {[dict exists $contents $row] && !$collision} {
                lappend lines [format "%.4e %.4e %02X %02X" [expr {($rise - 0.1) * 1e-9}] \
                    [expr {($rise + $period) * 1e-9}] [dict get $contents $row] [mask_of $row]]
            }
        }
        if {[dict exists $cycle write]} {
            lassign [dict get $cycle write] address word
            dict set contents $address $word
        }
        incr index
    }
    return [join $lines \n]
}

# Initial conditions from a word per row, on the real cells of the
# critical array or on every cell of the full one.
proc initial {contents {full 0}} {
    global columns
    set lines {}
    dict for {row word} $contents {
        for {set column 0} {$column < $columns} {incr column} {
            if {!$full && ![real_cell $row $column]} continue
            set bit [expr {($word >> $column) & 1}]
            set cell xh.xmacro.xarray.xc${row}_$column
            set line ".ic"
            foreach node {n2 n4 n6 x3 x5} {
                append line " v($cell.$node)=[level $bit]"
            }
            foreach node {n1 n3 n5 n7} {
                append line " v($cell.$node)=[level [expr {!$bit}]]"
            }
            lappend lines $line
        }
    }
    return [join $lines \n]
}

proc write_file {name text} {
    global out
    set file [open [file join $out benches $name] w]
    puts -nonewline $file $text
    close $file
}

# A deck instantiates the harness on one macro supply, vddm, unless the
# split top of the energy bench is named with its supply nets.
proc deck {name title array supplies body control {top ../macro/vescar_rf16x8.sp} {macro_supplies vddm} {harness harness}} {
    global cells
    set rule "*-----------------------------------------------------------------------"
    set text "$rule\n* $name.sp : $title\n$rule\n"
    append text "* Generated by benches/macro_gen.tcl; edit the generator, not this file.\n\n"
    append text ".lib cornerMOSlv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n"
    append text ".include sg13g2_stdcell.spice\n"
    foreach cell $cells {
        append text ".include ../build/netlist/$cell.spice\n"
    }
    append text ".include $top\n.include $array\n"
    if {$harness eq "harness"} {
        append text ".include harness.sp\n"
    }
    append text "\n"
    append text "* The macro benches time digital edges, where the default reltol is\n"
    append text "* within 1% of 1e-4 and twice as fast.\n.options reltol=1e-3\n\n"
    append text "* Sparse takes no pivot under pivtol, 1e-13 by default. At ss, 1.08 V,\n"
    append text "* -40 C nodes held only by off devices conduct less, and the operating\n"
    append text "* point stalls in gmin stepping. At 1e-18 the write bench's went to NaN\n"
    append text "* there with the wider cell.\n"
    append text ".options pivtol=1e-16\n\n"
    append text "* KLU solves the same matrix as the default sparse solver; the first\n"
    append text "* 40 ns of the checkerboard at tt took 103 s with it and 142 s without.\n"
    append text ".options klu\n\n"
    append text ".param vdd=1.2\n$supplies\n\n"
    append text "xh wclk_in wen_in waddr3_in waddr2_in waddr1_in waddr0_in\n"
    append text "+ wdata7_in wdata6_in wdata5_in wdata4_in wdata3_in wdata2_in wdata1_in wdata0_in\n"
    append text "+ rclk_in raddr3_in raddr2_in raddr1_in raddr0_in\n"
    append text "+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0\n+ $macro_supplies vddb 0 $harness\n\n"
    # 15 digits, since a step at a breakpoint can be finer than the default print
    append text "$body\n\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\n$control\n.endc\n\n.end\n"
    write_file $name.sp $text
}

set plain_supplies "vmacro vddm 0 {vdd}\nvbench vddb 0 {vdd}"
set read_vectors "v(xh.rclk) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)"

proc stop_time {cycles start} {
    global period
    return [ns [expr {$start + ([llength $cycles] + 1) * $period}]]
}

#-----------------------------------------------------------------------
# function: checkerboard and its inverse, both ports busy
#-----------------------------------------------------------------------

# Word r is written in cycle r and read in cycle r + 1, while word r + 1
# is written, so both ports work on the same columns in every cycle.
set cycles {}
set contents [dict create]
for {set row 0} {$row < $rows} {incr row} {
    dict set contents $row [checkerboard $row 1]
}
for {set pass 0} {$pass < 2} {incr pass} {
    for {set row 0} {$row < $rows} {incr row} {
        set cycle [dict create write [list $row [checkerboard $row $pass]]]
        if {$pass || $row} {
            dict set cycle read [expr {($row + $rows - 1) % $rows}]
        }
        lappend cycles $cycle
    }
}
lappend cycles [dict create read [expr {$rows - 1}]]

deck function "checkerboard and its inverse through the macro" array_critical.sp $plain_supplies \
    "[stimulus $cycles 0 1]\n\n[initial $contents]" \
    "save $read_vectors\ntran 200p [stop_time $cycles 0]\nwrdata function.dat $read_vectors"
write_file function_reads.txt "# t_start t_end expected mask (generated by benches/macro_gen.tcl)\n[read_windows $cycles 0 $contents]\n"

#-----------------------------------------------------------------------
# read: far cell and row, column neighbours leaking against the keeper
#-----------------------------------------------------------------------

# Every column-7 neighbour stores 0, so its read port is on below an off
# wordline device and leaks from RBL7.
set contents [dict create]
for {set row 0} {$row < $rows} {incr row} {
    dict set contents $row 0x00
}
set cycles [list \
    [dict create read 15] \
    [dict create write {15 0xFF}] \
    [dict create read 15] \
    [dict create write {15 0x00}] \
    [dict create read 15] \
    [dict create write {15 0xFF}] \
    [dict create read 15]]

deck read "read access of the far cell" array_critical.sp $plain_supplies \
    "[stimulus $cycles 0 0]\n\n[initial $contents]" \
    "save $read_vectors\ntran 200p [stop_time $cycles 0]\nwrdata read.dat $read_vectors"
write_file read_reads.txt "# t_start t_end expected mask (generated by benches/macro_gen.tcl)\n[read_windows $cycles 0 $contents]\n"

#-----------------------------------------------------------------------
# write: far cell settling, and a hold-time change of the inputs
#-----------------------------------------------------------------------

# Rows 14 and 15 are set by real writes first: initial conditions on the
# cells made the operating point fail at sf_cold. In the last cycle the
# address and data move to row 14 and 0x00 at the flip-flop hold time;
# row 15 must still take 0xFF and row 14 keep its 1.
set cycles [list \
    [dict create write {14 0x80}] \
    [dict create write {15 0x00}] \
    [dict create write {15 0xFF}] \
    [dict create write {15 0x00}] \
    [dict create write {15 0xFF} hold {14 0x00}]]
set first_timed 2
set cell_vectors {}
set neighbour_vectors {}
foreach node {n1 n2 n3 n4 n5 n6 n7 x3 x5} {
    lappend cell_vectors v(xh.xmacro.xarray.xc15_7.$node)
    lappend neighbour_vectors v(xh.xmacro.xarray.xc14_7.$node)
}
set cell_vectors "v(xh.xmacro.wwl15) [join $cell_vectors]"
set neighbour_vectors [join $neighbour_vectors]

deck write "write settling of the far cell" array_critical.sp $plain_supplies \
    [stimulus $cycles 0 0] \
    "save $cell_vectors $neighbour_vectors\ntran 200p [stop_time $cycles 0]\nwrdata write.dat $cell_vectors\nwrdata neighbour.dat $neighbour_vectors"
set lines {"# name kind t_from t_to stored (generated by benches/macro_gen.tcl)"}
for {set index $first_timed} {$index < [llength $cycles]} {incr index} {
    set from [expr {($index * $period) * 1e-9}]
    set to   [expr {(($index + 1) * $period) * 1e-9}]
    set stored [expr {[lindex [dict get [lindex $cycles $index] write] 1] != 0}]
    lappend lines [format "write%d settle %.4e %.4e %d" [expr {$index - $first_timed}] $from $to $stored]
}
lappend lines [format "neighbour keep %.4e %.4e 1" [expr {$first_timed * $period * 1e-9}] \
    [expr {[llength $cycles] * $period * 1e-9}]]
write_file write_cases.txt "[join $lines \n]\n"

#-----------------------------------------------------------------------
# energy: one write and one read of the critical row, every bit toggling
#-----------------------------------------------------------------------

# The energy bench runs its own copy of the macro top with one supply net
# for each block, so that each block's charge is taken from its own bench
# source and the IP holds no ammeter. The copy is written here from
# macro/vescar_rf16x8.sp and benches/harness.sp; an instance that matches
# no block, or a VDD left over, stops the generator.
set blocks {
    control       xcontrol
    write_decoder xwrite_decoder
    read_decoder  xread_decoder
    write_drivers xwrite_driver*
    read_sense    xread_sense*
    array         xarray
}

proc logical_lines {path} {
    set file [open $path]
    set lines {}
    foreach line [split [read $file] \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    close $file
    return $lines
}

proc wrapped {words} {
    set lines {}
    set line ""
    foreach word $words {
        if {[string length $line] + [string length $word] > 76 && $line ne ""} {
            lappend lines $line
            set line "+"
        }
        append line [expr {$line eq "" ? $word : " $word"}]
    }
    lappend lines $line
    return [join $lines \n]
}

proc replace_word {words from to} {
    set index [lsearch -exact $words $from]
    if {$index < 0} {
        error "no $from in: [join $words]"
    }
    return [lreplace $words $index $index {*}$to]
}

proc split_top {} {
    global root blocks
    set supplies {}
    set used [dict create]
    foreach {block pattern} $blocks {
        lappend supplies VDD_[string toupper $block]
    }
    set text {}
    foreach line [logical_lines [file join $root macro vescar_rf16x8.sp]] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string match "\\**" $first]} continue
        if {$first eq ".subckt"} {
            set words [replace_word [lreplace $words 1 1 vescar_rf16x8_split] VDD $supplies]
        } elseif {$first eq ".ends"} {
            set words {.ends vescar_rf16x8_split}
        } elseif {[string match x* $first]} {
            set block ""
            foreach {name pattern} $blocks {
                if {[string match $pattern $first]} {
                    set block $name
                    break
                }
            }
            if {$block eq ""} {
                error "macro instance $first belongs to no block of the energy split"
            }
            dict set used $block 1
            set words [replace_word $words VDD VDD_[string toupper $block]]
        } else {
            error "unexpected line in the macro top: $line"
        }
        if {[lsearch -exact $words VDD] >= 0} {
            error "VDD left on: [join $words]"
        }
        lappend text [wrapped $words]
    }
    foreach {block pattern} $blocks {
        if {![dict exists $used $block]} {
            error "no macro instance for block $block"
        }
    }

    set macro_supplies [string tolower [join $supplies]]
    foreach line [logical_lines [file join $root benches harness.sp]] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string match "\\**" $first]} continue
        if {$first eq ".subckt"} {
            set words [replace_word [lreplace $words 1 1 harness_split] vddm $macro_supplies]
        } elseif {$first eq ".ends"} {
            set words {.ends harness_split}
        } elseif {$first eq "xmacro"} {
            set words [lreplace [replace_word $words vddm $macro_supplies] end end vescar_rf16x8_split]
        }
        if {[lsearch -exact $words vddm] >= 0} {
            error "vddm left on: [join $words]"
        }
        lappend text [wrapped $words]
    }
    return [join $text \n]
}

set rule "*-----------------------------------------------------------------------"
write_file energy_macro.sp "$rule
* energy_macro.sp : macro and harness with a supply net per block
$rule
* Generated by benches/macro_gen.tcl from macro/vescar_rf16x8.sp and
* benches/harness.sp; edit those or the generator, not this file.

[split_top]
"

# The input registers have no reset, so the first cycle writes 0x00 and
# the registers hold it before the first window. Each window holds one
# write and one read: rise writes 0xFF and reads it back, fall writes 0x00
# and reads it back. A window runs from one RCLK rise to the RCLK rise two
# cycles later, because a read's precharge runs in the RCLK low time that
# follows it. The split is printed for the window that sets word_pj.
set contents [dict create 15 0x00]
set cycles [list \
    [dict create write {15 0x00}] \
    [dict create write {15 0xFF}] \
    [dict create read 15] \
    [dict create write {15 0x00}] \
    [dict create read 15]]
set first  [ns [expr {1 * $period + $rclk_rise}]]
set middle [ns [expr {3 * $period + $rclk_rise}]]
set last   [ns [expr {5 * $period + $rclk_rise}]]

set supplies {}
set macro_supplies {}
set measure "meas tran supply avg v(vddm_control) from=$first to=$last"
set sums {rise 0 fall 0}
foreach {block pattern} $blocks {
    lappend supplies "v$block vddm_$block 0 {vdd}"
    lappend macro_supplies vddm_$block
    append measure "\nmeas tran charge_${block}_rise integ i(v$block) from=$first to=$middle"
    append measure "\nmeas tran charge_${block}_fall integ i(v$block) from=$middle to=$last"
}
foreach window {rise fall} {
    set terms {}
    foreach {block pattern} $blocks {
        append measure "\nlet energy_${block}_${window}_pj = -charge_${block}_$window * supply * 1e12"
        lappend terms energy_${block}_${window}_pj
    }
    append measure "\nlet word_${window}_pj = [join $terms { + }]"
}
append measure "\nlet word_pj = max(word_rise_pj, word_fall_pj)\nif word_rise_pj > word_fall_pj"
foreach {block pattern} $blocks {
    append measure "\n  let energy_${block}_pj = energy_${block}_rise_pj"
}
append measure "\nelse"
foreach {block pattern} $blocks {
    append measure "\n  let energy_${block}_pj = energy_${block}_fall_pj"
}
append measure "\nend\nprint word_rise_pj word_fall_pj word_pj"
foreach {block pattern} $blocks {
    append measure " energy_${block}_pj"
}
set saves "v(vddm_control)"
foreach {block pattern} $blocks {
    append saves " i(v$block)"
}
lappend supplies "vbench vddb 0 {vdd}"
deck energy "energy of one write and one read of a word" array_critical.sp [join $supplies \n] \
    "[stimulus $cycles 0 0]\n\n[initial $contents]" \
    "save $saves\ntran 200p [stop_time $cycles 0]\n$measure" \
    energy_macro.sp [wrapped $macro_supplies] harness_split

#-----------------------------------------------------------------------
# leakage: full array in hold, clocks stopped
#-----------------------------------------------------------------------

set contents [dict create]
for {set row 0} {$row < $rows} {incr row} {
    dict set contents $row [checkerboard $row 0]
}
# The operating point of 128 bistable cells does not converge within the
# bench's time, so the run starts from the initial conditions (uic) and
# the idle current is taken after 10 ns of settling.
set measure "meas tran idle avg i(vmacro) from=10n to=20n
let per_bit_na = -idle / 128 * 1e9
print per_bit_na"
deck leakage "hold current of the full macro" ../macro/vescar_array.sp $plain_supplies \
    "[stimulus {} 0 0]\n\n[initial $contents 1]" \
    "save i(vmacro)\ntran 100p 20n uic\n$measure"

#-----------------------------------------------------------------------
# retention: hold at vret, then read back at nominal supply
#-----------------------------------------------------------------------

set contents [dict create]
for {set row 0} {$row < $rows} {incr row} {
    dict set contents $row [checkerboard $row 0]
}
set ramp "pwl(0 {vdd} 5n {vdd} 25n {vret} 75n {vret} 95n {vdd})"
set supplies ".param vret=0.9\nvmacro vddm 0 $ramp\nvbench vddb 0 $ramp"
set start 100.0
set cycles {}
for {set row 0} {$row < $rows} {incr row} {
    lappend cycles [dict create read $row]
}
deck retention "contents held at vret and read back" array_critical.sp $supplies \
    "[stimulus $cycles $start 0]\n\n[initial $contents]" \
    "save $read_vectors\ntran 200p [stop_time $cycles $start]\nwrdata retention.dat $read_vectors"
write_file retention_reads.txt "# t_start t_end expected mask (generated by benches/macro_gen.tcl)\n[read_windows $cycles $start $contents]\n"

#-----------------------------------------------------------------------
# collision: a write of the word being read, across the read window
#-----------------------------------------------------------------------

# Word 15 is read in every RCLK cycle at the minimum clock times. Two
# writes to it land at .param offset (seconds) from the RCLK rise of a
# colliding read: 0x00 to 0xFF in the up episode, then 0xFF to 0x00 in the
# down episode, so that every bit changes in both directions and bit 7,
# the critical column, meets both. Each colliding read is followed by two
# more reads for the rule that two equal reads return a written word; the
# second read after the up collision is the down episode's read before.
# Offsets from -4 to +5 ns reach the reads on either side of the
# colliding one, which the rule covers too.
# WEN and WADDR stay at 1 and 15, and WDATA moves to 0x00 halfway between
# the writes, well clear of both writes' setup and hold.
set contents [dict create]
for {set row 0} {$row < $rows} {incr row} {
    dict set contents $row 0x00
}
set collision_reads {
    up   before   0x00 0xFF
    up   collide  0x00 0xFF
    up   after1   0x00 0xFF
    down before   0xFF 0x00
    down collide  0xFF 0x00
    down after1   0xFF 0x00
    down after2   0xFF 0x00
}
set read_count [expr {[llength $collision_reads] / 4}]
set collide_rises {}
set lines {"# episode role t_start t_sample old new (generated by benches/macro_gen.tcl)"}
set index 0
foreach {episode role old new} $collision_reads {
    set rise [expr {$index * $period + $rclk_rise}]
    if {$role eq "collide"} {
        lappend collide_rises $rise
    }
    # sampled just before the next RCLK rise, where the reader's flip-flop takes it
    lappend lines [format "%-4s %-7s %.4e %.4e %02X %02X" $episode $role \
        [expr {($rise - 0.1) * 1e-9}] [expr {($rise + $period - 0.1) * 1e-9}] $old $new]
    incr index
}
write_file collision_reads.txt "[join $lines \n]\n"

set wclk_changes {}
foreach rise $collide_rises {
    lappend wclk_changes [list $rise 1] [list [expr {$rise + $wclk_high}] 0]
}
set data_time [expr {([lindex $collide_rises 0] + [lindex $collide_rises 1]) / 2.0}]
set rclk_changes {}
for {set index 0} {$index < $read_count} {incr index} {
    set rise [expr {$index * $period + $rclk_rise}]
    lappend rclk_changes [list $rise 1] [list [expr {$rise + $rclk_high}] 0]
}
set sources [list [format "v%-8s %-10s 0 %s" wclk wclk_in [pwl 0 $wclk_changes offset]]]
lappend sources [format "v%-8s %-10s 0 %s" rclk rclk_in [pwl 0 $rclk_changes]]
lappend sources [format "v%-8s %-10s 0 %s" wen wen_in [pwl 1 {}]]
foreach name {waddr3 waddr2 waddr1 waddr0 raddr3 raddr2 raddr1 raddr0} {
    lappend sources [format "v%-8s %-10s 0 %s" $name ${name}_in [pwl 1 {}]]
}
foreach index_bit {7 6 5 4 3 2 1 0} {
    lappend sources [format "v%-8s %-10s 0 %s" wdata$index_bit wdata${index_bit}_in \
        [pwl 1 [list [list $data_time 0]] offset]]
}
set collision_vectors "v(xh.wclk) v(xh.xmacro.wwl15) v(xh.xmacro.rwl15) $read_vectors"
set collision_stop [ns [expr {($read_count - 1) * $period + $rclk_rise + $period + 0.5}]]

deck collision "a write of the word being read, at an offset" array_critical.sp \
    ".param offset=0\n$plain_supplies" \
    "[join $sources \n]\n\n[initial $contents]" \
    "save $collision_vectors\ntran 200p $collision_stop\nwrdata collision.dat $collision_vectors"
