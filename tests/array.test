#-----------------------------------------------------------------------
# array.test : lumped array loads against the built and extracted cell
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

# Capacitance in fF of every capacitor card, extracted (C NAME A B F)
# or lumped (xNAME A B cparasitic c=VALUEf), as {A B value} triples;
# subcircuit SUBCKT only.
proc capacitors {text subckt} {
    set triples {}
    set inside 0
    foreach card [split $text \n] {
        set words [regexp -all -inline {\S+} $card]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {set inside [expr {[lindex $words 1] eq $subckt}]; continue}
            .ends   {set inside 0; continue}
        }
        if {!$inside} continue
        if {[string match -nocase c* [lindex $words 0]]} {
            if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
                error "unparsed capacitor: $card"
            }
            lappend triples [list [lindex $words 1] [lindex $words 2] [expr {[lindex $words 3] * 1e15}]]
        } elseif {[lindex $words 3] eq "cparasitic"} {
            if {![regexp {^c=([0-9.eE+-]+)f$} [lindex $words 4] -> value]} {
                error "unparsed capacitor: $card"
            }
            lappend triples [list [string toupper [lindex $words 1]] [string toupper [lindex $words 2]] $value]
        }
    }
    if {$triples eq {}} {error "no capacitor in $subckt"}
    return $triples
}

# Sum of the capacitors between nets A and B, or on A alone with B *.
proc between {triples a b} {
    set sum 0.0
    foreach triple $triples {
        lassign $triple first second value
        if {($first eq $a && ($b eq "*" || $second eq $b)) || ($second eq $a && ($b eq "*" || $first eq $b))} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

# Lumped figures that differ from COUNT times the cell's by more than 2%,
# for every line on its own and every pair of lines: LINES maps a line
# of the cell to its net in the lumped text.
proc line_misses {cell lumped lines count} {
    set misses {}
    set names [dict keys $lines]
    foreach line $names {
        set want [expr {$count * [between $cell $line *]}]
        set got  [between $lumped [dict get $lines $line] *]
        if {abs($got - $want) > 0.02 * $want} {lappend misses "$line [format %.3f $got] against [format %.3f $want]"}
    }
    foreach first $names {
        foreach second [lrange $names [expr {[lsearch $names $first] + 1}] end] {
            set want [expr {$count * [between $cell $first $second]}]
            set got  [between $lumped [dict get $lines $first] [dict get $lines $second]]
            if {abs($got - $want) > 0.02 * $want} {
                lappend misses "$first-$second [format %.3f $got] against [format %.3f $want]"
            }
        }
    }
    return $misses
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

set extraction [file join $root build extracted dsrl_bit.spice]

test array-5 {every lumped line of the critical array carries the extraction's wire} -body {
    set cell   [capacitors [read_text $extraction] dsrl_bit]
    set lumped [capacitors [read_text [file join $root benches array_critical.sp]] vescar_array]
    set misses {}
    foreach column {0 3 6} row {0 7 14} {
        set nets [dict create WBL WBL$column WBLB WBLB$column RBL RBL$column]
        lappend misses {*}[line_misses $cell $lumped $nets 15]
        set nets [dict create WWL WWL$row WWLB WWLB$row RWL RWL$row]
        lappend misses {*}[line_misses $cell $lumped $nets 7]
        foreach first {WBL WBLB RBL} {
            foreach second {WWL WWLB RWL} {
                set want [between $cell $first $second]
                set got  [between $lumped $first$column $second$row]
                if {abs($got - $want) > 0.02 * $want} {lappend misses "$first$column-$second$row $got against $want"}
            }
        }
    }
    set misses
} -result {}

test array-6 {the struck-read column carries fifteen cells' wire and ports} -body {
    set cell   [capacitors [read_text $extraction] dsrl_bit]
    set text   [read_text [file join $root benches strike_read.sp]]
    set cards  [lsearch -all -inline -regexp [split $text \n] {^x\S+\s+(wbl|wblb|rbl)\s+\S+\s+cparasitic}]
    set lumped [capacitors ".subckt deck\n[join $cards \n]\n.ends" deck]
    regexp -line {^xleak\s.*\sw=([0-9.]+)u} $text -> width
    list [line_misses $cell $lumped {WBL WBL WBLB WBLB RBL RBL} 15] [format %.2f $width]
} -result [list {} [format %.2f [expr {15 * [dict get [generator_table] port]}]]]

test array-7 {the line check finds a known miss and passes a known match} -body {
    set cell {{WBL VSS 2.0} {WBL RBL 0.5} {RBL VDD 1.0}}
    set good {{WBL VSS 20.0} {WBL RBL 5.0} {RBL VSS 10.0}}
    set bad  {{WBL VSS 20.0} {WBL RBL 5.0} {RBL VSS 10.5}}
    list [line_misses $cell $good {WBL WBL RBL RBL} 10] [line_misses $cell $bad {WBL WBL RBL RBL} 10]
} -result {{} {{RBL 15.500 against 15.000}}}

test array-8 {coupling counted as ground is a miss} -body {
    set cell   {{WBL VSS 2.0} {WBL RBL 0.5}}
    set lumped {{WBL VSS 25.0} {RBL VSS 5.0}}
    line_misses $cell $lumped {WBL WBL RBL RBL} 10
} -result {{WBL-RBL 0.000 against 5.000}}

test array-9 {extracted and lumped capacitor cards are read in fF} -body {
    capacitors ".subckt dsrl_bit A B\nCw0 A B 1.5e-16\nxwire_a A VSS cparasitic c=2.25f\n.ends" dsrl_bit
} -result {{A B 0.15} {A VSS 2.25}}

test array-10 {a garbled capacitor card fails} -body {
    capacitors ".subckt dsrl_bit A B\nCw0 A B one\n.ends" dsrl_bit
} -returnCodes error -result {unparsed capacitor: Cw0 A B one}

test array-11 {a netlist without the subcircuit's capacitors fails} -body {
    capacitors ".subckt other A B\nCw0 A B 1e-16\n.ends" dsrl_bit
} -returnCodes error -result {no capacitor in dsrl_bit}

test array-12 {a missing extraction fails} -body {
    read_text [file join $root build extracted nokit_cell.spice]
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
