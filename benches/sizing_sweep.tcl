#-----------------------------------------------------------------------
# sizing_sweep.tcl : strike, race, struck-read and energy sweep of bit sizes
#-----------------------------------------------------------------------
# usage: tclsh benches/sizing_sweep.tcl ?-wire WIRE? ?-j SLOTS? ?-reuse yes? ?CANDIDATE ...?
#
# For each candidate of benches/sizing_candidates.tcl (all, or those
# named) a variant of build/netlist/dsrl_bit.spice is written under
# build/sizing/NAME, with a wire capacitor on each of the nine logic
# nodes, and signoff runs on it: strike at ss_hot (recovery) and at
# ff_cold, sf_cold, fs_hot and the fs, 1.08 V, -40 C crossing (race),
# strike_read at ss_hot (wrong reads, the swept instants included),
# energy at tt (word energy on the extracted line loads) and
# cell_leakage at tt (hold current). The WWL and WWLB gate widths are
# summed from the variant netlist. One row a candidate goes to stdout;
# a run that gives no figure prints the reason in place of the row.
#
# WIRE is a capacitance to VSS on every node (1f), 'targets' for the
# wire targets of the compact drawing to VSS (1.5 fF on n1, n2, n4 and
# n7, 2.0 fF on the others), or 'extracted' for every capacitor of
# build/extracted/dsrl_bit.spice on a node or a line, coupling kept.
# With -reuse yes nothing is run: the rows are read from the run folders
# that an earlier sweep of the same candidates and wire left in build/.

set root    [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require meas
set config  signoff/vescar.toml
set cross   benches/crossings.toml
set slots   4
set nodes   {n1 n2 n3 n4 n5 n6 n7 x3 x5}
cd $root

proc fail {message} {
    puts stderr "sizing_sweep: $message"
    exit 1
}

#-----------------------------------------------------------------------
# Candidates
#-----------------------------------------------------------------------
# The candidate file calls 'base' once and 'candidate' for each row.
set base       {}
set candidates {}
proc base {sizes} {
    set ::base $sizes
}
proc candidate {name about changes} {
    if {![regexp {^\w+$} $name]} {error "bad candidate name '$name'"}
    if {[dict exists $::candidates $name]} {error "candidate '$name' given twice"}
    dict set ::candidates $name [dict create about $about changes $changes]
}
if {[catch {source benches/sizing_candidates.tcl} message]} {
    fail "benches/sizing_candidates.tcl: $message"
}
if {![dict size $base] || ![dict size $candidates]} {
    fail "benches/sizing_candidates.tcl gives no base or no candidate"
}
# Options
set wire  1f
set reuse no
while {[string match -* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        -wire   {set wire  [lindex $argv 1]}
        -j      {set slots [lindex $argv 1]}
        -reuse  {set reuse [lindex $argv 1]}
        default {fail "unknown option [lindex $argv 0]"}
    }
    set argv [lrange $argv 2 end]
}
if {![string is integer -strict $slots] || $slots < 1} {fail "-j takes a count of runs, not '$slots'"}

# Wire capacitors of the variant: a list of {net net fF}
proc wire_cards {wire} {
    global nodes
    if {[regexp {^([0-9.]+)f$} $wire -> value]} {
        return [lmap node $nodes {list $node VSS $value}]
    }
    if {$wire eq "targets"} {
        set targets {n1 1.5 n2 1.5 n4 1.5 n7 1.5 n3 2.0 n5 2.0 n6 2.0 x3 2.0 x5 2.0}
        return [lmap node $nodes {list $node VSS [dict get $targets $node]}]
    }
    if {$wire ne "extracted"} {fail "-wire takes a capacitance such as 3f, targets or extracted, not '$wire'"}
    return [extracted_cards build/extracted/dsrl_bit.spice]
}

# Every extracted capacitor that touches a logic node or a line, kept
# between the same two nets; a stack node of a C-element has no name in
# the schematic's dsrl_bit, so its end goes to VSS.
proc extracted_cards {path} {
    global nodes
    set named [concat $nodes {WWL WWLB WBL WBLB RWL RBL}]
    if {![file isfile $path]} {fail "no $path: run make extract"}
    if {[catch {meas::capacitors $path dsrl_bit} capacitors]} {fail $capacitors}
    set sums [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor first second femtofarads
        set ends [lmap net [list $first $second] {
            expr {$net in $named || $net in {VDD VSS} ? $net : "VSS"}
        }]
        if {[lindex $ends 0] ni $named && [lindex $ends 1] ni $named} continue
        if {[lindex $ends 0] eq [lindex $ends 1]} continue
        set pair [lsort $ends]
        set sum [expr {[dict exists $sums $pair] ? [dict get $sums $pair] : 0.0}]
        dict set sums $pair [expr {$sum + $femtofarads}]
    }
    foreach node $nodes {
        if {![llength [dict filter $sums script {pair value} {expr {$node in $pair}}]]} {
            fail "$path: no capacitor on $node"
        }
    }
    set cards {}
    dict for {pair value} $sums {lappend cards [list {*}$pair [format %.4f $value]]}
    return $cards
}
set cards [wire_cards $wire]

# Wire of each logic node in fF, for the record
set wires [dict create]
foreach node $nodes {
    set sum 0.0
    foreach card $cards {
        if {$node in [lrange $card 0 1]} {set sum [expr {$sum + [lindex $card 2]}]}
    }
    dict set wires $node [format %.2f $sum]
}

set chosen [expr {[llength $argv] ? $argv : [dict keys $candidates]}]
foreach name $chosen {
    if {![dict exists $candidates $name]} {fail "no candidate '$name'"}
}

# Sizes of a candidate: the base, or the candidate named by its 'from'
# key, with its changes laid over.
proc sizes {name {seen {}}} {
    if {$name in $seen} {error "candidates [join $seen {, }] name each other in 'from'"}
    set changes [dict get $::candidates $name changes]
    set sizes $::base
    if {[dict exists $changes from]} {
        set parent [dict get $changes from]
        if {![dict exists $::candidates $parent]} {error "$name: no candidate '$parent' to start from"}
        set sizes [sizes $parent [linsert $seen end $name]]
        dict unset changes from
    }
    dict for {instance params} $changes {
        if {![dict exists $sizes $instance]} {error "$name: no base sizes for $instance"}
        dict for {param value} $params {
            if {![dict exists $sizes $instance $param]} {error "$name: $instance has no base $param"}
            dict set sizes $instance $param $value
        }
    }
    return $sizes
}

#-----------------------------------------------------------------------
# Variant netlist
#-----------------------------------------------------------------------
# Every parameter named in the base is set on its instance line of the
# dsrl_bit subcircuit; a parameter that the line lacks is an error, so a
# changed schematic cannot be swept with stale names. The node wire is
# added before the subcircuit ends.
proc variant {name} {
    set sizes [sizes $name]
    set file [open build/netlist/dsrl_bit.spice]
    set text [read $file]
    close $file
    set out {}
    set inside 0
    set done {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+dsrl_bit\s} $line]} {set inside 1}
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
            set index 0
            foreach card $::cards {
                lassign $card first second value
                lappend out [format "xwire%-4d %-5s %-5s cparasitic c=%sf" [incr index] $first $second $value]
            }
        }
        set instance [lindex [split [string trim $line]] 0]
        if {$inside && [dict exists $sizes $instance]} {
            dict for {param value} [dict get $sizes $instance] {
                if {![regsub "\\s$param=\\S+" $line " $param=$value" line]} {
                    error "$name: $instance has no parameter $param in the netlist"
                }
            }
            lappend done $instance
        }
        lappend out $line
    }
    foreach instance [dict keys $sizes] {
        if {$instance ni $done} {error "$name: no instance $instance in dsrl_bit"}
    }
    set folder build/sizing/$name/netlist
    file mkdir $folder
    foreach path [glob build/netlist/*.spice] {
        file copy -force $path $folder
    }
    set file [open $folder/dsrl_bit.spice w]
    puts -nonewline $file "* sizing candidate $name, written by benches/sizing_sweep.tcl\n[join $out \n]"
    close $file
    return $folder/dsrl_bit.spice
}

# Gate width on WWL and WWLB in um: the clock pair of each C-element
# (WL gates the PMOS, WLB the NMOS) and the write gates.
proc gate_widths {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set width [dict create WWL 0.0 WWLB 0.0]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+dsrl_bit\s} $line]} {set inside 1; continue}
        if {$inside && [regexp -nocase {^\.ends} $line]} break
        if {!$inside} continue
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 8] eq "cgce"} {
            # pins A B Y WL WLB VDD VSS
            foreach {pin param} {4 wpc 5 wnc} {
                set net [lindex $words $pin]
                if {![regexp "\\s$param=(\[0-9.\]+)u" $line -> w]} {
                    error "$path: no $param in um on [lindex $words 0]"
                }
                if {[dict exists $width $net]} {dict set width $net [expr {[dict get $width $net] + $w}]}
            }
        } elseif {[regexp {^XM} [lindex $words 0]]} {
            set net [lindex $words 2]
            if {![regexp {\sw=([0-9.]+)u} $line -> w]} {error "$path: no w in um on [lindex $words 0]"}
            if {[dict exists $width $net]} {dict set width $net [expr {[dict get $width $net] + $w}]}
        }
    }
    return $width
}

#-----------------------------------------------------------------------
# Runs
#-----------------------------------------------------------------------
# A job is one bench at one corner of one candidate: {name bench corner}.
proc folder {job} {
    lassign $job name bench corner
    return build/sizing/$name/${bench}_$corner
}

set jobs {}
set widths [dict create]
set broken [dict create]
foreach name $chosen {
    if {[catch {
        set path [variant $name]
        dict set widths $name [gate_widths $path]
    } message]} {
        dict set broken $name $message
        continue
    }
    foreach corner {ss_hot ff_cold sf_cold fs_hot fs_cold} {lappend jobs [list $name strike $corner]}
    lappend jobs [list $name strike_read ss_hot] [list $name energy tt] [list $name cell_leakage tt]
}

# strike_read is the longest run, so it starts first.
set jobs [lsort -command {apply {{a b} {
    expr {([lindex $b 1] eq "strike_read") - ([lindex $a 1] eq "strike_read")}
}}} $jobs]

set running 0
set said [dict create]
proc start {job} {
    global config cross running
    lassign $job name bench corner
    # the crossing is a corner of benches/crossings.toml only
    set file [expr {$corner eq "fs_cold" ? $cross : $config}]
    set command [list signoff sim $file $bench --corner $corner --samples 0 -j 1 --schematic \
        -D netlist=build/sizing/$name/netlist --out [folder $job]]
    set pipe [open "|$command 2>@1" r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list collect $pipe $job]
    incr running
}
proc collect {pipe job} {
    global running said
    dict append said $job [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    catch {close $pipe}
    incr running -1
    set ::tick 1
}
if {$reuse ni {yes no}} {fail "-reuse takes yes or no, not '$reuse'"}
foreach job $jobs {
    if {$reuse} {
        dict set said $job "reused from an earlier run"
        continue
    }
    while {$running >= $slots} {vwait ::tick}
    start $job
}
while {$running > 0} {vwait ::tick}

#-----------------------------------------------------------------------
# Figures
#-----------------------------------------------------------------------

# Slowest strike case of a strike report.
proc worst_case {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set worst {}
    foreach {- case value} [regexp -all -inline -line {^case_(\w+)_ns = (\S+)$} $text] {
        if {$worst eq "" || $value > [lindex $worst 1]} {set worst [list $case $value]}
    }
    if {[regexp -line {^missed = ([1-9]\d*)$} $text -> count]} {return "missed $count"}
    if {$worst eq ""} {error "no case in $path"}
    return [lindex $worst 0]
}

# The reason that signoff gave for a run without figures.
proc reason {job} {
    set text [dict get $::said $job]
    foreach line [split $text \n] {
        if {[regexp {runs? failed|Error|error|no such|not } $line]} {return [string trim $line]}
    }
    return "no figures; see [folder $job]"
}

proc log_of {job} {
    lassign $job name bench corner
    # signoff names the run folder after the corner and any --at setting
    set dirs [glob -nocomplain -types d [folder $job]/spec/$bench/$corner [folder $job]/spec/$bench/${corner}_*]
    if {[llength $dirs] != 1} {error "[llength $dirs] run folders for $bench at $corner in [folder $job]"}
    set dir [lindex $dirs 0]
    # benches without a report print their figures in the run log
    return [expr {$bench in {cell_leakage energy} ? "$dir/run.log" : "$dir/post.log"}]
}

set rows {}
foreach name $chosen {
    if {[dict exists $broken $name]} {
        lappend rows "$name: failed, [dict get $broken $name]"
        continue
    }
    if {[catch {
        set job [list $name strike ss_hot]
        if {[catch {
            set recovery [meas::figure [log_of $job] recovery_ns]
            set case     [worst_case [log_of $job]]
        }]} {error "strike ss_hot: [reason $job]"}
        set race {}
        foreach corner {ff_cold sf_cold fs_hot fs_cold} {
            set job [list $name strike $corner]
            if {[catch {lappend race [meas::figure [log_of $job] race_margin_ps]}]} {
                error "strike $corner: [reason $job]"
            }
        }
        set job [list $name strike_read ss_hot]
        if {[catch {set reads [meas::figure [log_of $job] read_errors]}]} {
            error "strike_read ss_hot: [reason $job]"
        }
        set job [list $name energy tt]
        if {[catch {set word [meas::figure [log_of $job] word_pj]}]} {
            error "energy tt: [reason $job]"
        }
        set job [list $name cell_leakage tt]
        if {[catch {set hold [meas::figure [log_of $job] hold_na]}]} {
            error "cell_leakage tt: [reason $job]"
        }
        set w [dict get $widths $name]
        lappend rows [format "%-22s %6.3f %-12s %6.1f %6.1f %6.1f %6.1f %5d %6.2f %6.2f %6.3f %6.3f" \
            $name $recovery $case {*}$race [expr {int($reads)}] \
            [dict get $w WWL] [dict get $w WWLB] $word $hold]
    } message]} {
        lappend rows "$name: failed, $message"
    }
}

set list [lmap node $nodes {format "%s %s" $node [dict get $wires $node]}]
puts "# Wire $wire, fF a node: [join $list {, }]."
puts "# Strike charge as committed in benches/strike_charge.sp."
puts "# Columns: recovery at ss_hot (ns) and its slowest case; race margin at"
puts "# ff_cold, sf_cold, fs_hot and fs 1.08 V -40 C (ps); wrong struck reads"
puts "# at ss_hot; gate width on WWL and WWLB (um); word energy at tt (pJ,"
puts "# energy bench, extracted line loads); hold current of one cell (nA)."
puts [format "%-22s %6s %-12s %6s %6s %6s %6s %5s %6s %6s %6s %6s" \
    candidate rec_ns case ff_ps sf_ps fs_ps fsc_ps reads wwl_um wwlb_um word_pj hold_na]
puts [join $rows \n]
puts ""
puts "# Candidates"
foreach name $chosen {
    puts "# $name: [dict get $candidates $name about]"
}
