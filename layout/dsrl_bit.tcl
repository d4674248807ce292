#-----------------------------------------------------------------------
# dsrl_bit.tcl : Magic script drawing the DSRL bit and its 2x2 tile
#-----------------------------------------------------------------------
# Run from the project root, after make netlists:
#   magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#     layout/dsrl_bit.tcl
# Every W, L and finger count comes from build/netlist/dsrl_bit.spice,
# so a resize in the schematic redraws without edits. Writes
# build/layout/dsrl_bit.gds and build/layout/dsrl_bit_2x2.gds.
#
# Plan. One NMOS row on VSS (bottom edge) and one PMOS row on VDD (top
# edge), each as tall as its widest finger; every device sits against
# the gap between the rows. Each C-element is a group: clock fingers
# at its outer end, then the data gates A and B shared by both rows,
# the output Y, the write gate and the write bitline contact. Groups
# left to right as in the order below; mirrored neighbours share rail
# and bitline contacts.
#
# Gap. Two pad bands by the rows hold the clock and write-gate pads.
# Each logic node has one trunk, on metal 2 on a level of the gap or
# over a row, or on metal 3 between the bands, chosen for the least
# coupling to the trunks beside it. Each data gate is contacted on its
# node's level, and each output strap (metal 1) crosses the gap.
#
# Upper metal. WWL (metal 3) and WWLB (metal 4) run over the NMOS row
# and RWL (metal 4) over the PMOS row; their stubs cross the gap on
# metal 4 only. The bitlines are metal-5 columns, RBL midway between
# WBLB and WBL; each bitline contact climbs to metal 4 in its own row
# and jogs there to its column.

set root   [pwd]
set source $root/build/netlist/dsrl_bit.spice
set outdir $root/build/layout

# Element order, left to right: name, mirrored. A C-element unmirrored
# has its clock fingers on the left; CE3 and CE5 are drawn alike, and
# so are X3 and X5, because the N3/N5 race compares them.
set order {
    {ce1 1} {ce5 0} {rp 1} {ce6 0} {ce4 1} {ce2 1}
    {ce3 0} {x3 1} {x5 1} {ce7 1}
}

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

# Flat list of MOS devices under a subcircuit:
# name -> {model w l ng finger nodes}, sizes in um, finger = w / ng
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
            if {[dict exists $given m] && [spice_eval [dict get $given m] $params] != 1} {
                error "$prefix$name: m other than 1 is not drawn; use ng"
            }
            set ng 1
            if {[dict exists $given ng]} {set ng [expr {round([spice_eval [dict get $given ng] $params])}]}
            set w [expr {[spice_eval [dict get $given w] $params] * 1e6}]
            set l [expr {round([spice_eval [dict get $given l] $params] * 1e6 / 0.005) * 0.005}]
            set finger [expr {round($w / $ng / 0.005) * 0.005}]
            dict set devices $prefix$name [dict create model $model w $w l $l ng $ng \
                finger $finger nodes $nodes]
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
set margin     0.31     ;# rail centre to the far edge of a row
set dogbone    0.32     ;# diffusion height at a contact
set gap_levels 5        ;# routing levels between the rows, bands included
set pitch      0.41     ;# routing level pitch (metal 2)
set band       0.245    ;# row edge to its pad band
set over       0.20     ;# row edge to the routing level over the PMOS row
set wwl_in     0.20     ;# NMOS row edge to WWL (metal 3)
set line_in    0.62     ;# row edge to WWLB (metal 4) and RWL (metal 4)
set stack_in   1.04     ;# row edge to the bitline stacks, inner jog track
set track_in   1.46     ;# row edge to the outer bitline jog track
set break_step 0.51     ;# contact to contact across a diffusion break
set tap_x      0.47     ;# tap column
set first_x    1.15     ;# first contact column after the tap
set tap_step   0.60     ;# last contact to the right tap
set tap_half   0.225    ;# tap diffusion half width (Act.d, pSD.k)
set edge_cont  0.09     ;# row edge to the first contact
set strap_top  0.25     ;# row edge to the far side of an internal strap

proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

#-----------------------------------------------------------------------
# Columns
#-----------------------------------------------------------------------
# A column is a dict: kind c (contact) or g (gate), element, and items
# p and n for the two rows (empty where a row has nothing). A contact
# item holds role (R X int Y O BL), net and contacted; a gate item holds
# dev and role (clk data tg rwl), and for an input pin its net. A
# contact column may carry pads: {row net}, a gate pad on the band of
# that row.

proc contact {role net {contacted 1}} {
    return [dict create role $role net $net contacted $contacted]
}

proc gate {dev role {net ""}} {
    return [dict create dev $dev role $role net $net]
}

proc column {kind p n args} {
    return [dict merge [dict create kind $kind p $p n $n pads {}] [dict create {*}$args]]
}

# Clock fingers from the rail contact outside to the X contact at the
# data gates; a row with fewer fingers starts further in. X contacts
# are strapped where a row has more than one.
proc clock_item {kind row k nc ng ce} {
    if {$kind eq "c"} {
        if {$k < $nc - $ng} {return {}}
        set rail [expr {$row eq "p" ? "VDD" : "VSS"}]
        set inner [expr {$row eq "p" ? "PU1" : "PD1"}]
        if {($nc - $k) % 2} {
            return [dict merge [contact R $rail] [dict create restricted \
                [expr {$ng > 1 && $k > $nc - $ng}]]]
        }
        return [contact X $ce.$inner [expr {$ng > 1}]]
    }
    if {$k <= $nc - $ng} {return {}}
    return [gate $ce.XM[string toupper $row]C clk]
}

proc ce_columns {index a_net b_net bitline} {
    set ce XCE$index
    set np [dev $ce.XMPC ng]
    set nn [dev $ce.XMNC ng]
    foreach name {XMPA XMPB XMNA XMNB} {
        if {[dev $ce.$name ng] != 1} {
            error "$ce.$name: data devices are drawn as one finger; fold the clock devices"
        }
    }
    foreach name [list XMPW$index XMNW$index] {
        if {[dev $name ng] != 1} {error "$name: write gates are drawn as one finger"}
    }
    set nc [expr {max($np, $nn)}]
    set cols {}
    for {set k 0} {$k <= $nc} {incr k} {
        if {$k > 0} {
            lappend cols [column g [clock_item g p $k $nc $np $ce] [clock_item g n $k $nc $nn $ce]]
        }
        lappend cols [column c [clock_item c p $k $nc $np $ce] [clock_item c n $k $nc $nn $ce]]
    }
    lappend cols \
        [column g [gate $ce.XMPA data $a_net] [gate $ce.XMNA data $a_net]] \
        [column c [contact int $ce.PU2 0] [contact int $ce.PD2 0]] \
        [column g [gate $ce.XMPB data $b_net] [gate $ce.XMNB data $b_net]] \
        [column c [contact Y n$index] [contact Y n$index]] \
        [column g [gate XMPW$index tg] [gate XMNW$index tg]] \
        [column c [contact BL $bitline] [contact BL $bitline] \
            pads [list [list n WWL] [list p WWLB]]]

    # clock pads: each on the outermost contact column of its row, the
    # NMOS one a column further in where both would meet
    set kp [expr {2 * ($nc - $np)}]
    set kn [expr {2 * ($nc - $nn)}]
    set step 0
    if {$kp == $kn} {
        if {$nn > 1} {
            incr kn 2
        } elseif {$np > 1} {
            incr kp 2
        } else {
            # one finger each: the PMOS pad's stub steps inwards
            set step 1
        }
    }
    lset cols $kp [dict merge [lindex $cols $kp] [dict create pads [list [list p WWL]] step $step]]
    set col [lindex $cols $kn]
    dict lappend col pads [list n WWLB]
    lset cols $kn $col
    return $cols
}

proc inv_columns {index} {
    set ng [dev XMPX$index ng]
    if {[dev XMNX$index ng] != $ng} {error "XMPX$index and XMNX$index differ in finger count"}
    set cols {}
    for {set k 0} {$k <= $ng} {incr k} {
        if {$k > 0} {
            lappend cols [column g [gate XMPX$index data n$index] [gate XMNX$index data n$index]]
        }
        if {$k % 2} {
            lappend cols [column c [contact O x$index] [contact O x$index]]
        } else {
            lappend cols [column c [contact R VDD] [contact R VSS]]
        }
    }
    return $cols
}

proc rp_columns {} {
    foreach name {XRP.XMNR XRP.XMNG} {
        if {[dev $name ng] != 1} {error "$name: the read port is drawn as one finger"}
    }
    return [list \
        [column c {} [contact BL RBL]] \
        [column g {} [gate XRP.XMNR rwl] pads [list [list n RWL]]] \
        [column c {} [contact int XRP.MID 0]] \
        [column g {} [gate XRP.XMNG data n1]] \
        [column c {} [contact R VSS]]]
}

set ce_inputs  {1 {n2 n4} 2 {n5 n7} 3 {n2 n6} 4 {n3 n7} 5 {n4 n6} 6 {n1 n7} 7 {x3 x5}}
set ce_bitline {1 WBLB 2 WBL 3 WBLB 4 WBL 5 WBLB 6 WBL 7 WBLB}

# Two contact columns merge where each row has at most one item, or the
# same rail or bitline on both
proc mergeable {a b} {
    foreach row {p n} {
        set ia [dict get $a $row]
        set ib [dict get $b $row]
        if {$ia eq "" || $ib eq ""} continue
        if {[dict get $ia role] ne [dict get $ib role] || [dict get $ia role] ni {R BL}} {return 0}
        if {[dict get $ia net] ne [dict get $ib net]} {return 0}
    }
    return 1
}

proc merge_columns {a b} {
    set merged $a
    foreach row {p n} {
        if {[dict get $a $row] eq ""} {dict set merged $row [dict get $b $row]}
        if {[dict get $a $row] ne "" && [dict get $b $row] ne "" &&
            [dict exists [dict get $b $row] restricted] && [dict get $b $row restricted]} {
            dict set merged $row restricted 1
        }
    }
    foreach pad [dict get $b pads] {
        if {$pad ni [dict get $merged pads]} {dict lappend merged pads $pad}
    }
    if {[dict exists $b step] && [dict get $b step]} {dict set merged step 1}
    return $merged
}

set columns {}
set elements {}
foreach entry $order {
    lassign $entry element mirrored
    switch -glob $element {
        ce* {
            set index [string range $element 2 end]
            lassign [dict get $ce_inputs $index] a_net b_net
            set cols [ce_columns $index $a_net $b_net [dict get $ce_bitline $index]]
        }
        x*  {set cols [inv_columns [string range $element 1 end]]}
        rp  {set cols [rp_columns]}
    }
    if {$mirrored} {set cols [lreverse $cols]}
    set cols [lmap col $cols {dict merge $col [dict create element $element mirrored $mirrored]}]
    set first [llength $columns]
    if {[llength $columns]} {
        set last [lindex $columns end]
        if {[mergeable $last [lindex $cols 0]]} {
            lset columns end [merge_columns $last [lindex $cols 0]]
            set cols [lrange $cols 1 end]
            incr first -1
        } else {
            lappend columns [column break {} {}]
            incr first
        }
    }
    lappend columns {*}$cols
    dict set elements $element [list $first [expr {[llength $columns] - 1}] $mirrored]
}
set count [llength $columns]

#-----------------------------------------------------------------------
# Column positions
#-----------------------------------------------------------------------

proc item {index row} {
    global columns count
    if {$index < 0 || $index >= $count} {return {}}
    set col [lindex $columns $index]
    if {[dict get $col kind] eq "break"} {return {}}
    return [dict get $col $row]
}

# Diffusion height of a contact column in a row: its widest finger,
# or the contact's dogbone
proc column_height {index row} {
    global dogbone
    set it [item $index $row]
    if {$it eq ""} {return 0}
    set height [expr {[dict get $it contacted] ? $dogbone : 0}]
    foreach side {-1 1} {
        set g [item [expr {$index + $side}] $row]
        if {$g ne ""} {set height [expr {max($height, [dev [dict get $g dev] finger])}]}
    }
    return $height
}

# Nets of a gate's poly on the two pad bands (n and p)
proc band_nets {col} {
    set nets [dict create]
    foreach row {p n} {
        set it [dict get $col $row]
        if {$it eq ""} continue
        switch [dict get $it role] {
            data {dict set nets n [dict get $it net]; dict set nets p [dict get $it net]}
            clk  {dict set nets $row [expr {$row eq "p" ? "WWL" : "WWLB"}]}
            tg   {dict set nets $row [expr {$row eq "p" ? "WWLB" : "WWL"}]}
            rwl  {dict set nets n RWL}
        }
    }
    # a read-port gate rises through the whole gap
    if {[dict get $col p] eq "" && [dict exists $nets n]} {dict set nets p [dict get $nets n]}
    return $nets
}

# Contact centre to gate centre: the contact rule, more beside a taller
# neighbour or a dogbone, and room for a foreign pad on the contact
# beside the gate's own pad on the next level
proc gate_distance {g c} {
    global columns
    set gcol [lindex $columns $g]
    set ccol [lindex $columns $c]
    set distance 0
    foreach row {p n} {
        set it [dict get $gcol $row]
        if {$it eq "" || [item $c $row] eq ""} continue
        set l [dev [dict get $it dev] l]
        set w [dev [dict get $it dev] finger]
        set base [expr {($w < 0.3 || $w < [column_height $c $row] - 1e-6) ? 0.22 : 0.19}]
        set distance [expr {max($distance, $l / 2.0 + $base)}]
    }
    # an output strap on the contact column keeps clear of the gate pad
    if {[dict get $gcol n] ne "" && [dict get $gcol n role] eq "data" &&
        [item $c n] ne "" && [dict get [item $c n] role] eq "O"} {
        set distance [expr {max($distance, 0.41)}]
    }
    set nets [band_nets $gcol]
    foreach pad [dict get $ccol pads] {
        lassign $pad row net
        if {[dict exists $nets $row] && [dict get $nets $row] ne $net} {
            set distance [expr {max($distance, 0.48)}]
        }
    }
    return [snap $distance]
}

# Pads of different nets on one band keep their landings apart; the
# columns move apart where they would meet
set x $first_x
set last_pad [dict create]
for {set i 0} {$i < $count} {incr i} {
    set col [lindex $columns $i]
    switch [dict get $col kind] {
        c {
            if {$i > 0 && [dict get [lindex $columns [expr {$i - 1}]] kind] eq "g"} {
                set x [expr {$x + [gate_distance [expr {$i - 1}] $i]}]
            }
        }
        g {set x [expr {$x + [gate_distance $i [expr {$i - 1}]]}]}
        break {set x [expr {$x + $break_step}]}
    }
    foreach pad [dict get $col pads] {
        lassign $pad row net
        if {[dict exists $last_pad $row]} {
            lassign [dict get $last_pad $row] other_x other_net
            if {$other_net ne $net} {set x [expr {max($x, $other_x + 0.93)}]}
        }
    }
    set x [snap $x]
    foreach pad [dict get $col pads] {
        dict set last_pad [lindex $pad 0] [list $x [lindex $pad 1]]
    }
    dict set col x $x
    lset columns $i $col
}
set width [snap [expr {$x + $tap_step + $tap_x}]]

#-----------------------------------------------------------------------
# Heights
#-----------------------------------------------------------------------

set hn $dogbone
set hp $dogbone
dict for {name data} $devices {
    if {[dict get $data model] eq "sg13_lv_nmos"} {
        set hn [expr {max($hn, [dict get $data finger])}]
    } else {
        set hp [expr {max($hp, [dict get $data finger])}]
    }
}
# each row also holds its bitline stacks and jog tracks clear of the rail
set row_min [expr {max($stack_in + 0.105 + 0.18, $track_in + 0.1) + $rail_half}]
set ntop [snap [expr {max($margin + $hn, $row_min)}]]
for {set k 0} {$k < $gap_levels} {incr k} {
    set level($k) [snap [expr {$ntop + $band + $k * $pitch}]]
}
set top_level [expr {$gap_levels - 1}]
set pbot   [snap [expr {$level($top_level) + $band}]]
set height [snap [expr {$pbot + max($hp + $margin, $row_min)}]]
set level(-1)          [snap [expr {$ntop - $over}]]
set level($gap_levels) [snap [expr {$pbot + $over}]]
set wwl_y      [snap [expr {$ntop - $wwl_in}]]
set wwlb_y     [snap [expr {$ntop - $line_in}]]
set rwl_y      [snap [expr {$pbot + $line_in}]]
set stack_y(n) [snap [expr {$ntop - $stack_in}]]
set stack_y(p) [snap [expr {$pbot + $stack_in}]]
set band_y(n)  $level(0)
set band_y(p)  $level($top_level)

# distance from a row's gap edge into the row, as y
proc row_y {row depth} {
    global ntop pbot
    return [expr {$row eq "n" ? $ntop - $depth : $pbot + $depth}]
}

# y span of a depth range in a row, low end first
proc row_span {row from to} {
    set a [row_y $row $from]
    set b [row_y $row $to]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

#-----------------------------------------------------------------------
# Drawing helpers
#-----------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via between metal n and n+1, both enclosures along x (metal 1 needs
# 0.01 um on the other sides, the upper metals 0.005 um)
proc via {n x y} {
    square via$n $x $y 0.1
    set half [expr {$n == 1 ? 0.105 : 0.1}]
    rect m$n [expr {$x - 0.15}] [expr {$y - $half}] [expr {$x + 0.15}] [expr {$y + $half}]
    rect m[expr {$n + 1}] [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
}

# Landing of a via stack, of the minimum area, 0.2 um tall (or wide)
proc landing {layer x y {across 0}} {
    set hx [expr {$across ? 0.1 : 0.36}]
    set hy [expr {$across ? 0.36 : 0.1}]
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Poly contact with its poly and metal-1 pads
proc gate_pad {x y} {
    square poly $x $y 0.15
    square pc $x $y 0.08
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.155}] [expr {$x + 0.15}] [expr {$y + 0.155}]
}

proc col_x {index} {
    global columns
    return [dict get [lindex $columns $index] x]
}

#-----------------------------------------------------------------------
# Rows
#-----------------------------------------------------------------------
# Diffusion, gates and contacts of the columns first..last. Gates stop
# at the gap edge; the gap part is drawn by the group.

proc draw_rows {first last} {
    global dogbone strap_top edge_cont
    foreach row {n p} {
        set diff [expr {$row eq "n" ? "ndiff" : "pdiff"}]
        set cont [expr {$row eq "n" ? "ndc" : "pdc"}]
        for {set i $first} {$i <= $last} {incr i} {
            set it [item $i $row]
            if {$it eq ""} continue
            set x [col_x $i]
            if {[dict exists $it dev]} {
                set w [dev [dict get $it dev] finger]
                set l [dev [dict get $it dev] l]
                lassign [row_span $row 0 $w] y1 y2
                rect $diff [expr {[col_x [expr {$i - 1}]] - 0.15}] $y1 [expr {[col_x [expr {$i + 1}]] + 0.15}] $y2
                lassign [row_span $row 0 [expr {$w + 0.18}]] y1 y2
                rect poly [expr {$x - $l / 2.0}] $y1 [expr {$x + $l / 2.0}] $y2
                continue
            }
            if {![dict get $it contacted]} continue
            set h [column_height $i $row]
            lassign [row_span $row 0 $dogbone] y1 y2
            rect $diff [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
            # contact depth range; strapped X contacts and the rail
            # contacts between them leave room for the strap
            set from $edge_cont
            set to [expr {$h - 0.07}]
            switch [dict get $it role] {
                X {set to [expr {$strap_top}]}
                R {
                    if {[dict exists $it restricted] && [dict get $it restricted]} {
                        set from [expr {$strap_top + 0.18}]
                    }
                }
            }
            if {$to - $from < 0.16 - 1e-6} {
                error "[dict get [lindex $::columns $i] element]: no room for the $row [dict get $it role] contact"
            }
            lassign [row_span $row $from $to] y1 y2
            rect $cont [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
            rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
            if {[dict get $it role] eq "R"} {
                # to the rail
                set rail [expr {$row eq "n" ? 0 : $::height}]
                rect m1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $rail
            }
        }
    }
}

# Poly of a gate column from the gap edge of a row to y, width of that
# row's device
proc gate_rise {index row y} {
    set it [item $index $row]
    set l [dev [dict get $it dev] l]
    set x [col_x $index]
    rect poly [expr {$x - $l / 2.0}] [row_y $row 0] [expr {$x + $l / 2.0}] $y
}

# Wordline stack from a gate pad on the band of a row. WWL (metal 3)
# and WWLB (metal 4) run over the NMOS row, apart, and RWL (metal 4)
# over the PMOS row. Only metal 4 crosses the gap, so metal 3 stays free
# for nodes: a clock PMOS pad reaches WWL on metal 4. Where a clock
# NMOS pad stands below it, that stub steps aside by dx on the first
# level above the NMOS band.
set stacks {}
set landings {}
proc wordline_stack {x row net {dx 0}} {
    global wwl_y wwlb_y rwl_y stacks landings band_y pitch
    set y $band_y($row)
    set key [list [snap $x] $row $net]
    if {$key in $stacks} return
    lappend stacks $key
    gate_pad $x $y
    via 1 $x $y
    landing m2 $x $y
    via 2 $x $y
    lappend landings [list m2 $x $y 0.36]
    if {$net eq "WWL" && $row eq "n"} {
        rect m3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] $wwl_y
        lappend landings [list m3 $x $y 0.145]
        return
    }
    landing m3 $x $y
    via 3 $x $y
    lappend landings [list m3 $x $y 0.36]
    set line [dict get [dict create WWL $wwl_y WWLB $wwlb_y RWL $rwl_y] $net]
    if {$dx != 0} {
        set step_y [expr {$band_y(n) + $pitch}]
        rect m4 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$step_y - 0.1}]
        rect m4 [expr {min($x, $x + $dx) - 0.1}] [expr {$step_y - 0.1}] \
            [expr {max($x, $x + $dx) + 0.1}] [expr {$step_y + 0.1}]
        set x [expr {$x + $dx}]
        set y $step_y
    }
    rect m4 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $line
    if {$net eq "WWL"} {via 3 $x $wwl_y}
}

#-----------------------------------------------------------------------
# C-element group
#-----------------------------------------------------------------------
# Rows, internal straps, clock bars and pads, write-gate bars and pads,
# and the output strap across the gap. The data gates cross the gap
# once their nodes have levels (Logic nodes).

proc draw_group {element} {
    global elements columns band_y ntop pbot strap_top
    lassign [dict get $elements $element] first last mirrored
    draw_rows $first $last
    set toward [expr {$mirrored ? -1 : 1}]
    foreach row {n p} {
        # strap of the X contacts
        set xs {}
        for {set i $first} {$i <= $last} {incr i} {
            set it [item $i $row]
            if {$it ne "" && [dict exists $it role] && [dict get $it role] eq "X" &&
                [dict get $it contacted]} {lappend xs [col_x $i]}
        }
        if {[llength $xs] > 1} {
            lassign [row_span $row $::edge_cont $strap_top] y1 y2
            rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] $y1 \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] $y2
        }

        # clock fingers to a bar by the row, the bar to its pad
        set fingers {}
        for {set i $first} {$i <= $last} {incr i} {
            set it [item $i $row]
            if {$it ne "" && [dict exists $it role] && [dict get $it role] eq "clk"} {
                lappend fingers $i
            }
        }
        set net [expr {$row eq "p" ? "WWL" : "WWLB"}]
        set pad_x ""
        set step 0
        for {set i $first} {$i <= $last} {incr i} {
            set col [lindex $columns $i]
            if {[dict get $col kind] eq "c" && [list $row $net] in [dict get $col pads]} {
                set pad_x [dict get $col x]
                if {[dict exists $col step] && $row eq "p"} {set step [dict get $col step]}
            }
        }
        set xs [concat [lmap i $fingers {col_x $i}] $pad_x]
        lassign [row_span $row -0.2 -0.07] y1 y2
        foreach i $fingers {gate_rise $i $row [expr {$row eq "n" ? $y2 : $y1}]}
        rect poly [expr {[tcl::mathfunc::min {*}$xs] - 0.065}] $y1 \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.065}] $y2
        wordline_stack $pad_x $row $net [expr {$step ? 0.48 * $toward : 0}]

        # write gate to a bar, the bar to the pad on the bitline column
        for {set i $first} {$i <= $last} {incr i} {
            set it [item $i $row]
            if {$it eq "" || ![dict exists $it role] || [dict get $it role] ne "tg"} continue
            set bl_x [col_x [expr {$i + $toward}]]
            gate_rise $i $row [expr {$row eq "n" ? $y2 : $y1}]
            rect poly [expr {[col_x $i] - 0.065}] $y1 [expr {$bl_x + 0.065}] $y2
            wordline_stack $bl_x $row [expr {$row eq "p" ? "WWLB" : "WWL"}]
        }
    }

    # output strap: steps off the contact column towards the write gate,
    # clear of the B pad
    for {set i $first} {$i <= $last} {incr i} {
        set it [item $i n]
        if {$it eq "" || [dict get $it role] ne "Y"} continue
        set x [col_x $i]
        set sx [expr {$x + 0.16 * $toward}]
        foreach row {n p} {
            lassign [row_span $row $::edge_cont $strap_top] y1 y2
            rect m1 [expr {min($x - 0.13, $sx - 0.08)}] $y1 [expr {max($x + 0.13, $sx + 0.08)}] $y2
        }
        rect m1 [expr {$sx - 0.08}] [row_y n $strap_top] [expr {$sx + 0.08}] [row_y p $strap_top]
        set col [lindex $columns $i]
        dict set col strap $sx
        lset columns $i $col
    }
}

# Inverter: rows and the output strap (on the contact column)
proc draw_inverter {element} {
    global elements columns strap_top
    lassign [dict get $elements $element] first last mirrored
    draw_rows $first $last
    for {set i $first} {$i <= $last} {incr i} {
        set it [item $i n]
        if {$it eq "" || [dict get $it role] ne "O"} continue
        set x [col_x $i]
        rect m1 [expr {$x - 0.08}] [row_y n $strap_top] [expr {$x + 0.08}] [row_y p $strap_top]
        set col [lindex $columns $i]
        dict set col strap $x
        lset columns $i $col
    }
}

# Read port: rows and the RWL pad over its gate
proc draw_read_port {element} {
    global elements band_y
    lassign [dict get $elements $element] first last mirrored
    draw_rows $first $last
    for {set i $first} {$i <= $last} {incr i} {
        set it [item $i n]
        if {$it eq "" || ![dict exists $it role] || [dict get $it role] ne "rwl"} continue
        gate_rise $i n $band_y(n)
        wordline_stack [col_x $i] n RWL
    }
}

load dsrl_bit -silent
dict for {element info} $elements {
    switch -glob $element {
        ce* {draw_group $element}
        x*  {draw_inverter $element}
        rp  {draw_read_port $element}
    }
}

#-----------------------------------------------------------------------
# Logic nodes
#-----------------------------------------------------------------------
# Each node takes one trunk: metal 2 on any level, or metal 3 on a gap
# level between the bands. On a gap level its data gates are contacted
# there and its outputs take a via on their strap (a metal-2 landing
# and a second via up to a metal-3 trunk); on the level over a row the
# data gates are contacted on the band by that row and climb there on
# metal 2, and the outputs take a via on their contact column.

# pins: net -> list of {kind index x strap_x}; kind data (both rows),
# port (read-port gate, NMOS only) or out
set pins [dict create]
for {set i 0} {$i < $count} {incr i} {
    set col [lindex $columns $i]
    set it [item $i n]
    if {$it eq "" || [dict get $it role] ni {data Y O}} continue
    if {[dict get $col kind] eq "g"} {
        set kind [expr {[dict get $col p] eq "" ? "port" : "data"}]
        dict lappend pins [dict get $it net] [list $kind $i [dict get $col x] [dict get $col x]]
    } else {
        dict lappend pins [dict get $it net] [list out $i [dict get $col x] [dict get $col strap]]
    }
}

# metal use on each layer and level: "layer,level" -> list of {net x1 x2}
set used [dict create]
proc occupy {layer level net x1 x2} {
    global used
    dict lappend used $layer,$level [list $net $x1 $x2]
}
proc fits {layer level net x1 x2} {
    global used
    if {![dict exists $used $layer,$level]} {return 1}
    foreach item [dict get $used $layer,$level] {
        lassign $item other o1 o2
        if {$other eq $net} continue
        if {$x1 < $o2 + 0.21 - 1e-6 && $o1 < $x2 + 0.21 - 1e-6} {return 0}
    }
    return 1
}

# stack landings block the bands
foreach item $landings {
    lassign $item layer sx sy half
    foreach k [array names level] {
        if {abs($level($k) - $sy) < 0.01} {occupy $layer $k wordline [expr {$sx - $half}] [expr {$sx + $half}]}
    }
}
set fixed $used

# Where a pin lands for a trunk on a layer and level: {via_x footprints}
# with footprints a list of layer level x1 x2, or "" where it cannot
proc pin_plan {pin layer k} {
    global gap_levels top_level
    lassign $pin kind index x sx
    if {$k == -1 || $k == $gap_levels} {
        if {$kind eq "out"} {return [list $x {}]}
        if {$kind eq "port" && $k == $gap_levels} {return ""}
        set band [expr {$k == -1 ? 0 : $top_level}]
        return [list $x [list m2 $band [expr {$x - 0.145}] [expr {$x + 0.145}]]]
    }
    set vx [expr {$kind eq "out" ? $sx : $x}]
    if {$layer eq "m3"} {return [list $vx [list m2 $k [expr {$vx - 0.36}] [expr {$vx + 0.36}]]]}
    return [list $vx {}]
}

# slots tried: metal 3 and metal 2 on the inner gap levels, from the
# middle out, then metal 2 over the rows and on the bands
set inner {}
for {set k 1} {$k < $top_level} {incr k} {lappend inner $k}
set middle [expr {$top_level / 2.0}]
set tries {}
foreach k [lsort -command [list apply {{m a b} {
    expr {abs($a - $m) < abs($b - $m) ? -1 : (abs($a - $m) > abs($b - $m) ? 1 : $a - $b)}
}} $middle] $inner] {
    lappend tries [list m3 $k] [list m2 $k]
}
lappend tries [list m2 $gap_levels] {m2 0} [list m2 $top_level] {m2 -1}

# Coupling weight of two trunks by layer and level: side by side on one
# layer at the level pitch is about 0.2 fF a micron, a layer apart much
# less, and one over the other is avoided
proc coupling {layer k layer2 k2} {
    if {$k == $k2} {return [expr {$layer eq $layer2 ? 0.0 : 3.0}]}
    if {abs($k - $k2) != 1} {return 0.0}
    return [expr {$layer eq $layer2 ? 1.0 : 0.3}]
}

# A node takes the free slot where its trunk couples least to the
# trunks already placed
proc route_nets {order_nets} {
    global pins route tries failed fixed used
    set used $fixed
    set route [dict create]
    foreach net $order_nets {
        set chosen ""
        foreach try $tries {
            lassign $try layer k
            set vias {}
            set extra {}
            set ok 1
            foreach pin [dict get $pins $net] {
                set plan [pin_plan $pin $layer $k]
                if {$plan eq ""} {set ok 0; break}
                lappend vias [lindex $plan 0]
                foreach {fl lk x1 x2} [lindex $plan 1] {
                    if {![fits $fl $lk $net $x1 $x2]} {set ok 0}
                    lappend extra $fl $lk $x1 $x2
                }
            }
            if {!$ok} continue
            set x1 [expr {[tcl::mathfunc::min {*}$vias] - 0.145}]
            set x2 [expr {[tcl::mathfunc::max {*}$vias] + 0.145}]
            if {![fits $layer $k $net $x1 $x2]} continue
            # the level over the NMOS row lies under WWL
            set cost [expr {$k == -1 ? 1.0 * ($x2 - $x1) : 0.0}]
            dict for {other trunk} $route {
                lassign $trunk layer2 k2 o1 o2
                set weight [coupling $layer $k $layer2 $k2]
                if {$weight > 0} {
                    set cost [expr {$cost + $weight * max(0.0, min($x2, $o2) - max($x1, $o1))}]
                }
            }
            if {$chosen eq "" || $cost < [lindex $chosen 2] - 1e-6} {
                set chosen [list $layer $k $cost $x1 $x2 $extra]
            }
        }
        if {$chosen eq ""} {
            set failed $net
            return 0
        }
        lassign $chosen layer k cost x1 x2 extra
        occupy $layer $k $net $x1 $x2
        foreach {fl lk e1 e2} $extra {occupy $fl $lk $net $e1 $e2}
        dict set route $net [list $layer $k $x1 $x2]
    }
    return 1
}

# longest nodes first; a node that finds no slot moves to the front
set order_nets [lsort -command {apply {{a b} {
    global pins
    set sa [lmap p [dict get $pins $a] {lindex $p 2}]
    set sb [lmap p [dict get $pins $b] {lindex $p 2}]
    set da [expr {[tcl::mathfunc::max {*}$sa] - [tcl::mathfunc::min {*}$sa]}]
    set db [expr {[tcl::mathfunc::max {*}$sb] - [tcl::mathfunc::min {*}$sb]}]
    return [expr {$da < $db ? 1 : ($da > $db ? -1 : 0)}]
}}} [dict keys $pins]]
for {set attempt 0} {$attempt < 40} {incr attempt} {
    if {[route_nets $order_nets]} break
    set order_nets [concat [list $failed] [lsearch -all -inline -not -exact $order_nets $failed]]
}
if {$attempt == 40} {
    puts stderr "dsrl_bit.tcl: the logic nodes do not fit the levels ($failed)"
    exit 1
}

# data gates across the gap, each half of its own length, and the pins
dict for {net pinlist} $pins {
    lassign [dict get $route $net] layer k x1 x2
    set y $level($k)
    foreach pin $pinlist {
        lassign $pin kind index x sx
        lassign [pin_plan $pin $layer $k] vx
        if {$kind eq "out"} {
            via 1 $vx $y
        } else {
            set pad_y $y
            if {$k == -1} {set pad_y $band_y(n)}
            if {$k == $gap_levels} {set pad_y $band_y(p)}
            gate_rise $index n $pad_y
            if {$kind eq "data"} {gate_rise $index p $pad_y}
            gate_pad $x $pad_y
            via 1 $x $pad_y
            if {$pad_y != $y} {
                rect m2 [expr {$x - 0.1}] $pad_y [expr {$x + 0.1}] $y
            }
        }
        if {$layer eq "m3"} {
            landing m2 $vx $y
            via 2 $vx $y
        }
    }
    rect $layer $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

#-----------------------------------------------------------------------
# Wordlines
#-----------------------------------------------------------------------

rect m3 0 [expr {$wwl_y - 0.1}] $width [expr {$wwl_y + 0.1}]
rect m4 0 [expr {$wwlb_y - 0.1}] $width [expr {$wwlb_y + 0.1}]
rect m4 0 [expr {$rwl_y - 0.1}] $width [expr {$rwl_y + 0.1}]

#-----------------------------------------------------------------------
# Bitlines
#-----------------------------------------------------------------------
# Each bitline contact climbs to metal 3 in its own row. Metal-4 jogs
# on two tracks per row, one for each write bitline, run to the
# metal-5 columns, so the write bitlines' contacts may interleave; the
# inner track lies beside a wordline and counts half as much again.
# RBL takes the track where its jog meets no other and stands midway
# between the write bitline columns.

set track_depth [dict create A $stack_in B $track_in]
set bitline_stacks [dict create]
for {set i 0} {$i < $count} {incr i} {
    foreach row {n p} {
        set it [item $i $row]
        if {$it eq "" || [dict get $it role] ne "BL"} continue
        set x [col_x $i]
        set top [lindex [row_span $row $edge_cont [expr {[column_height $i $row] - 0.07}]] [expr {$row eq "n" ? 0 : 1}]]
        rect m1 [expr {$x - 0.15}] $top [expr {$x + 0.15}] $stack_y($row)
        # upright landings, since contacts of two bitlines may stand
        # one column apart
        via 1 $x $stack_y($row)
        landing m2 $x $stack_y($row) 1
        via 2 $x $stack_y($row)
        landing m3 $x $stack_y($row) 1
        dict lappend bitline_stacks [dict get $it net] [list $x $row]
    }
}

# jogs of one track must not meet; returns the total jog length or ""
proc jog_plan {place tracks} {
    global bitline_stacks
    set jogs {}
    set length 0
    dict for {net list} $bitline_stacks {
        set cx [dict get $place $net]
        foreach stack $list {
            lassign $stack x row
            set track [dict get $tracks $net]
            lappend jogs [list $net $row $track \
                [expr {min($x, $cx) - 0.36}] [expr {max($x, $cx) + 0.36}]]
            set length [expr {$length + abs($x - $cx) * ($track eq "A" ? 1.5 : 1.0)}]
        }
    }
    foreach a $jogs {
        foreach b $jogs {
            lassign $a na ra ta a1 a2
            lassign $b nb rb tb b1 b2
            if {$na ne $nb && $ra eq $rb && $ta eq $tb && $a1 < $b2 + 0.21 && $b1 < $a2 + 0.21} {return ""}
        }
    }
    return [list $length $jogs]
}

set best ""
for {set xw 0.6} {$xw < $width - 0.5} {set xw [expr {$xw + 0.1}]} {
    for {set xb 0.6} {$xb < $width - 0.5} {set xb [expr {$xb + 0.1}]} {
        if {abs($xw - $xb) < 0.82} continue
        set place [dict create WBLB [snap $xw] WBL [snap $xb] RBL [snap [expr {($xw + $xb) / 2.0}]]]
        foreach tracks {{WBLB A WBL B} {WBLB B WBL A}} {
            foreach rbl_track {A B} {
                set plan [jog_plan $place [dict create {*}$tracks RBL $rbl_track]]
                if {$plan ne "" && ($best eq "" || [lindex $plan 0] < [lindex $best 0])} {
                    set best [list [lindex $plan 0] $place [lindex $plan 1]]
                }
            }
        }
    }
}
if {$best eq ""} {
    puts stderr "dsrl_bit.tcl: the bitline jogs meet on every column choice; reorder the elements"
    exit 1
}
set bitline_x [lindex $best 1]
foreach jog [lindex $best 2] {
    lassign $jog net row track x1 x2
    set y [row_y $row [dict get $track_depth $track]]
    rect m4 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    # the contact's stack reaches its track on metal 3
    set x [expr {abs($x1 + 0.36 - [dict get $bitline_x $net]) < 0.01 ? $x2 - 0.36 : $x1 + 0.36}]
    rect m3 [expr {$x - 0.1}] [expr {min($y, $stack_y($row)) - 0.1}] [expr {$x + 0.1}] [expr {max($y, $stack_y($row)) + 0.1}]
    via 3 $x $y
    via 4 [dict get $bitline_x $net] $y
}
dict for {net cx} $bitline_x {
    rect m5 [expr {$cx - 0.1}] 0 [expr {$cx + 0.1}] $height
}

#-----------------------------------------------------------------------
# Rails, wells and taps
#-----------------------------------------------------------------------

rect m1 0 [expr {-$rail_half}] $width $rail_half
rect m1 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]
rect nwell 0 [expr {$pbot - 0.31}] $width [expr {$height + 0.47}]
foreach x [list $tap_x [expr {$width - $tap_x}]] {
    square psd $x 0 $tap_half
    square psc $x 0 0.08
    square nsd $x $height $tap_half
    square nsc $x $height 0.08
}

#-----------------------------------------------------------------------
# Labels and ports
#-----------------------------------------------------------------------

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
port_label WWL  m3 $mid $wwl_y 1
port_label WWLB m4 $mid $wwlb_y 2
port_label WBL  m5 [dict get $bitline_x WBL] [expr {$height / 2.0}] 3
port_label WBLB m5 [dict get $bitline_x WBLB] [expr {$height / 2.0}] 4
port_label RWL  m4 $mid $rwl_y 5
port_label RBL  m5 [dict get $bitline_x RBL] [expr {$height / 2.0}] 6
port_label VDD  m1 $mid $height 7
port_label VSS  m1 $mid 0 8
foreach col $columns {
    if {[dict exists $col strap]} {
        node_label [dict get $col n net] m1 [dict get $col strap] [expr {($ntop + $pbot) / 2.0}]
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
    foreach {name layer y} [list WWL m3 $wwl_y WWLB m4 $wwlb_y RWL m4 $rwl_y] {
        port_label $name$row $layer $mid [expr {$y0 + $sign * $y}] $index
        incr index
    }
}
foreach column {0 1} {
    set x0 [expr {$column * 2 * $width}]
    set sign [expr {$column ? -1 : 1}]
    foreach name {WBL WBLB RBL} {
        port_label $name$column m5 [expr {$x0 + $sign * [dict get $bitline_x $name]}] [expr {$height / 2.0}] $index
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
puts "dsrl_bit: width [format %.2f $width] um, height [format %.2f $height] um, area [format %.2f [expr {$width * $height}]] um2"
puts "dsrl_bit: rows [format %.3f $hn] um NMOS, [format %.3f $hp] um PMOS, [llength [array names level]] node levels"
dict for {net trunk} $route {
    lassign $trunk layer k x1 x2
    puts "dsrl_bit: $net on $layer level $k from x = [format %.2f $x1] to [format %.2f $x2] um"
}
quit -noprompt
