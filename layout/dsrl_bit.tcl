#-----------------------------------------------------------------------
# dsrl_bit.tcl : Magic script drawing the DSRL bit and its 2x2 tile
#-----------------------------------------------------------------------
# Run from the project root, after make netlists:
#   magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#     layout/dsrl_bit.tcl
# Every W and L comes from build/netlist/dsrl_bit.spice, so a resize in
# the schematic redraws without edits. Writes build/layout/dsrl_bit.gds
# and build/layout/dsrl_bit_2x2.gds.
#
# Plan. One NMOS row on VSS (bottom edge), one PMOS row on VDD (top
# edge); neighbours mirrored in y share the rails. The rows are series
# stacks on shared contacts, left to right:
#   tap | CE1< RP> CE3> CE6> CE2< CE5> CE4< X5> X3> CE7< | tap
# A C-element is R C A B Y TG BL (R rail, C clock pair, A and B data
# gates, Y output, TG write gates, BL bitline contact); < is mirrored.
# Neighbours share R or BL contacts. The order comes from a search that
# minimised the extracted wire of the nine logic nodes and of RBL, with
# the write bitline joins kept short; CE3 and CE5 are both unmirrored
# and so are X3 and X5, because the N3/N5 race compares them.
#
# Between the rows a channel holds five levels L0..L4 at a 0.5 um
# pitch: WWL on L1 and WWLB on L3 (metal 2, across the cell); the gate
# contacts of the logic nodes sit on L0, L2 or L4. Each data gate is one
# poly line from the NMOS to the PMOS; each output Y is a metal-1 strap
# from its NMOS to its PMOS drain. A node runs on metal 4 on an even
# level or over a row, or on metal 5 over the NMOS row, reached by a
# via stack and a metal-3 jog at each pin; no node runs over a
# wordline. The bitlines are metal-3 columns, WBLB left, RBL near the
# middle, WBL right. WBL and RBL join their contacts on metal-2 lines
# over the rows; WBLB joins on metal-2 lines over the rails, which the
# mirrored neighbours (same column) share, so that it crosses no data
# gate or output strap. RWL runs on metal 5 over the PMOS row.
#
# Height. The clock and write-gate contacts must reach both wordlines
# without crossing, which takes the two wordline levels and three pin
# levels between the rows. The level pitch is 0.08 um above the metal
# pitch: that costs 0.32 um of height (4.71 um, and as much longer
# bitline columns) and takes about 4% off the node wire, most of it the
# coupling of the pin pads to the wordlines. A device wider than a row
# makes its row taller; none is folded.

set root   [pwd]
set source $root/build/netlist/dsrl_bit.spice
set outdir $root/build/layout

#-----------------------------------------------------------------------
# Netlist reading
#-----------------------------------------------------------------------

# SPICE number with an optional scale suffix, in metres
proc spice_value {text} {
    set text [string tolower [string trim $text]]
    if {[regexp {^([-+0-9.e]+)(meg|[fpnumk])?$} $text -> mant suffix]} {
        set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
        return [expr {$mant * [dict get $scale $suffix]}]
    }
    error "not a number: $text"
}

# Value of a parameter expression such as {wp} or 0.4u, in metres
proc spice_eval {text params} {
    set text [string trim $text "{}' "]
    if {![catch {spice_value $text} value]} {return $value}
    set expression [regsub -all {[A-Za-z_][A-Za-z_0-9]*} $text {[param_lookup \0]}]
    return [expr [subst -nobackslashes $expression]]
}

proc param_lookup {name} {
    upvar 2 params params
    if {![dict exists $params $name]} {error "parameter $name is not set"}
    return [dict get $params $name]
}

# Subcircuits of a netlist: name -> {ports defaults lines}
proc read_subckts {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set subckts [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match "\\**" [lindex $words 0]]} continue
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set current [lindex $words 1]
            set ports {}
            set defaults [dict create]
            foreach word [lrange $words 2 end] {
                if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                    dict set defaults $key [spice_value $value]
                } else {
                    lappend ports $word
                }
            }
            dict set subckts $current [dict create ports $ports defaults $defaults lines {}]
        } elseif {$keyword eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string match {[xX]*} $keyword]} {
            dict with subckts $current {lappend lines $words}
        }
    }
    return $subckts
}

# Flat list of MOS devices under a subcircuit: name -> {model w l nodes}
proc flatten_devices {subckts cell prefix params} {
    set devices [dict create]
    foreach words [dict get $subckts $cell lines] {
        set name [lindex $words 0]
        set plain {}
        set given [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set given $key $value
            } else {
                lappend plain $word
            }
        }
        set model [lindex $plain end]
        set nodes [lrange $plain 0 end-1]
        if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            foreach key {w l} {
                if {![dict exists $given $key]} {error "$prefix$name has no $key"}
            }
            foreach key {ng m} {
                if {[dict exists $given $key] && [spice_eval [dict get $given $key] $params] != 1} {
                    error "$prefix$name: $key other than 1 is not drawn"
                }
            }
            set w [expr {round([spice_eval [dict get $given w] $params] * 1e6 / 0.005) * 0.005}]
            set l [expr {round([spice_eval [dict get $given l] $params] * 1e6 / 0.005) * 0.005}]
            dict set devices $prefix$name [dict create model $model w $w l $l nodes $nodes]
        } elseif {[dict exists $subckts $model]} {
            set inner [dict get $subckts $model defaults]
            dict for {key value} $given {
                dict set inner $key [spice_eval $value $params]
            }
            set devices [dict merge $devices \
                [flatten_devices $subckts $model "$prefix$name." $inner]]
        } else {
            error "$prefix$name: unknown model $model"
        }
    }
    return $devices
}

if {![file exists $source]} {
    puts stderr "dsrl_bit.tcl: $source is missing; run make netlists"
    exit 1
}
set devices [flatten_devices [read_subckts $source] dsrl_bit "" [dict create]]
if {[dict size $devices] != 62} {
    puts stderr "dsrl_bit.tcl: [dict size $devices] devices in $source, 62 expected"
    exit 1
}

proc dev {name key} {
    global devices
    return [dict get $devices $name $key]
}

#-----------------------------------------------------------------------
# Rules used by the plan (um)
#-----------------------------------------------------------------------

set grid       0.005
set rail_half  0.15     ;# metal-1 rail half width
set row_margin 0.31     ;# rail centre to the nearest diffusion
set row_min    0.73     ;# row height that leaves room for the bitline pads
set chan_end   0.28     ;# diffusion edge to the first channel level
set pitch2     0.50     ;# level pitch, wider than metal 2..4 need
set bar_gap    0.20     ;# diffusion edge to a clock or write-gate poly bar
set dogbone    0.30     ;# diffusion height at a contact
set break_step 0.51     ;# contact to contact across a diffusion break
set pad_break  0.65     ;# the same, with gate pads on both contacts
set tap_x      0.47     ;# tap column
set first_x    1.15     ;# first contact column after the tap
set tap_step   0.60     ;# last contact to the right tap
set tap_half   0.225    ;# tap diffusion half width (Act.d, pSD.k)

proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

#-----------------------------------------------------------------------
# Columns
#-----------------------------------------------------------------------
# A column is a dict. Contacts: kind c, role R Y BL int, net. Gates:
# kind g, role clk data tg rwl, pdev, ndev, net, pin (A B I).

proc ce_columns {index bitline a_net b_net} {
    set ce XCE$index
    return [list \
        [dict create kind c role R net rail] \
        [dict create kind g role clk pdev $ce.XMPC ndev $ce.XMNC] \
        [dict create kind c role int] \
        [dict create kind g role data pdev $ce.XMPA ndev $ce.XMNA net $a_net pin A] \
        [dict create kind c role int] \
        [dict create kind g role data pdev $ce.XMPB ndev $ce.XMNB net $b_net pin B] \
        [dict create kind c role Y net n$index] \
        [dict create kind g role tg pdev XMPW$index ndev XMNW$index] \
        [dict create kind c role BL net $bitline]]
}

proc inv_columns {index} {
    return [list \
        [dict create kind c role R net rail] \
        [dict create kind g role data pdev XMPX$index ndev XMNX$index net n$index pin I] \
        [dict create kind c role Y net x$index]]
}

proc rp_columns {} {
    return [list \
        [dict create kind c role R net rail] \
        [dict create kind g role data pdev "" ndev XRP.XMNG net n1 pin A] \
        [dict create kind c role int] \
        [dict create kind g role rwl pdev "" ndev XRP.XMNR] \
        [dict create kind c role BL net RBL]]
}

# Element order: name, mirrored
set order {
    {ce1 1} {rp  0} {ce3 0} {ce6 0} {ce2 1} {ce5 0}
    {ce4 1} {x5 0} {x3 0} {ce7 1}
}
set ce_inputs {1 {n2 n4} 2 {n5 n7} 3 {n2 n6} 4 {n3 n7} 5 {n4 n6} 6 {n1 n7} 7 {x3 x5}}
set ce_bitline {1 WBLB 2 WBL 3 WBLB 4 WBL 5 WBLB 6 WBL 7 WBLB}

set columns {}
foreach entry $order {
    lassign $entry element mirrored
    switch -glob $element {
        ce* {
            set index [string range $element 2 end]
            lassign [dict get $ce_inputs $index] a_net b_net
            set cols [ce_columns $index [dict get $ce_bitline $index] $a_net $b_net]
        }
        x*  {set cols [inv_columns [string range $element 1 end]]}
        rp  {set cols [rp_columns]}
    }
    if {$mirrored} {set cols [lreverse $cols]}
    set cols [lmap col $cols {dict set col element $element}]
    if {[llength $columns]} {
        set last  [lindex $columns end]
        set first [lindex $cols 0]
        set shared [expr {[dict get $last role] eq [dict get $first role] &&
                          [dict get $last role] in {R BL} &&
                          [dict get $last net] eq [dict get $first net]}]
        if {$shared} {
            set cols [lrange $cols 1 end]
        } else {
            lappend columns [dict create kind break]
        }
    }
    lappend columns {*}$cols
}

# Clock gates: pairs share an R contact; a single one uses its R column
# to bring the NMOS gate up, so the gate beyond that R keeps clear.
set count [llength $columns]
for {set i 0} {$i < $count} {incr i} {
    set col [lindex $columns $i]
    if {[dict get $col kind] ne "g" || [dict get $col role] ni {clk tg}} continue
    set role [dict get $col role]
    set hub [expr {$role eq "clk" ? "R" : "BL"}]
    foreach step {-1 1} {
        set j [expr {$i + $step}]
        if {$j < 0 || $j >= $count} continue
        set near [lindex $columns $j]
        if {[dict get $near kind] eq "c" && [dict get $near role] eq $hub} {
            set hub_index $j
        }
    }
    set other [expr {2 * $hub_index - $i}]
    set paired [expr {$other >= 0 && $other < $count &&
                      [dict get [lindex $columns $other] kind] eq "g" &&
                      [dict get [lindex $columns $other] role] eq $role}]
    lset columns $i [dict merge $col [dict create hub $hub_index paired $paired]]
    if {$role eq "clk" && !$paired && $other >= 0 && $other < $count &&
        [dict get [lindex $columns $other] kind] eq "g"} {
        set neighbour [lindex $columns $other]
        dict set neighbour clear 1
        lset columns $other $neighbour
    }
}

# Contact to gate distance of the gate column at index
proc gate_distance {index} {
    global columns dogbone
    set col [lindex $columns $index]
    set distance 0
    foreach side {pdev ndev} {
        set name [dict get $col $side]
        if {$name eq ""} continue
        set w [dev $name w]
        set l [dev $name l]
        set base [expr {$w < 0.3 ? 0.22 : 0.19}]
        # a taller neighbour on a shared contact runs beside this poly
        foreach step {-2 2} {
            set near [lindex $columns [expr {$index + $step}]]
            set between [lindex $columns [expr {$index + $step / 2}]]
            if {$near eq "" || [dict get $between kind] ne "c" || [dict get $near kind] ne "g"} continue
            set other [dict get $near $side]
            if {$other ne "" && max([dev $other w], $dogbone) > max($w, $dogbone)} {
                set base 0.22
            }
        }
        set distance [expr {max($distance, $l / 2.0 + $base)}]
    }
    # a data pad beside an output strap, or beside a single clock's
    # rising poly, needs more room than the contact rule
    if {[dict exists $col pin] && [dict get $col pin] in {B I}} {
        set distance [expr {max($distance, [dict get $col pin] eq "B" ? 0.39 : 0.46)}]
    }
    if {[dict exists $col clear]} {set distance [expr {max($distance, 0.46)}]}
    # a single clock brings its PMOS pad past the rising NMOS poly
    if {[dict get $col role] eq "clk" && ![dict get $col paired]} {
        set distance [expr {max($distance, 0.40)}]
    }
    return [snap $distance]
}

# Gate pads on a contact column: a write bitline contact carries both
# write gates' pads, a rail contact the NMOS pad of a single clock
proc has_pad {index} {
    global columns
    set col [lindex $columns $index]
    if {[dict get $col kind] ne "c"} {return 0}
    if {[dict get $col role] eq "BL" && [dict get $col net] ne "RBL"} {return 1}
    if {[dict get $col role] ne "R"} {return 0}
    foreach other $columns {
        if {[dict get $other kind] eq "g" && [dict get $other role] eq "clk" &&
            [dict get $other hub] == $index && ![dict get $other paired]} {return 1}
    }
    return 0
}

set x $first_x
set previous ""
for {set i 0} {$i < $count} {incr i} {
    set col [lindex $columns $i]
    switch [dict get $col kind] {
        c {
            if {$previous eq "g"} {set x [expr {$x + $distance}]}
            dict set col x [snap $x]
        }
        g {
            set distance [gate_distance $i]
            set x [expr {$x + $distance}]
            dict set col x [snap $x]
            dict set col d $distance
        }
        break {
            set step $break_step
            if {[has_pad [expr {$i - 1}]] && [has_pad [expr {$i + 1}]]} {set step $pad_break}
            set x [expr {$x + $step}]
        }
    }
    set previous [dict get $col kind]
    lset columns $i $col
}
set tap_right [snap [expr {$x + $tap_step}]]
set width [snap [expr {$tap_right + $tap_x}]]

#-----------------------------------------------------------------------
# Heights
#-----------------------------------------------------------------------

set wn 0
set wp 0
dict for {name data} $devices {
    set w [expr {max([dict get $data w], $dogbone)}]
    if {[dict get $data model] eq "sg13_lv_nmos"} {
        set wn [expr {max($wn, $w)}]
    } else {
        set wp [expr {max($wp, $w)}]
    }
}
set wn [expr {max($wn, $row_min)}]
set wp [expr {max($wp, $row_min)}]
set ntop [snap [expr {$row_margin + $wn}]]
for {set k 0} {$k < 5} {incr k} {
    set level($k) [snap [expr {$ntop + $chan_end + $k * $pitch2}]]
}
set pbot   [snap [expr {$level(4) + $chan_end}]]
set height [expr {ceil(($pbot + $wp + $row_margin) / 0.01) * 0.01}]
set height [snap $height]
set pbar [snap [expr {$pbot - $bar_gap}]]
set nbar [snap [expr {$ntop + $bar_gap}]]
# metal-2 lines over the rows: bitline joins
set row_p0 [snap [expr {$pbot + 0.15}]]
set row_p1 [snap [expr {$pbot + 0.58}]]
set row_n0 [snap [expr {$ntop - 0.15}]]
set row_n1 [snap [expr {$ntop - 0.58}]]
# metal-4 node levels over the rows
set level(-2) $row_n1
set level(-1) $row_n0
set level(5)  $row_p0
set level(6)  $row_p1

#-----------------------------------------------------------------------
# Drawing helpers
#-----------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via between metal n and n+1, both enclosures along x
proc via {n x y} {
    square via$n $x $y 0.1
    rect m$n [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect m[expr {$n + 1}] [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
}

# Poly contact with its poly pad; the metal-1 pad is drawn by the caller
proc poly_contact {x y} {
    square poly $x $y 0.15
    square pc $x $y 0.08
}

#-----------------------------------------------------------------------
# Devices
#-----------------------------------------------------------------------

proc draw_device {name x y distance} {
    set model [dev $name model]
    set w [dev $name w]
    set l [dev $name l]
    set cell d_[string map {. _} $name]
    load $cell -silent
    set params [dict merge [sg13g2::${model}_defaults] [dict create \
        w $w l $l nf 1 m 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 \
        doports 0 gate_to_diffcont [snap [expr {$distance - $l / 2.0}]]]]
    sg13g2::${model}_draw $params
    load dsrl_bit_raw -silent
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

load dsrl_bit_raw -silent
foreach col $columns {
    if {[dict get $col kind] ne "g"} continue
    set x [dict get $col x]
    if {[dict get $col pdev] ne ""} {
        set w [expr {max([dev [dict get $col pdev] w], $dogbone)}]
        draw_device [dict get $col pdev] $x [snap [expr {$pbot + $w / 2.0}]] [dict get $col d]
    }
    set w [expr {max([dev [dict get $col ndev] w], $dogbone)}]
    draw_device [dict get $col ndev] $x [snap [expr {$ntop - $w / 2.0}]] [dict get $col d]
}

# gate edges of a device: top of the NMOS gate, bottom of the PMOS gate
proc n_gate_top {name} {
    global ntop dogbone
    set w [dev $name w]
    return [snap [expr {$ntop - max($w, $dogbone) / 2.0 + $w / 2.0}]]
}
proc p_gate_bottom {name} {
    global pbot dogbone
    set w [dev $name w]
    return [snap [expr {$pbot + max($w, $dogbone) / 2.0 - $w / 2.0}]]
}

#-----------------------------------------------------------------------
# Rails, wells and taps
#-----------------------------------------------------------------------

rect m1 0 [expr {-$rail_half}] $width $rail_half
rect m1 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]
rect nwell 0 [expr {$pbot - 0.31}] $width [expr {$height + 0.47}]
foreach x [list $tap_x $tap_right] {
    square psd $x 0 $tap_half
    square psc $x 0 0.08
    square nsd $x $height $tap_half
    square nsc $x $height 0.08
}

# stack contacts get metal-1 of the minimum area
foreach col $columns {
    if {[dict get $col kind] ne "c" || [dict get $col role] ni {int BL}} continue
    set x [dict get $col x]
    rect m1 [expr {$x - 0.13}] [expr {$ntop - 0.43}] [expr {$x + 0.13}] [expr {$ntop - 0.07}]
    if {[dict get $col element] ne "rp"} {
        rect m1 [expr {$x - 0.13}] [expr {$pbot + 0.07}] [expr {$x + 0.13}] [expr {$pbot + 0.43}]
    }
}

foreach col $columns {
    if {[dict get $col kind] ne "c" || [dict get $col role] ne "R"} continue
    set x [dict get $col x]
    rect m1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$ntop - 0.2}]
    # the read port has no PMOS above its rail contact
    set has_p 0
    foreach other $columns {
        if {[dict get $other kind] eq "g" && [dict get $other pdev] ne "" &&
            abs([dict get $other x] - $x) < 0.6} {set has_p 1}
    }
    if {$has_p} {
        rect m1 [expr {$x - 0.13}] [expr {$pbot + 0.2}] [expr {$x + 0.13}] $height
    }
}

#-----------------------------------------------------------------------
# Clock and write gates
#-----------------------------------------------------------------------
# Clock: PMOS (WWL) pad on L1, NMOS (WWLB) pad on L3. Write gates:
# NMOS (WWL) pad on L1, PMOS (WWLB) pad on L3. Poly bars beside the
# rows join a pair, so the two polys of a column never cross.

set pads {}
proc gate_pad {x y} {
    global pads
    poly_contact $x $y
    rect m1 [expr {$x - 0.225}] [expr {$y - 0.105}] [expr {$x + 0.225}] [expr {$y + 0.105}]
    via 1 $x $y
}

set done {}
for {set i 0} {$i < $count} {incr i} {
    set col [lindex $columns $i]
    if {[dict get $col kind] ne "g" || [dict get $col role] ni {clk tg}} continue
    set x   [dict get $col x]
    set hub [lindex $columns [dict get $col hub]]
    set hx  [dict get $hub x]
    set pdev [dict get $col pdev]
    set ndev [dict get $col ndev]
    set lp [dev $pdev l]
    set ln [dev $ndev l]
    # poly from each gate to the bars
    rect poly [expr {$x - $lp / 2.0}] [expr {$pbar - 0.065}] [expr {$x + $lp / 2.0}] [p_gate_bottom $pdev]
    rect poly [expr {$x - $ln / 2.0}] [n_gate_top $ndev] [expr {$x + $ln / 2.0}] [expr {$nbar + 0.065}]
    set xl [expr {min($x, $hx)}]
    set xr [expr {max($x, $hx)}]
    if {[dict get $col role] eq "clk"} {
        if {[dict get $col paired]} {
            if {[lsearch $done [dict get $col hub]] >= 0} continue
            lappend done [dict get $col hub]
            set other [lindex $columns [expr {2 * [dict get $col hub] - $i}]]
            set ox [dict get $other x]
            set opdev [dict get $other pdev]
            set ondev [dict get $other ndev]
            rect poly [expr {$ox - [dev $opdev l] / 2.0}] [expr {$pbar - 0.065}] [expr {$ox + [dev $opdev l] / 2.0}] [p_gate_bottom $opdev]
            rect poly [expr {$ox - [dev $ondev l] / 2.0}] [n_gate_top $ondev] [expr {$ox + [dev $ondev l] / 2.0}] [expr {$nbar + 0.065}]
            set xa [expr {min($x, $ox)}]
            set xb [expr {max($x, $ox)}]
            rect poly [expr {$xa - 0.065}] [expr {$pbar - 0.065}] [expr {$xb + 0.065}] [expr {$pbar + 0.065}]
            rect poly [expr {$xa - 0.065}] [expr {$nbar - 0.065}] [expr {$xb + 0.065}] [expr {$nbar + 0.065}]
            # PMOS down at xa to WWL, NMOS up at xb to WWLB
            rect poly [expr {$xa - 0.065}] $level(1) [expr {$xa + 0.065}] $pbar
            rect poly [expr {$xb - 0.065}] $nbar [expr {$xb + 0.065}] $level(3)
            gate_pad $xa $level(1)
            gate_pad $xb $level(3)
        } else {
            # PMOS down at the gate, NMOS across to its R column and up
            rect poly [expr {$x - 0.065}] $level(1) [expr {$x + 0.065}] $pbar
            rect poly [expr {$xl - 0.065}] [expr {$nbar - 0.065}] [expr {$xr + 0.065}] [expr {$nbar + 0.065}]
            rect poly [expr {$hx - 0.065}] $nbar [expr {$hx + 0.065}] $level(3)
            gate_pad $x $level(1)
            gate_pad $hx $level(3)
        }
    } else {
        # both write gates meet at the bitline column
        rect poly [expr {$xl - 0.065}] [expr {$pbar - 0.065}] [expr {$xr + 0.065}] [expr {$pbar + 0.065}]
        rect poly [expr {$xl - 0.065}] [expr {$nbar - 0.065}] [expr {$xr + 0.065}] [expr {$nbar + 0.065}]
        if {[lsearch $done [dict get $col hub]] >= 0} continue
        lappend done [dict get $col hub]
        rect poly [expr {$hx - 0.065}] $level(3) [expr {$hx + 0.065}] $pbar
        rect poly [expr {$hx - 0.065}] $nbar [expr {$hx + 0.065}] $level(1)
        gate_pad $hx $level(3)
        gate_pad $hx $level(1)
    }
}

# wordlines
rect m2 0 [expr {$level(1) - 0.1}] $width [expr {$level(1) + 0.1}]
rect m2 0 [expr {$level(3) - 0.1}] $width [expr {$level(3) + 0.1}]

#-----------------------------------------------------------------------
# Output straps
#-----------------------------------------------------------------------

foreach col $columns {
    if {[dict get $col kind] ne "c" || [dict get $col role] ne "Y"} continue
    set x [dict get $col x]
    rect m1 [expr {$x - 0.08}] [expr {$ntop - 0.2}] [expr {$x + 0.08}] [expr {$pbot + 0.2}]
}

#-----------------------------------------------------------------------
# Bitlines
#-----------------------------------------------------------------------
# WBL and RBL join on the inner row lines; WBLB has its pads on the
# outer ones and drops to lines over the rails. The read port sits in
# the middle of the row, so that its RBL column (the rail contact
# nearest its bitline contact) can stand midway between a WBLB and a
# WBL contact, which carry the other two columns.

set bitline_cols [dict create]
set rails {}
foreach col $columns {
    if {[dict get $col kind] ne "c"} continue
    if {[dict get $col role] eq "BL"} {
        dict lappend bitline_cols [dict get $col net] [dict get $col x]
    }
    if {[dict get $col role] eq "R"} {lappend rails [dict get $col x]}
}
# RBL at the rail contact nearest the read port's bitline contact; WBLB
# and WBL at the pair of their contacts whose middle is nearest to it
set rbl_contact [lindex [dict get $bitline_cols RBL] 0]
set near [lsort -real -command [list apply {{m a b} {
    expr {abs($a - $m) < abs($b - $m) ? -1 : (abs($a - $m) > abs($b - $m) ? 1 : 0)}
}} $rbl_contact] $rails]
set bitline_x [dict create RBL [lindex $near 0]]
set best_offset ""
foreach xw [dict get $bitline_cols WBLB] {
    foreach xb [dict get $bitline_cols WBL] {
        set off [expr {abs(($xw + $xb) / 2.0 - [dict get $bitline_x RBL])}]
        if {$best_offset eq "" || $off < $best_offset} {
            set best_offset $off
            dict set bitline_x WBLB $xw
            dict set bitline_x WBL $xb
        }
    }
}

# RBL and WBL share the inner NMOS row line, so their spans must not meet
set wbl_span [concat [dict get $bitline_cols WBL] [dict get $bitline_x WBL]]
set rbl_span [concat [dict get $bitline_cols RBL] [dict get $bitline_x RBL]]
if {[tcl::mathfunc::min {*}$wbl_span] - [tcl::mathfunc::max {*}$rbl_span] < 0.5 &&
    [tcl::mathfunc::min {*}$rbl_span] - [tcl::mathfunc::max {*}$wbl_span] < 0.5} {
    puts stderr "dsrl_bit.tcl: the RBL and WBL row lines meet; reorder the elements"
    exit 1
}

set lines {WBL {n0 p0} RBL {n0} WBLB {n1 p1}}
foreach {net rows} $lines {
    set xs [concat [dict get $bitline_cols $net] [dict get $bitline_x $net]]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
    foreach row $rows {
        set y [set row_$row]
        # WBLB drops from its outer pads to a line over the rail
        set line_y $y
        if {$net eq "WBLB"} {
            set line_y [expr {[string index $row 0] eq "p" ? $height : 0}]
        }
        rect m2 $x1 [expr {$line_y - 0.1}] $x2 [expr {$line_y + 0.1}]
        via 2 [dict get $bitline_x $net] $line_y
        foreach x [dict get $bitline_cols $net] {
            if {[string index $row 0] eq "p"} {
                rect m1 [expr {$x - 0.13}] [expr {$pbot + 0.07}] [expr {$x + 0.13}] [expr {$y + 0.105}]
            } else {
                rect m1 [expr {$x - 0.13}] [expr {$y - 0.105}] [expr {$x + 0.13}] [expr {$ntop - 0.07}]
            }
            via 1 $x $y
            rect m2 [expr {$x - 0.1}] [expr {min($y, $line_y) - 0.1}] [expr {$x + 0.1}] [expr {max($y, $line_y) + 0.1}]
        }
    }
    set x [dict get $bitline_x $net]
    rect m3 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
}

#-----------------------------------------------------------------------
# Read wordline
#-----------------------------------------------------------------------
# Pad on L4, metal-3 up over the empty PMOS row, RWL on metal 5 there.

set occupied [dict create]
proc occupy {layer level net x1 x2} {
    global occupied
    dict lappend occupied $layer,$level [list $net $x1 $x2]
}

foreach col $columns {
    if {[dict get $col kind] ne "g" || [dict get $col role] ne "rwl"} continue
    set x [dict get $col x]
    set ndev [dict get $col ndev]
    set ln [dev $ndev l]
    rect poly [expr {$x - $ln / 2.0}] [n_gate_top $ndev] [expr {$x + $ln / 2.0}] $level(4)
    poly_contact $x $level(4)
    rect m1 [expr {$x - 0.225}] [expr {$level(4) - 0.105}] [expr {$x + 0.225}] [expr {$level(4) + 0.105}]
    via 1 $x $level(4)
    rect m2 [expr {$x - 0.37}] [expr {$level(4) - 0.1}] [expr {$x + 0.37}] [expr {$level(4) + 0.1}]
    via 2 $x $level(4)
    rect m3 [expr {$x - 0.13}] [expr {$level(4) - 0.28}] [expr {$x + 0.13}] [expr {$level(5) + 0.28}]
    via 3 $x $level(5)
    rect m4 [expr {$x - 0.37}] [expr {$level(5) - 0.1}] [expr {$x + 0.37}] [expr {$level(5) + 0.1}]
    via 4 $x $level(5)
    rect m5 0 [expr {$level(5) - 0.1}] $width [expr {$level(5) + 0.1}]
    occupy m1 4 RWL [expr {$x - 0.225}] [expr {$x + 0.225}]
    occupy m2 4 RWL [expr {$x - 0.37}] [expr {$x + 0.37}]
    foreach k {3 4 5 6} {occupy m3 $k RWL [expr {$x - 0.13}] [expr {$x + 0.13}]}
    occupy m4 5 RWL [expr {$x - 0.37}] [expr {$x + 0.37}]
    occupy m5 5 RWL 0 $width
    set rwl_x $x
}

#-----------------------------------------------------------------------
# Logic nodes
#-----------------------------------------------------------------------
# Each node takes one level and one layer, first fit with the longest
# nodes placed first.

# straps and bitline columns block every level
foreach col $columns {
    if {[dict get $col kind] ne "c" || [dict get $col role] ne "Y"} continue
    foreach k {0 2 4} {
        occupy m1 $k [dict get $col net] [expr {[dict get $col x] - 0.08}] [expr {[dict get $col x] + 0.08}]
    }
}
dict for {net x} $bitline_x {
    foreach k {-2 -1 0 1 2 3 4 5 6} {occupy m3 $k $net [expr {$x - 0.1}] [expr {$x + 0.1}]}
}

# pins: net -> list of {x via_x kind m1_left m1_right}
set pins [dict create]
for {set i 0} {$i < $count} {incr i} {
    set col [lindex $columns $i]
    if {[dict get $col kind] eq "break"} continue
    set x [dict get $col x]
    if {[dict get $col kind] eq "c" && [dict get $col role] eq "Y"} {
        dict lappend pins [dict get $col net] [list $x $x Y [expr {$x - 0.15}] [expr {$x + 0.15}]]
    }
    if {[dict get $col kind] ne "g" || [dict get $col role] ne "data"} continue
    set kind [dict get $col pin]
    if {$kind eq "A"} {
        set pin [list $x $x A [expr {$x - 0.225}] [expr {$x + 0.225}]]
    } else {
        # pad and via lean away from the neighbouring strap
        set left  [dict get [lindex $columns [expr {$i - 1}]] role]
        set away [expr {$left eq "Y" ? 1 : -1}]
        set vx [expr {$x + 0.12 * $away}]
        set ends [list [expr {$x + 0.345 * $away}] [expr {$x - 0.13 * $away}]]
        set pin [list $x $vx $kind [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
    }
    dict lappend pins [dict get $col net] $pin
}

proc fits {layer level net x1 x2 gap} {
    global occupied
    if {![dict exists $occupied $layer,$level]} {return 1}
    foreach item [dict get $occupied $layer,$level] {
        lassign $item other o1 o2
        if {$other eq $net} continue
        if {$x1 < $o2 + $gap - 1e-6 && $o1 < $x2 + $gap - 1e-6} {return 0}
    }
    return 1
}

set order_nets [lsort -command {apply {{a b} {
    global pins
    set sa [lmap p [dict get $pins $a] {lindex $p 1}]
    set sb [lmap p [dict get $pins $b] {lindex $p 1}]
    set da [expr {[tcl::mathfunc::max {*}$sa] - [tcl::mathfunc::min {*}$sa]}]
    set db [expr {[tcl::mathfunc::max {*}$sb] - [tcl::mathfunc::min {*}$sb]}]
    return [expr {$da < $db ? 1 : ($da > $db ? -1 : 0)}]
}}} [dict keys $pins]]

# A pin off its node's level climbs in metal 3 from a stub on its own
# level; the trunk lies on metal 2 or metal 4.
proc pin_plan {net pin j k layer} {
    lassign $pin x vx kind m1a m1b
    set plan [list [list m1 $j $m1a $m1b 0.18]]
    if {$j == $k && $layer eq "m2"} {return $plan}
    lappend plan [list m2 $j [expr {$vx - 0.37}] [expr {$vx + 0.37}] 0.21]
    # metal-3 pads reach the neighbouring levels too
    for {set m [expr {min($j, $k) - 1}]} {$m <= max($j, $k) + 1} {incr m} {
        lappend plan [list m3 $m [expr {$vx - 0.13}] [expr {$vx + 0.13}] 0.21]
    }
    if {$layer eq "m5"} {
        lappend plan [list m4 $k [expr {$vx - 0.37}] [expr {$vx + 0.37}] 0.21]
    }
    return $plan
}

proc plan_fits {net plan} {
    foreach item $plan {
        lassign $item layer level x1 x2 gap
        if {![fits $layer $level $net $x1 $x2 $gap]} {return 0}
    }
    return 1
}

# Estimated wire of a trunk and its jogs, in um of lone metal: each um
# of metal 3 jog, each um of trunk, and each um that runs beside another
# node's trunk or over a wordline counts.
proc route_cost {net k layer x1 x2 trial} {
    global route pins level
    set cost [expr {$x2 - $x1}]
    dict for {pin_x j} $trial {
        set cost [expr {$cost + 2.0 * abs($level($j) - $level($k))}]
    }
    dict for {other choice} $route {
        lassign $choice ok olayer
        set vias [lmap p [dict get $pins $other] {lindex $p 1}]
        set overlap [expr {min($x2, [tcl::mathfunc::max {*}$vias]) - max($x1, [tcl::mathfunc::min {*}$vias])}]
        if {$overlap <= 0} continue
        set apart [expr {abs($ok - $k)}]
        if {$apart == 0} {
            set weight 2.0
        } elseif {$apart == 1} {
            set weight 1.0
        } elseif {$apart == 2 && $olayer eq $layer} {
            set weight 0.6
        } else {
            set weight 0.1
        }
        set cost [expr {$cost + $weight * $overlap}]
    }
    # the wordlines lie on levels 1 and 3
    foreach wl {1 3} {
        if {abs($wl - $k) <= 1} {set cost [expr {$cost + 0.5 * ($x2 - $x1)}]}
    }
    return $cost
}

# Nets in the given order, each on its cheapest free option; a net that
# finds no room moves to the front and the routing starts again, a
# bounded number of times.
proc route_nets {order_nets} {
    global pins occupied route pin_level failed
    set route [dict create]
    set pin_level [dict create]
    foreach net $order_nets {
        set vias [lmap p [dict get $pins $net] {lindex $p 1}]
        set x1 [expr {[tcl::mathfunc::min {*}$vias] - 0.145}]
        set x2 [expr {[tcl::mathfunc::max {*}$vias] + 0.145}]
        set chosen ""
        set best_cost ""
        # metal 4 on even levels, metal 5 only over the NMOS row, so that
        # no two trunks run side by side at the minimum space and none
        # runs over a wordline; of the options that fit, the one with the
        # least estimated wire is kept
        foreach option {
            {2 m4} {0 m4} {4 m4} {-2 m4} {6 m4} {-1 m5}
        } {
            lassign $option k layer
            if {![fits $layer $k $net $x1 $x2 0.21]} continue
            set plans {}
            set trial [dict create]
            foreach pin [dict get $pins $net] {
                set found ""
                foreach j [lsort -command [list apply {{k a b} {
                    expr {abs($a - $k) - abs($b - $k)}}} $k] {0 2 4}] {
                    set plan [pin_plan $net $pin $j $k $layer]
                    if {[plan_fits $net [concat {*}$plans $plan]] && [plan_fits $net $plan]} {
                        set found [list $j $plan]
                        break
                    }
                }
                if {$found eq ""} break
                lappend plans [lindex $found 1]
                dict set trial [lindex $pin 1] [lindex $found 0]
            }
            if {[llength $plans] == [llength [dict get $pins $net]]} {
                set cost [route_cost $net $k $layer $x1 $x2 $trial]
                if {$best_cost eq "" || $cost < $best_cost} {
                    set best_cost $cost
                    set chosen $option
                    set best_plans $plans
                    set best_trial $trial
                }
            }
        }
        if {$chosen eq ""} {
            set failed $net
            return 0
        }
        set plans $best_plans
        set trial $best_trial
        lassign $chosen k layer
        dict set route $net $chosen
        occupy $layer $k $net $x1 $x2
        foreach plan $plans {
            foreach item $plan {
                lassign $item olayer olevel o1 o2
                occupy $olayer $olevel $net $o1 $o2
            }
        }
        foreach pin [dict get $pins $net] {
            dict set pin_level $net,[lindex $pin 1] [dict get $trial [lindex $pin 1]]
        }
    }
    return 1
}

set fixed $occupied
for {set attempt 0} {$attempt < 40} {incr attempt} {
    set occupied $fixed
    if {[route_nets $order_nets]} break
    set order_nets [concat [list $failed] [lsearch -all -inline -not -exact $order_nets $failed]]
}
if {$attempt == 40} {
    puts stderr "dsrl_bit.tcl: the logic nodes do not fit the channel levels ($failed)"
    exit 1
}

# draw the nodes
for {set i 0} {$i < $count} {incr i} {
    set col [lindex $columns $i]
    if {[dict get $col kind] ne "g" || [dict get $col role] ne "data"} continue
    set net [dict get $col net]
    set x [dict get $col x]
    set vx $x
    foreach pin [dict get $pins $net] {
        if {[lindex $pin 0] == $x} {set vx [lindex $pin 1]}
    }
    set j [dict get $pin_level $net,$vx]
    set ndev [dict get $col ndev]
    set pdev [dict get $col pdev]
    if {$pdev ne ""} {
        # each half keeps its own gate length; the step lies on L1
        set ln [dev $ndev l]
        set lp [dev $pdev l]
        rect poly [expr {$x - $ln / 2.0}] [n_gate_top $ndev] [expr {$x + $ln / 2.0}] $level(1)
        rect poly [expr {$x - $lp / 2.0}] $level(1) [expr {$x + $lp / 2.0}] [p_gate_bottom $pdev]
    } else {
        set ln [dev $ndev l]
        rect poly [expr {$x - $ln / 2.0}] [n_gate_top $ndev] [expr {$x + $ln / 2.0}] $level($j)
    }
    poly_contact $x $level($j)
}
dict for {net pinlist} $pins {
    lassign [dict get $route $net] k layer
    set y $level($k)
    set vias {}
    foreach pin $pinlist {
        lassign $pin x vx kind m1a m1b
        lappend vias $vx
        set j [dict get $pin_level $net,$vx]
        set yj $level($j)
        rect m1 $m1a [expr {$yj - 0.105}] $m1b [expr {$yj + 0.105}]
        via 1 $vx $yj
        if {$j == $k && $layer eq "m2"} continue
        rect m2 [expr {$vx - 0.37}] [expr {$yj - 0.1}] [expr {$vx + 0.37}] [expr {$yj + 0.1}]
        via 2 $vx $yj
        rect m3 [expr {$vx - 0.13}] [expr {min($y, $yj) - 0.28}] [expr {$vx + 0.13}] [expr {max($y, $yj) + 0.28}]
        if {$layer eq "m4"} {
            via 3 $vx $y
        } elseif {$layer eq "m5"} {
            via 3 $vx $y
            rect m4 [expr {$vx - 0.37}] [expr {$y - 0.1}] [expr {$vx + 0.37}] [expr {$y + 0.1}]
            via 4 $vx $y
        } elseif {$j != $k} {
            via 2 $vx $y
        }
    }
    rect $layer [expr {[tcl::mathfunc::min {*}$vias] - 0.145}] [expr {$y - 0.1}] \
        [expr {[tcl::mathfunc::max {*}$vias] + 0.145}] [expr {$y + 0.1}]
}

#-----------------------------------------------------------------------
# Flat cell, labels and ports
#-----------------------------------------------------------------------

load dsrl_bit_raw
select top cell
flatten dsrl_bit
load dsrl_bit
cellname delete dsrl_bit_raw

# a short piece of metal under each label, so the label lies on a shape
# of the cell that carries it
proc port_label {name layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc node_label {name layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
}

set mid [snap [expr {$width / 2.0}]]
port_label WWL  m2 $mid $level(1) 1
port_label WWLB m2 $mid $level(3) 2
port_label WBL  m3 [dict get $bitline_x WBL] [expr {$height / 2.0}] 3
port_label WBLB m3 [dict get $bitline_x WBLB] [expr {$height / 2.0}] 4
port_label RWL  m5 $mid $level(5) 5
port_label RBL  m3 [dict get $bitline_x RBL] [expr {$height / 2.0}] 6
port_label VDD  m1 $mid $height 7
port_label VSS  m1 $mid 0 8
foreach col $columns {
    if {[dict get $col kind] eq "c" && [dict get $col role] eq "Y"} {
        node_label [dict get $col net] m1 [dict get $col x] [expr {($ntop + $pbot) / 2.0}]
    }
}

file mkdir $outdir
gds write $outdir/dsrl_bit.gds

#-----------------------------------------------------------------------
# 2x2 tile
#-----------------------------------------------------------------------
# Columns mirror about x = width, rows about y = height, so neighbours
# share the rails and the tap column.

load dsrl_bit_2x2 -silent
box values 0 0 0 0
getcell dsrl_bit child 0 0 parent 0 0
getcell dsrl_bit h child 0 0 parent [expr {2 * $width}]um 0
getcell dsrl_bit v child 0 0 parent 0 [expr {2 * $height}]um
getcell dsrl_bit 180 child 0 0 parent [expr {2 * $width}]um [expr {2 * $height}]um

set index 1
foreach row {0 1} {
    set y0 [expr {$row * 2 * $height}]
    set sign [expr {$row ? -1 : 1}]
    foreach {name layer y} [list WWL m2 $level(1) WWLB m2 $level(3) RWL m5 $level(5)] {
        port_label $name$row $layer $mid [expr {$y0 + $sign * $y}] $index
        incr index
    }
}
foreach column {0 1} {
    set x0 [expr {$column * 2 * $width}]
    set sign [expr {$column ? -1 : 1}]
    foreach name {WBL WBLB RBL} {
        port_label $name$column m3 [expr {$x0 + $sign * [dict get $bitline_x $name]}] [expr {$height / 2.0}] $index
        incr index
    }
}
port_label VDD m1 $mid $height $index
port_label VSS m1 $mid 0 [incr index]
# the two VSS rails meet in a strap beyond the left edge, as the
# array's end column would join them
rect m1 -0.5 [expr {-$rail_half}] -0.3 [expr {2 * $height + $rail_half}]
rect m1 -0.5 [expr {-$rail_half}] 0 $rail_half
rect m1 -0.5 [expr {2 * $height - $rail_half}] 0 [expr {2 * $height + $rail_half}]
gds write $outdir/dsrl_bit_2x2.gds

# summary for the build log
puts "dsrl_bit: width $width um, height $height um, area [format %.2f [expr {$width * $height}]] um2"
dict for {net choice} $route {puts "dsrl_bit: $net on L[lindex $choice 0] [lindex $choice 1]"}
quit -noprompt
