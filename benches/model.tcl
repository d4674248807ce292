#-----------------------------------------------------------------------
# model.tcl : block runs that time the model, checked on a macro read
#-----------------------------------------------------------------------

# The command bench model of signoff/vescar.toml, run once a corner. It
# times the blocks in short decks through $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST, writes the stage times into model_times.txt, runs the
# SystemVerilog model in Icarus under the read bench's stimulus, runs
# the transistor macro under the same stimulus and the transistor write
# bench, and prints the stage times, both access times and their
# difference, and the write bench's settle time beside the model's.
# Everything it writes lands in $SIGNOFF_DIR; it exits non-zero on any
# failure.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require meas
source [file join $root macro array_loads.tcl]
source [file join $root benches stimulus.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

#-----------------------------------------------------------------------
# Corner and files from signoff
#-----------------------------------------------------------------------

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {fail "$name is not set"}
}
set dir     $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd     $env(SIGNOFF_VDD)
if {[catch {meas::Real vdd}] || $vdd <= 0} {fail "SIGNOFF_VDD '$vdd' is not a positive number"}
set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set osdi     [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
foreach path [list $dir $header $netlist $stdcells] {
    if {![file exists $path]} {fail "no such file: $path"}
}
cd $dir

#-----------------------------------------------------------------------
# Timing of the block runs (ns)
#-----------------------------------------------------------------------

# The port table's minimums (VESCAR section 2), as benches/macro_gen.tcl
# uses them: RCLK high 4 and low 2, WCLK high 3, inputs set before the
# clocks.
set period      6.0
set rclk_rise   1.0
set rclk_high   4.0
set wclk_rise   1.5
set wclk_high   3.0
set write_setup 2.5

# The column run drives PRE_N and the read decoder's enable at the port
# timing of architecture section 4: PRE_N rises with RCLK and falls after
# it (0.4 ns, as in benches/strike_read_gen.tcl), and the enable rises
# 0.5 ns after RCLK, once the address has settled, and falls with it.
set enable_delay    0.5
set precharge_delay 0.4

#-----------------------------------------------------------------------
# Helpers
#-----------------------------------------------------------------------

set rule "*-----------------------------------------------------------------------"

# ngspice reads .spiceinit from its working folder: the kit's device
# models and one thread.
set file [open [file join $dir .spiceinit] w]
puts $file "* .spiceinit : written by benches/model.tcl for its decks"
puts $file "set num_threads=1"
puts $file "set ng_nomodcheck"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $file "osdi '[file join $osdi $model.osdi]'"
}
close $file

proc write_text {name text} {
    set file [open [file join $::dir $name] w]
    puts -nonewline $file $text
    close $file
}

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Runs a report script of meas/ and returns the figure NAME that it
# prints as "NAME = value"; fails on an error or a missing or
# non-numeric figure.
proc report_figure {what script arguments name} {
    global root
    if {[catch {exec tclsh [file join $root meas $script] {*}$arguments 2>@1} report]} {
        fail "$what: $report"
    }
    if {![regexp -line "^$name = (\\S+)\$" $report -> value] || [catch {meas::Real value}]} {
        fail "$what gave no $name:\n$report"
    }
    return [list $value $report]
}

# Deck head: corner header, kit cells, the blocks from signoff. The
# block runs time digital edges as the macro benches do, with their
# reltol. They keep the default sparse solver: with KLU the column run's
# operating point went to NaN at sf_cold.
proc deck_head {name title} {
    global rule header stdcells netlist
    return "$rule\n* $name.sp : $title\n$rule\n* Written by benches/model.tcl.\n\n.include $header\n.include $stdcells\n.include $netlist\n\n.options reltol=1e-3\n"
}

# Runs a deck; fails on a non-zero exit, an error in its log, or a
# missing output file.
proc run_deck {name outputs} {
    global dir
    foreach output $outputs {file delete -force [file join $dir $output]}
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b -o $log [file join $dir $name.sp] 2>@1} message]} {
        fail "$name.sp failed ($message): see $log"
    }
    foreach line [split [read_text $log] \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y} $line]} {fail "$name.sp: $line"}
    }
    foreach output $outputs {
        if {![file isfile [file join $dir $output]]} {fail "$name.sp wrote no $output: see $log"}
    }
}

# End the run with a non-zero status if the transient stopped early.
proc transient {step stop vectors data} {
    return "set wr_singlescale
set wr_vecnames
set numdgt=15
save $vectors
tran $step ${stop}n
let last = time\[length(time) - 1\]
if last < [expr {$stop * 0.999}]e-9
  echo \"transient stopped at \$&last s\"
  quit 1
end
wrdata $data $vectors
quit 0"
}

# Delay in ns from an edge of one column to the next edge of another,
# by meas::delay; WHAT names the run in a failure.
proc delay_ns {wave from edge1 to edge2 t0 t1 what} {
    global vdd
    if {[catch {meas::delay $wave $from $edge1 $to $edge2 $t0 $t1 $vdd} result]} {
        fail "$what: $result"
    }
    return [in_ns [dict get $result time]]
}

proc in_ns {seconds} {
    return [expr {$seconds * 1e9}]
}

# Line-facing devices of COUNT cells on WWL, WWLB and RWL of a row,
# lumped as in benches/array_critical.sp.
proc row_load {row count} {
    global facing
    set lines {}
    lappend lines [lumped xlwn$row  nmos 0 wwl$row  0   0   $count $facing(wwl_n)]
    lappend lines [lumped xlwp$row  pmos vdd wwl$row vdd vdd $count $facing(wwl_p)]
    lappend lines [lumped xlwbn$row nmos 0 wwlb$row 0   0   $count $facing(wwlb_n)]
    lappend lines [lumped xlwbp$row pmos vdd wwlb$row vdd vdd $count $facing(wwlb_p)]
    lappend lines [lumped xlrw$row  nmos 0 rwl$row  0   0   $count $facing(port)]
    return [join $lines \n]
}

# Bitline pair and read bitline of a column, lumped for COUNT cells.
proc column_load {column count} {
    global facing
    set lines {}
    lappend lines [lumped xlbn$column  nmos wbl$column  0   0 0   $count $facing(wbl_n)]
    lappend lines [lumped xlbp$column  pmos wbl$column  vdd 0 vdd $count $facing(wbl_p)]
    lappend lines [lumped xlbbn$column nmos wblb$column 0   0 0   $count $facing(wblb_n)]
    lappend lines [lumped xlbbp$column pmos wblb$column vdd 0 vdd $count $facing(wblb_p)]
    lappend lines [lumped xlr$column   nmos rbl$column  0   0 0   $count $facing(port)]
    return [join $lines \n]
}

# Extracted line wire of every cell of the array but the drawn one at
# row 15, column 7.
proc array_wire {} {
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 8} {incr column} {
            if {$row != 15 || $column != 7} {wire_add [cell_nets $row $column] 1}
        }
    }
    return [wire_cards 0]
}

proc bus {name from to} {
    set names {}
    for {set index $from} {$index >= $to} {incr index -1} {lappend names $name$index}
    return [join $names]
}

proc source_line {name changes} {
    return [format "v%-9s %-11s 0 %s" $name ${name}_in [pwl 0 $changes]]
}

#-----------------------------------------------------------------------
# 1. Control: RCLK to RWL, WCLK to WWL, WWL rise to the written nodes
#-----------------------------------------------------------------------

# rf_ctrl with both decoders, the write drivers and the read sense of
# column 7, row 15 with one drawn cell in column 7 and seven lumped, and
# the other lines lumped as in benches/array_critical.sp. Word 15 is
# written 00 (untimed, from power-up), read, written FF, read and
# written 00, one operation a cycle, so that no read meets a write of
# its own word; the read bench never has one.
set operations {{write 0} read {write 1} read {write 0}}
set cycles [llength $operations]
set changes [dict create wclk {} rclk {} wen {{0 1}} waddr {{0 1}} raddr {{0 1}} wdata {}]
set writes {}
set reads {}
for {set cycle 0} {$cycle < $cycles} {incr cycle} {
    lassign [lindex $operations $cycle] kind data
    set base [expr {$cycle * $period}]
    if {$kind eq "write"} {
        set wclk_at [expr {$base + $wclk_rise}]
        dict lappend changes wdata [list [expr {$wclk_at - $write_setup}] $data]
        dict lappend changes wclk [list $wclk_at 1] [list [expr {$wclk_at + $wclk_high}] 0]
        if {$cycle} {lappend writes [list $wclk_at [expr {$wclk_at + $wclk_high}] $data]}
    } else {
        set rclk_at [expr {$base + $rclk_rise}]
        dict lappend changes rclk [list $rclk_at 1] [list [expr {$rclk_at + $rclk_high}] 0]
        lappend reads [list $rclk_at [expr {$rclk_at + $rclk_high}]]
    }
}
set stop_control [expr {$cycles * $period}]

set cell_nodes {n1 n2 n3 n4 n5 n6 n7 x3 x5}
set vectors "v(rclk) v(wclk) v(rwl15) v(wwl15) [lmap node $cell_nodes {string cat v(xcell. $node )}]"

set text [deck_head model_control "control, decoders and row 15 for the model"]
append text "
vsupply vdd 0 {vdd}

* drivers, as benches/harness.sp
xdrive_wclk  wclk  wclk_in  vdd 0 sg13g2_buf_4
xdrive_rclk  rclk  rclk_in  vdd 0 sg13g2_buf_4
xdrive_wen   wen   wen_in   vdd 0 sg13g2_buf_2
[join [lmap bit {3 2 1 0} {format "xdrive_waddr%d waddr%d waddr_in vdd 0 sg13g2_buf_2" $bit $bit}] \n]
[join [lmap bit {3 2 1 0} {format "xdrive_raddr%d raddr%d raddr_in vdd 0 sg13g2_buf_2" $bit $bit}] \n]
[join [lmap bit {7 6 5 4 3 2 1 0} {format "xdrive_wdata%d wdata%d wdata_in vdd 0 sg13g2_buf_2" $bit $bit}] \n]

* sense outputs of columns 0 to 6 held at their precharged level
vso_in so_in 0 0
[join [lmap bit {6 5 4 3 2 1 0} {format "xdrive_so%d so%d so_in vdd 0 sg13g2_buf_2" $bit $bit}] \n]

* control and decoders
xcontrol wclk wen [bus waddr 3 0] [bus wdata 7 0]
+ rclk [bus raddr 3 0] [bus so 7 0] [bus rdata 7 0]
+ [bus wa 3 0] [bus wd 7 0] we [bus ra 3 0] re pre_n vdd 0 rf_ctrl
xwrite_decoder [bus wa 3 0] we [bus wwl 15 0] [bus wwlb 15 0] vdd 0 wl_decoder
xread_decoder [bus ra 3 0] re [bus rwl 15 0] vdd 0 read_decoder

* write drivers, column 7 with its drawn cell and read sense
[join [lmap bit {7 6 5 4 3 2 1 0} {format "xwrite_driver%d wd%d wbl%d wblb%d vdd 0 write_driver" $bit $bit $bit $bit}] \n]
xcell wwl15 wwlb15 wbl7 wblb7 rwl15 rbl7 vdd 0 dsrl_bit
xread_sense7 rbl7 pre_n so7 vdd 0 read_sense

* precharge gates of the other seven read senses
[lumped xprecharge pmos vdd pre_n vdd vdd 7 0.8]

* row 15: seven lumped cells
[row_load 15 7]

* columns: fifteen lumped cells on column 7, sixteen on the others
[column_load 7 15]
[join [lmap column {6 5 4 3 2 1 0} {column_load $column 16}] \n]

* extracted line wire of the lumped cells
[array_wire]

* RDATA into kit flip-flops and 10 fF, as benches/harness.sp
[join [lmap bit {7 6 5 4 3 2 1 0} {format "xcapture%d capture%d rclk rdata%d vdd vdd 0 sg13g2_dfrbpq_1\nxload%d rdata%d 0 cparasitic c=10f" $bit $bit $bit $bit $bit}] \n]

* stimulus
[source_line wclk  [dict get $changes wclk]]
[source_line rclk  [dict get $changes rclk]]
[source_line wen   [dict get $changes wen]]
[source_line waddr [dict get $changes waddr]]
[source_line raddr [dict get $changes raddr]]
[source_line wdata [dict get $changes wdata]]

.control
[transient 20p $stop_control $vectors model_control.dat]
.endc

.end
"
write_text model_control.sp $text
run_deck model_control model_control.dat
set wave [meas::load [file join $dir model_control.dat]]

set t_rclk_rwl 0.0
foreach read $reads {
    lassign $read from to
    set delay [delay_ns $wave rclk rise rwl15 rise ${from}e-9 ${to}e-9 "read at $from ns"]
    set t_rclk_rwl [expr {max($t_rclk_rwl, $delay)}]
}
set t_wclk_wwl 0.0
set t_write_settle 0.0
foreach write $writes {
    lassign $write from to data
    if {[catch {meas::delay $wave wclk rise wwl15 rise ${from}e-9 ${to}e-9 $vdd} delay]} {
        fail "write at $from ns: $delay"
    }
    set t_wclk_wwl [expr {max($t_wclk_wwl, [in_ns [dict get $delay time]])}]

    # The model cuts a write at WCLK fall on its pin, which is the
    # source's edge plus the driver, as t_wclk_wwl starts there too.
    set falls [meas::crossings $wave wclk [expr {$vdd / 2.0}] ${to}e-9 [expr {$to + $period / 2.0}]e-9]
    set falls [lsearch -all -inline -index 1 $falls fall]
    if {![llength $falls]} {fail "write at $from ns: WCLK does not fall"}
    set fall [lindex $falls 0 0]
    set settle [meas::recovery $wave [dict get $delay end] $fall [meas::cell_levels $data] $vdd]
    if {![dict get $settle recovered]} {
        fail [format "write of %s at %s ns: %s not in band at WCLK fall (%.3f ns)" \
            $data $from [dict get $settle nodes] [in_ns $fall]]
    }
    set t_write_settle [expr {max($t_write_settle, [in_ns [dict get $settle time]])}]
}

#-----------------------------------------------------------------------
# 2. Column: RWL to SO to RDATA
#-----------------------------------------------------------------------

# The read decoder drives RWL15 of a column of sixteen drawn cells, all
# storing 0, so that the fifteen unselected ports leak against the
# keeper. RBL, the read sense, the output latch, a kit flip-flop and
# 10 fF follow; PRE_N, the decoder's enable and address and the latch
# clock come from the bench at the port timing. The cells are written
# through the write driver at the start, with every WWL high.
set write_end 2.0
set first_read 4.0
set changes [dict create wwl {{0 1}} rclk {} pre {} enable {} raddr {{0 1}}]
dict lappend changes wwl [list $write_end 0]
set reads {}
foreach read {0 1} {
    set rise [expr {$first_read + $read * $period}]
    set fall [expr {$rise + $rclk_high}]
    dict lappend changes rclk [list $rise 1] [list $fall 0]
    dict lappend changes pre [list $rise 1] [list [expr {$fall + $precharge_delay}] 0]
    dict lappend changes enable [list [expr {$rise + $enable_delay}] 1] [list $fall 0]
    lappend reads [list $rise $fall]
}
set stop_column [expr {$first_read + 2 * $period}]

set text [deck_head model_column "read column of sixteen drawn cells for the model"]
append text "
vsupply vdd 0 {vdd}

* drivers
xdrive_wwl    wwl    wwl_in    vdd 0 sg13g2_buf_4
xdrive_wwlb   wwlb   wwl_in    vdd 0 sg13g2_inv_4
xdrive_wdata  wd     wdata_in  vdd 0 sg13g2_buf_2
xdrive_rclk   rclk   rclk_in   vdd 0 sg13g2_buf_4
xdrive_pre    pre_n  pre_in    vdd 0 sg13g2_buf_4
xdrive_enable re     enable_in vdd 0 sg13g2_buf_2
[join [lmap bit {3 2 1 0} {format "xdrive_raddr%d ra%d raddr_in vdd 0 sg13g2_buf_2" $bit $bit}] \n]

* read decoder and row 15: seven lumped cells besides the drawn one
xread_decoder [bus ra 3 0] re [bus rwl 15 0] vdd 0 read_decoder
[lumped xlrw15 nmos 0 rwl15 0 0 7 $facing(port)]
[wire_add {RWL rwl15} 7; wire_cards 0]

* column of sixteen drawn cells and its periphery
xwrite_driver wd wbl wblb vdd 0 write_driver
[join [lmap row {15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0} {format "xcell%d wwl wwlb wbl wblb rwl%d rbl vdd 0 dsrl_bit" $row $row}] \n]
xread_sense rbl pre_n so vdd 0 read_sense

* output latch, open while RCLK is high, into a kit flip-flop and 10 fF
xlatch   so rclk rdata vdd 0 output_latch
xcapture capture rclk rdata vdd vdd 0 sg13g2_dfrbpq_1
xload    rdata 0 cparasitic c=10f

* stimulus
[source_line wwl    [dict get $changes wwl]]
[source_line rclk   [dict get $changes rclk]]
[source_line pre    [dict get $changes pre]]
[source_line enable [dict get $changes enable]]
[source_line raddr  [dict get $changes raddr]]
vwdata_in wdata_in 0 0

.control
[transient 20p $stop_column {v(rclk) v(rwl15) v(so) v(rdata)} model_column.dat]
.endc

.end
"
write_text model_column.sp $text
run_deck model_column model_column.dat
set wave [meas::load [file join $dir model_column.dat]]

set t_rwl_so 0.0
set t_so_rdata 0.0
foreach read $reads {
    lassign $read from to
    set what "column read at $from ns"
    set t_rwl_so   [expr {max($t_rwl_so, [delay_ns $wave rwl15 rise so rise ${from}e-9 ${to}e-9 $what])}]
    set t_so_rdata [expr {max($t_so_rdata, [delay_ns $wave so rise rdata fall ${from}e-9 ${to}e-9 $what])}]
}

#-----------------------------------------------------------------------
# 3. Recovery: one drawn cell, every strike
#-----------------------------------------------------------------------

# A deck of benches/ run here: its .lib lines and its own vdd give way
# to signoff's header, its cell netlists to signoff's netlist, and its
# other includes are named by full path.
proc localise {text} {
    global header stdcells netlist root
    set lines {}
    set cells_included 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        set path  [lindex $words 1]
        if {$first eq ".lib" || [regexp -nocase {^\.param\s+vdd\s*=} $line]} {
            continue
        }
        if {$first eq ".include"} {
            if {[string match *build/netlist/* $path]} {
                if {!$cells_included} {lappend lines ".include $header" ".include $netlist"}
                set cells_included 1
                continue
            }
            if {[string match *sg13g2_stdcell.spice $path]} {
                lappend lines ".include $stdcells"
                continue
            }
            lappend lines ".include [file normalize [file join $root benches $path]]"
            continue
        }
        lappend lines $line
    }
    if {!$cells_included} {fail "the deck includes no cell netlist"}
    return [join $lines \n]
}

# The strike bench's own deck, from its generator; meas/strike_report.tcl
# gives the worst case.
set generated [file join $dir generated]
file delete -force $generated
if {[catch {exec tclsh [file join $root benches strike_gen.tcl] $generated 2>@1} message]} {
    fail "benches/strike_gen.tcl: $message"
}
write_text model_strike.sp "[localise [read_text [file join $generated benches strike.sp]]]\n"
run_deck model_strike strike.dat
lassign [report_figure "strike report" strike_report.tcl [list [file join $dir strike.dat] \
    [file join $generated benches strike_cases.txt] $vdd] recovery_ns] t_recovery

#-----------------------------------------------------------------------
# 4. Model times
#-----------------------------------------------------------------------

set times {t_rclk_rwl t_rwl_so t_so_rdata t_wclk_wwl t_write_settle t_recovery}
set text "# model_times.txt : stage times of the model at $env(SIGNOFF_CORNER), ns (benches/model.tcl)\n"
foreach name $times {
    append text [format "%s = %.4f\n" $name [set $name]]
}
write_text model_times.txt $text

#-----------------------------------------------------------------------
# 5. The model under the read bench's stimulus
#-----------------------------------------------------------------------

# benches/read.sp's PWL sources and initial conditions become model
# events: a clock or input changes in the middle of its edge, and a cell
# set by .ic sets its bit of the word.
set read_deck [read_text [file join $root benches read.sp]]
set logical {}
foreach line [split $read_deck \n] {
    if {[string match "+*" $line] && [llength $logical]} {
        lset logical end "[lindex $logical end] [string range $line 1 end]"
    } else {
        lappend logical $line
    }
}
set events {}
set stop_read ""
foreach line $logical {
    if {[regexp -nocase {^v([a-z]+)([0-9]*)\s+\w+_in\s+0\s+pwl\((.*)\)\s*$} $line -> name bit points]} {
        set name [string toupper $name]
        if {$name ni {WCLK RCLK WEN WADDR WDATA RADDR}} {fail "read.sp: unknown source v$name$bit"}
        if {$bit eq ""} {set bit 0}
        set previous ""
        set previous_time 0
        foreach {time level} [string map {\{vdd\} 1} $points] {
            if {![regexp {^([0-9.eE+-]+)(n?)$} $time -> number unit] || $level ni {0 1}} {
                fail "read.sp: v$name$bit has point '$time $level'"
            }
            set at [expr {$unit eq "n" ? $number : $number * 1e9}]
            if {$previous eq ""} {
                lappend events [list 0.0 $name $bit $level]
            } elseif {$level != $previous} {
                lappend events [list [expr {($previous_time + $at) / 2.0}] $name $bit $level]
            }
            set previous $level
            set previous_time $at
        }
    } elseif {[string match -nocase ".ic *" $line]} {
        foreach {- row column level} [regexp -all -inline {xc(\d+)_(\d+)\.n2\)=(\S+)} $line] {
            lappend events [list 0.0 WORD [expr {$row * 8 + $column}] [string map {\{vdd\} 1} $level]]
        }
    } elseif {[regexp {^tran\s+\S+\s+([0-9.]+)n\s*$} $line -> stop]} {
        set stop_read $stop
    }
}
if {$stop_read eq "" || [llength $events] < 10} {fail "read.sp: no stimulus or no tran line found"}
set lines {}
foreach event [lsort -real -index 0 $events] {
    lappend lines [format "%.4f %s %d %d" {*}$event]
}
lappend lines [format "%.4f STOP 0 0" $stop_read]
write_text model_stimulus.txt "[join $lines \n]\n"

set parameters {}
foreach name $times {
    lappend parameters -Pmodel_read.$name=[format %.4f [set $name]]
}
set image [file join $dir model_read.vvp]
if {[catch {exec iverilog -g2012 -o $image {*}$parameters [file join $root model vescar_rf16x8.sv] \
        [file join $root benches model_read.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
file delete -force [file join $dir model_trace.txt]
if {[catch {exec vvp -n $image +stimulus=[file join $dir model_stimulus.txt] \
        +trace=[file join $dir model_trace.txt] 2>@1} message] || ![string match "*model_read: done*" $message]} {
    fail "vvp: $message"
}

# The read bench keeps the port table, so the model must count nothing
if {![regexp -line {^model_read: (\d+) port timing violations$} $message -> violations]} {
    fail "vvp gave no count of port timing violations:\n$message"
}
if {$violations} {fail "the model counted $violations port timing violations:\n$message"}

set readfile [file join $root benches read_reads.txt]
set reads [meas::read_words $readfile]
set outputs {rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7}
if {[catch {
    set wave [meas::logic_wave [file join $dir model_trace.txt] $vdd]
    set errors [meas::read_errors $wave rclk $outputs $reads $vdd 3.5e-9]
    set access [meas::access $wave rclk $outputs $reads $vdd]
} message]} {
    fail "model read: $message"
}
if {[dict get $errors count]} {fail "model read: wrong bits [dict get $errors errors]"}
set model_access [in_ns [dict get $access time]]

#-----------------------------------------------------------------------
# 6. The transistor macro under the same stimulus
#-----------------------------------------------------------------------

write_text model_macro.sp "[localise $read_deck]\n"
run_deck model_macro read.dat
lassign [report_figure "macro read report" read_report.tcl \
    [list [file join $dir read.dat] $readfile $vdd 3.5] access_ns] macro_access report
if {$macro_access <= 0} {fail "macro read report gave no access_ns:\n$report"}

#-----------------------------------------------------------------------
# 7. The transistor write bench
#-----------------------------------------------------------------------

# benches/write.sp as it stands; meas/write_report.tcl times the far
# cell from its wordline's rise, the interval that t_write_settle models.
write_text model_write.sp "[localise [read_text [file join $root benches write.sp]]]\n"
run_deck model_write {write.dat neighbour.dat}
lassign [report_figure "macro write report" write_report.tcl [list [file join $dir write.dat] \
    [file join $dir neighbour.dat] [file join $root benches write_cases.txt] $vdd] settle_ns] \
    macro_write_settle report
if {[regexp -line {^missed case .*$} $report missed]} {
    fail "macro write report: $missed"
}
if {$macro_write_settle <= 0} {fail "macro write report gave no settle_ns:\n$report"}

#-----------------------------------------------------------------------
# Figures
#-----------------------------------------------------------------------

foreach name $times {
    puts [format "%s_ns = %.4f" $name [set $name]]
}
puts [format "model_access_ns = %.4f" $model_access]
puts [format "macro_access_ns = %.4f" $macro_access]
puts [format "access_error_pct = %.2f" [expr {100.0 * abs($model_access - $macro_access) / $macro_access}]]
puts [format "macro_write_settle_ns = %.4f" $macro_write_settle]
puts [format "write_settle_error_pct = %.2f" \
    [expr {100.0 * abs($t_write_settle - $macro_write_settle) / $macro_write_settle}]]
