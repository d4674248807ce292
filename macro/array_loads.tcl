#-----------------------------------------------------------------------
# array_loads.tcl : line-facing loads and wire estimates of the array
#-----------------------------------------------------------------------

# Sourced by macro/array_gen.tcl and by benches/model.tcl, so that the
# arrays and the model's block runs load the lines alike.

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
    wwl_p    22.05
    wwlb_n   14.55
    wwlb_p   1.05
    port     0.8
}
set length 0.13

#-----------------------------------------------------------------------
# Wire estimates (fF/um) over the drawn cell's pitch
#-----------------------------------------------------------------------

# pitch of the drawn cell (make layout); tests/array.test compares them
set cell_height   11.58
set cell_width    26.84
set ground_row    0.15
set ground_column 0.15
set ground_rbl    0.10
set coupling_rbl  0.05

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
