#-----------------------------------------------------------------------
# array_loads.tcl : line-facing devices and wire of lumped cells
#-----------------------------------------------------------------------

# Sourced by macro/array_gen.tcl and by the bench generators, so that
# the arrays and the benches' own columns load the lines alike.

#-----------------------------------------------------------------------
# Line-facing devices of one dsrl_bit (widths in um, summed per cell)
#-----------------------------------------------------------------------

# These follow xschem/dsrl_bit.sch and xschem/cgce.sch; tests/array.test
# compares them with the built cell netlist.
array set facing {
    wbl_n    0.45
    wbl_p    0.45
    wblb_n   0.6
    wblb_p   0.6
    wwl_n    1.05
    wwl_p    24
    wwlb_n   15.45
    wwlb_p   1.05
    port     0.8
}
set length 0.13

#-----------------------------------------------------------------------
# Line wire of lumped cells, from the drawn cell's extraction
#-----------------------------------------------------------------------

# line_ground and line_coupling in fF a cell (make extract; make
# check-generated compares the table with the current extraction)
source [file join [file dirname [info script]] line_loads.tcl]

set wire_ground   [dict create]
set wire_coupling [dict create]

# Adds COUNT lumped cells whose lines sit on NETS, a dict from line
# (WBL WBLB RBL WWL WWLB RWL) to net. A line left out is static, so its
# coupling to the others counts as their ground; two lines on one net
# lose their coupling.
proc wire_add {nets count} {
    global line_ground line_coupling wire_ground wire_coupling
    dict for {line net} $nets {
        wire_sum wire_ground $net [expr {$count * $line_ground($line)}]
    }
    foreach pair [lsort [array names line_coupling]] {
        lassign [split $pair ,] first second
        set value [expr {$count * $line_coupling($pair)}]
        set on_first  [dict exists $nets $first]
        set on_second [dict exists $nets $second]
        if {$on_first && $on_second} {
            set nodes [list [dict get $nets $first] [dict get $nets $second]]
            if {[lindex $nodes 0] ne [lindex $nodes 1]} {
                wire_sum wire_coupling $nodes $value
            }
        } elseif {$on_first || $on_second} {
            wire_sum wire_ground [dict get $nets [expr {$on_first ? $first : $second}]] $value
        }
    }
}

proc wire_sum {table key value} {
    upvar #0 $table sums
    if {[dict exists $sums $key]} {set value [expr {[dict get $sums $key] + $value}]}
    dict set sums $key $value
}

# Capacitor cards of the wire added so far, to GROUND and between lines,
# then a fresh start.
proc wire_cards {ground} {
    global wire_ground wire_coupling
    set cards {}
    dict for {net value} $wire_ground {
        lappend cards [format "xwire_%-12s %-9s %-9s cparasitic c=%.4ff" \
            [string tolower $net] $net $ground $value]
    }
    dict for {nodes value} $wire_coupling {
        lassign $nodes first second
        lappend cards [format "xcouple_%-10s %-9s %-9s cparasitic c=%.4ff" \
            [string tolower ${first}_$second] $first $second $value]
    }
    set wire_ground   [dict create]
    set wire_coupling [dict create]
    return [join $cards \n]
}

# Lines of the cell at ROW and COLUMN on the array's nets
proc cell_nets {row column} {
    return [dict create WBL WBL$column WBLB WBLB$column RBL RBL$column \
                        WWL WWL$row WWLB WWLB$row RWL RWL$row]
}

#-----------------------------------------------------------------------
# Lumped devices
#-----------------------------------------------------------------------

# COUNT cells' line-facing devices of one type as one device
proc lumped {name type drain gate source bulk count width} {
    global length
    set total [expr {$count * $width}]
    set area  [expr {$count * $width * 0.34}]
    set perimeter [expr {$count * 2.0 * ($width + 0.34)}]
    return [format "%-10s %-9s %-9s %-4s %-4s sg13_lv_%s w=%.3fu l=%.2fu ng=1 m=1 as=%.4fp ad=%.4fp ps=%.3fu pd=%.3fu" \
        $name $drain $gate $source $bulk $type $total $length $area $area $perimeter $perimeter]
}
