#-----------------------------------------------------------------------
# array.test : lumped array loads against the built cell netlist
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
eval configure $argv

set root [file dirname [file dirname [file normalize [info script]]]]

# ---------------------------------------------------------------- helpers

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc microns {word} {
    if {![regexp {^([0-9.]+)u$} $word -> value]} {error "width '$word' is not in um"}
    return $value
}

# Summed widths of the line-facing devices of dsrl_bit, by line and type.
proc facing_of {netlist} {
    set sums [dict create]
    foreach key {wbl_n wbl_p wblb_n wblb_p wwl_n wwl_p wwlb_n wwlb_p port} {dict set sums $key 0.0}
    set inside ""
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {set inside [lindex $words 1]}
            .ends   {set inside ""}
        }
        if {$inside eq "read_port" && [lindex $words 2] eq "RWL"} {
            regexp {w=(\S+)} $line -> width
            dict set sums port [microns $width]
        }
        if {$inside ne "dsrl_bit"} continue
        # the clock pair of a C-element faces the wordlines
        if {[lsearch $words cgce] > 0} {
            if {![regexp {wpc=(\S+)} $line -> wpc] || ![regexp {wnc=(\S+)} $line -> wnc]} {
                error "[lindex $words 0] has no clock widths wpc and wnc"
            }
            dict set sums wwl_p  [expr {[dict get $sums wwl_p] + [microns $wpc]}]
            dict set sums wwlb_n [expr {[dict get $sums wwlb_n] + [microns $wnc]}]
            continue
        }
        if {![regexp {sg13_lv_([np])mos w=(\S+)} $line -> type width]} continue
        lassign $words name drain gate source
        foreach line_name {WBL WBLB} {
            if {$line_name in [list $drain $source]} {
                set key [string tolower $line_name]_$type
                dict set sums $key [expr {[dict get $sums $key] + [microns $width]}]
            }
        }
        if {$gate in {WWL WWLB}} {
            set key [string tolower $gate]_$type
            dict set sums $key [expr {[dict get $sums $key] + [microns $width]}]
        }
    }
    return $sums
}

proc generator_table {} {
    global root
    set text [read_text [file join $root macro array_loads.tcl]]
    if {![regexp {array set facing \{([^\}]*)\}} $text -> body]} {error "no facing table in array_loads.tcl"}
    return $body
}

# Width and height that make layout logs for the drawn cell.
proc drawn_pitch {log} {
    if {![regexp {dsrl_bit: width ([0-9.]+) um, height ([0-9.]+) um} $log -> width height]} {
        error "no cell size in the layout log"
    }
    return [list $width $height]
}

# The value of "set NAME VALUE" in a generator's source.
proc generator_setting {path name} {
    if {![regexp -line "^set $name +(\\S+)" [read_text $path] -> value]} {
        error "[file tail $path] sets no $name"
    }
    return $value
}

# ---------------------------------------------------------------- tests

test array-1 {the generator's facing widths equal the cell netlist's} -body {
    set built [facing_of [read_text [file join $root build netlist dsrl_bit.spice]]]
    set differences {}
    foreach {key value} [generator_table] {
        if {abs([dict get $built $key] - $value) > 1e-6} {
            lappend differences "$key table $value netlist [dict get $built $key]"
        }
    }
    set differences
} -result {}

test array-2 {the parser sums a known netlist} -body {
    facing_of {
.subckt read_port G RWL RBL VSS
XMNR RBL RWL MID VSS sg13_lv_nmos w=0.6u l=0.13u
.ends
.subckt dsrl_bit WWL WWLB WBL WBLB RWL RBL VDD VSS
XCE1 n2 n4 n1 WWL WWLB VDD VSS cgce wp=0.4u wn=0.2u wpc=1.2u wnc=0.5u
XCE2 n5 n7 n2 WWL WWLB VDD VSS cgce wp=0.8u wn=0.3u wpc=0.8u wnc=0.3u
XMNW1 WBLB WWL n1 VSS sg13_lv_nmos w=0.15u l=0.13u
XMPW1 n1 WWLB WBLB VDD sg13_lv_pmos w=0.25u l=0.13u
XMNW2 WBL WWL n2 VSS sg13_lv_nmos w=0.35u l=0.13u
.ends
    }
} -result {wbl_n 0.35 wbl_p 0.0 wblb_n 0.15 wblb_p 0.25 wwl_n 0.5 wwl_p 2.0 wwlb_n 0.8 wwlb_p 0.25 port 0.6}

test array-3 {a width without its unit fails} -body {
    facing_of ".subckt dsrl_bit\nXMNW1 WBLB WWL n1 VSS sg13_lv_nmos w=0.15 l=0.13u\n.ends"
} -returnCodes error -result {width '0.15' is not in um}

test array-4 {a C-element without clock widths fails} -body {
    facing_of ".subckt dsrl_bit\nXCE1 n2 n4 n1 WWL WWLB VDD VSS cgce wp=0.4u wn=0.2u\n.ends"
} -returnCodes error -result {XCE1 has no clock widths wpc and wnc}

test array-5 {the wire estimates use the drawn cell's pitch} -body {
    lassign [drawn_pitch [read_text [file join $root build layout dsrl_bit.log]]] width height
    set array [file join $root macro array_loads.tcl]
    set column [file join $root benches strike_read_gen.tcl]
    list [expr {abs([generator_setting $array cell_width] - $width) < 0.01}] \
         [expr {abs([generator_setting $array cell_height] - $height) < 0.01}] \
         [expr {abs([generator_setting $column cell_height] - $height) < 0.01}]
} -result {1 1 1}

test array-6 {the layout log parser reads a known line} -body {
    drawn_pitch "placed\ndsrl_bit: width 26.84 um, height 7.58 um, area 203.45 um2\n"
} -result {26.84 7.58}

test array-7 {a layout log without the cell size fails} -body {
    drawn_pitch "dsrl_bit: n3 on L-1 m5\n"
} -returnCodes error -result {no cell size in the layout log}

test array-8 {a generator without the setting fails} -body {
    set path [makeFile "set cell_width 20.0\n" pitch_setting.tcl]
    generator_setting $path cell_height
} -returnCodes error -result {pitch_setting.tcl sets no cell_height}

cleanupTests
