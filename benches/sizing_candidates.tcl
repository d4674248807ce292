#-----------------------------------------------------------------------
# sizing_candidates.tcl : candidate sizes of the DSRL bit sweep
#-----------------------------------------------------------------------
# Read by benches/sizing_sweep.tcl. 'base' holds the first-cut sizes of
# every swept instance of dsrl_bit; each candidate lays its changes over
# them, or over the sizes of the candidate that its 'from' key names.
# Clock devices (wpc, wnc) are widened on the slow chains only: CE7, CE2
# and CE4 restore n7, n2 and n4, CE3 and CE5 win the n3/n5 race.

base {
    XCE1  {wp 0.4u wn 0.2u  wpc 0.4u wnc 0.2u  lenp 0.13u lenn 0.13u}
    XCE2  {wp 0.4u wn 0.2u  wpc 0.4u wnc 0.2u  lenp 0.13u lenn 0.13u}
    XCE3  {wp 0.8u wn 0.4u  wpc 0.8u wnc 0.4u  lenp 0.13u lenn 0.13u}
    XCE4  {wp 0.4u wn 0.2u  wpc 0.4u wnc 0.2u  lenp 0.13u lenn 0.13u}
    XCE5  {wp 0.8u wn 0.4u  wpc 0.8u wnc 0.4u  lenp 0.13u lenn 0.13u}
    XCE6  {wp 0.4u wn 0.3u  wpc 0.4u wnc 0.3u  lenp 0.13u lenn 0.13u}
    XCE7  {wp 0.3u wn 0.15u wpc 0.3u wnc 0.15u lenp 0.15u lenn 0.2u}
    XMPX3 {l 0.25u}
    XMNX3 {l 0.25u}
    XMPX5 {l 0.25u}
    XMNX5 {l 0.25u}
}

candidate first_cut "first cut: clock devices as wide as the data devices" {}

candidate clock3_all "3x clock devices on all seven C-elements" {
    XCE1 {wpc 1.2u wnc 0.6u}
    XCE2 {wpc 1.2u wnc 0.6u}
    XCE3 {wpc 2.4u wnc 1.2u}
    XCE4 {wpc 1.2u wnc 0.6u}
    XCE5 {wpc 2.4u wnc 1.2u}
    XCE6 {wpc 1.2u wnc 0.9u}
    XCE7 {wpc 0.9u wnc 0.45u}
}

candidate clock3_slow "3x clock devices on CE2, CE3, CE4, CE5, CE7" {
    XCE2 {wpc 1.2u wnc 0.6u}
    XCE3 {wpc 2.4u wnc 1.2u}
    XCE4 {wpc 1.2u wnc 0.6u}
    XCE5 {wpc 2.4u wnc 1.2u}
    XCE7 {wpc 0.9u wnc 0.45u}
}

candidate clock3_slow_ce7_short "as clock3_slow, CE7 at L 0.13/0.15" {
    XCE2 {wpc 1.2u wnc 0.6u}
    XCE3 {wpc 2.4u wnc 1.2u}
    XCE4 {wpc 1.2u wnc 0.6u}
    XCE5 {wpc 2.4u wnc 1.2u}
    XCE7 {wpc 0.9u wnc 0.45u lenp 0.13u lenn 0.15u}
}

candidate clock3_all_ce7_short "3x clock devices on all seven, CE7 at L 0.13/0.15" {
    XCE1 {wpc 1.2u wnc 0.6u}
    XCE2 {wpc 1.2u wnc 0.6u}
    XCE3 {wpc 2.4u wnc 1.2u}
    XCE4 {wpc 1.2u wnc 0.6u}
    XCE5 {wpc 2.4u wnc 1.2u}
    XCE6 {wpc 1.2u wnc 0.9u}
    XCE7 {wpc 0.9u wnc 0.45u lenp 0.13u lenn 0.15u}
}

candidate wide_clock2 "CE1, CE2, CE4 data 0.6/0.3, CE6 data 0.8/0.4, 2x clock devices on all, CE7 at L 0.13/0.15" {
    XCE1 {wp 0.6u wn 0.3u wpc 1.2u wnc 0.6u}
    XCE2 {wp 0.6u wn 0.3u wpc 1.2u wnc 0.6u}
    XCE3 {wpc 1.6u wnc 0.8u}
    XCE4 {wp 0.6u wn 0.3u wpc 1.2u wnc 0.6u}
    XCE5 {wpc 1.6u wnc 0.8u}
    XCE6 {wp 0.8u wn 0.4u wpc 1.6u wnc 0.8u}
    XCE7 {wpc 0.6u wnc 0.3u lenp 0.13u lenn 0.15u}
}

candidate wide_clock3 "as wide_clock2 with 3x clock devices" {
    XCE1 {wp 0.6u wn 0.3u wpc 1.8u wnc 0.9u}
    XCE2 {wp 0.6u wn 0.3u wpc 1.8u wnc 0.9u}
    XCE3 {wpc 2.4u wnc 1.2u}
    XCE4 {wp 0.6u wn 0.3u wpc 1.8u wnc 0.9u}
    XCE5 {wpc 2.4u wnc 1.2u}
    XCE6 {wp 0.8u wn 0.4u wpc 2.4u wnc 1.2u}
    XCE7 {wpc 0.9u wnc 0.45u lenp 0.13u lenn 0.15u}
}

candidate wide_clock2_ce7_wide "as wide_clock2 with CE7 data 0.4/0.2" {
    XCE1 {wp 0.6u wn 0.3u wpc 1.2u wnc 0.6u}
    XCE2 {wp 0.6u wn 0.3u wpc 1.2u wnc 0.6u}
    XCE3 {wpc 1.6u wnc 0.8u}
    XCE4 {wp 0.6u wn 0.3u wpc 1.2u wnc 0.6u}
    XCE5 {wpc 1.6u wnc 0.8u}
    XCE6 {wp 0.8u wn 0.4u wpc 1.6u wnc 0.8u}
    XCE7 {wp 0.4u wn 0.2u wpc 0.8u wnc 0.4u lenp 0.13u lenn 0.15u}
}

candidate restore_fast "clock3_all_ce7_short with CE2, CE4 NMOS 0.3 (clock 0.9), CE3, CE5 NMOS clock 2.0, CE1 PMOS 0.6 (clock 1.8), X3, X5 PMOS at L 0.2" {
    XCE1  {wp 0.6u wpc 1.8u wnc 0.6u}
    XCE2  {wn 0.3u wpc 1.2u wnc 0.9u}
    XCE3  {wpc 2.4u wnc 2.0u}
    XCE4  {wn 0.3u wpc 1.2u wnc 0.9u}
    XCE5  {wpc 2.4u wnc 2.0u}
    XCE6  {wpc 1.2u wnc 0.9u}
    XCE7  {wpc 0.9u wnc 0.45u lenp 0.13u lenn 0.15u}
    XMPX3 {l 0.2u}
    XMPX5 {l 0.2u}
}

candidate restore_fast_ce7p "as restore_fast with CE7 PMOS 0.4 (clock 1.2)" {
    XCE1  {wp 0.6u wpc 1.8u wnc 0.6u}
    XCE2  {wn 0.3u wpc 1.2u wnc 0.9u}
    XCE3  {wpc 2.4u wnc 2.0u}
    XCE4  {wn 0.3u wpc 1.2u wnc 0.9u}
    XCE5  {wpc 2.4u wnc 2.0u}
    XCE6  {wpc 1.2u wnc 0.9u}
    XCE7  {wp 0.4u wpc 1.2u wnc 0.45u lenp 0.13u lenn 0.15u}
    XMPX3 {l 0.2u}
    XMPX5 {l 0.2u}
}

candidate restore_fast_ce7n "as restore_fast with CE7 NMOS at L 0.13" {
    XCE1  {wp 0.6u wpc 1.8u wnc 0.6u}
    XCE2  {wn 0.3u wpc 1.2u wnc 0.9u}
    XCE3  {wpc 2.4u wnc 2.0u}
    XCE4  {wn 0.3u wpc 1.2u wnc 0.9u}
    XCE5  {wpc 2.4u wnc 2.0u}
    XCE6  {wpc 1.2u wnc 0.9u}
    XCE7  {wpc 0.9u wnc 0.45u lenp 0.13u lenn 0.13u}
    XMPX3 {l 0.2u}
    XMPX5 {l 0.2u}
}

candidate restore_fast_ce7pn "as restore_fast_ce7p with CE7 NMOS at L 0.13, X3, X5 NMOS at L 0.3" {
    XCE1  {wp 0.6u wpc 1.8u wnc 0.6u}
    XCE2  {wn 0.3u wpc 1.2u wnc 0.9u}
    XCE3  {wpc 2.4u wnc 2.0u}
    XCE4  {wn 0.3u wpc 1.2u wnc 0.9u}
    XCE5  {wpc 2.4u wnc 2.0u}
    XCE6  {wpc 1.2u wnc 0.9u}
    XCE7  {wp 0.4u wpc 1.2u wnc 0.45u lenp 0.13u lenn 0.13u}
    XMPX3 {l 0.2u}
    XMPX5 {l 0.2u}
    XMNX3 {l 0.3u}
    XMNX5 {l 0.3u}
}

candidate balanced "restore_fast_ce7n with CE2, CE4 PMOS 0.6 (clock 1.8)" {
    XCE1  {wp 0.6u wpc 1.8u wnc 0.6u}
    XCE2  {wp 0.6u wn 0.3u wpc 1.8u wnc 0.9u}
    XCE3  {wpc 2.4u wnc 2.0u}
    XCE4  {wp 0.6u wn 0.3u wpc 1.8u wnc 0.9u}
    XCE5  {wpc 2.4u wnc 2.0u}
    XCE6  {wpc 1.2u wnc 0.9u}
    XCE7  {wpc 0.9u wnc 0.45u lenp 0.13u lenn 0.13u}
    XMPX3 {l 0.2u}
    XMPX5 {l 0.2u}
}

candidate balanced_light "as balanced with CE2, CE4 PMOS 0.5 (clock 1.5)" {
    XCE1  {wp 0.6u wpc 1.8u wnc 0.6u}
    XCE2  {wp 0.5u wn 0.3u wpc 1.5u wnc 0.9u}
    XCE3  {wpc 2.4u wnc 2.0u}
    XCE4  {wp 0.5u wn 0.3u wpc 1.5u wnc 0.9u}
    XCE5  {wpc 2.4u wnc 2.0u}
    XCE6  {wpc 1.2u wnc 0.9u}
    XCE7  {wpc 0.9u wnc 0.45u lenp 0.13u lenn 0.13u}
    XMPX3 {l 0.2u}
    XMPX5 {l 0.2u}
}

candidate balanced_ce7p5 "as balanced with CE7 PMOS clock 1.5" {
    XCE1  {wp 0.6u wpc 1.8u wnc 0.6u}
    XCE2  {wp 0.6u wn 0.3u wpc 1.8u wnc 0.9u}
    XCE3  {wpc 2.4u wnc 2.0u}
    XCE4  {wp 0.6u wn 0.3u wpc 1.8u wnc 0.9u}
    XCE5  {wpc 2.4u wnc 2.0u}
    XCE6  {wpc 1.2u wnc 0.9u}
    XCE7  {wpc 1.5u wnc 0.45u lenp 0.13u lenn 0.13u}
    XMPX3 {l 0.2u}
    XMPX5 {l 0.2u}
}

candidate balanced_ce7c5 "as balanced with CE7 clock devices 1.5/0.75" {
    XCE1  {wp 0.6u wpc 1.8u wnc 0.6u}
    XCE2  {wp 0.6u wn 0.3u wpc 1.8u wnc 0.9u}
    XCE3  {wpc 2.4u wnc 2.0u}
    XCE4  {wp 0.6u wn 0.3u wpc 1.8u wnc 0.9u}
    XCE5  {wpc 2.4u wnc 2.0u}
    XCE6  {wpc 1.2u wnc 0.9u}
    XCE7  {wpc 1.5u wnc 0.75u lenp 0.13u lenn 0.13u}
    XMPX3 {l 0.2u}
    XMPX5 {l 0.2u}
}

candidate ce7_wide "restore_fast_ce7n with CE7 data 0.4/0.2 (clock 1.2/0.6)" {
    XCE1  {wp 0.6u wpc 1.8u wnc 0.6u}
    XCE2  {wn 0.3u wpc 1.2u wnc 0.9u}
    XCE3  {wpc 2.4u wnc 2.0u}
    XCE4  {wn 0.3u wpc 1.2u wnc 0.9u}
    XCE5  {wpc 2.4u wnc 2.0u}
    XCE6  {wpc 1.2u wnc 0.9u}
    XCE7  {wp 0.4u wn 0.2u wpc 1.2u wnc 0.6u lenp 0.13u lenn 0.13u}
    XMPX3 {l 0.2u}
    XMPX5 {l 0.2u}
}

candidate ce7_wide_light "ce7_wide with CE2, CE4 PMOS 0.5 (clock 1.5)" {
    XCE1  {wp 0.6u wpc 1.8u wnc 0.6u}
    XCE2  {wp 0.5u wn 0.3u wpc 1.5u wnc 0.9u}
    XCE3  {wpc 2.4u wnc 2.0u}
    XCE4  {wp 0.5u wn 0.3u wpc 1.5u wnc 0.9u}
    XCE5  {wpc 2.4u wnc 2.0u}
    XCE6  {wpc 1.2u wnc 0.9u}
    XCE7  {wp 0.4u wn 0.2u wpc 1.2u wnc 0.6u lenp 0.13u lenn 0.13u}
    XMPX3 {l 0.2u}
    XMPX5 {l 0.2u}
}

candidate drawn "balanced_light with CE1 PMOS 0.8 (clock 2.4), the drawn cell before wide_fast" {
    from  balanced_light
    XCE1  {wp 0.8u wpc 2.4u}
}

candidate drawn_ce7p "drawn with CE7 PMOS 0.45 (clock 1.35)" {
    from  drawn
    XCE7  {wp 0.45u wpc 1.35u}
}

candidate wide_ce35 "drawn_ce7p with CE3, CE5 1.0/0.5 (clock 3.0/2.6), CE6 PMOS 0.6 (clock 1.8), CE7 NMOS 0.3 (clock 0.9)" {
    from  drawn_ce7p
    XCE3  {wp 1.0u wn 0.5u wpc 3.0u wnc 2.6u}
    XCE5  {wp 1.0u wn 0.5u wpc 3.0u wnc 2.6u}
    XCE6  {wp 0.6u wpc 1.8u}
    XCE7  {wn 0.3u wnc 0.9u}
}

candidate wide_fast "wide_ce35 with CE1 NMOS 0.3 (clock 0.9), all seven at 1.5 times, CE7 PMOS 0.75 (clock 2.25), X3, X5 PMOS at L 0.15" {
    from  wide_ce35
    XCE1  {wp 1.2u  wn 0.45u wpc 3.6u  wnc 1.35u}
    XCE2  {wp 0.75u wn 0.45u wpc 2.25u wnc 1.35u}
    XCE3  {wp 1.5u  wn 0.75u wpc 4.5u  wnc 3.9u}
    XCE4  {wp 0.75u wn 0.45u wpc 2.25u wnc 1.35u}
    XCE5  {wp 1.5u  wn 0.75u wpc 4.5u  wnc 3.9u}
    XCE6  {wp 0.9u  wn 0.45u wpc 2.7u  wnc 1.35u}
    XCE7  {wp 0.75u wn 0.45u wpc 2.25u wnc 1.35u}
    XMPX3 {l 0.15u}
    XMPX5 {l 0.15u}
}

# Compact-cell family: the shape of wide_fast at lighter scales, and
# with clock devices at twice the data width outside CE3 and CE5.

candidate unit_125 "wide_fast at 1.25/1.5 of its widths" {
    from  wide_fast
    XCE1  {wp 1.0u  wn 0.375u wpc 3.0u   wnc 1.125u}
    XCE2  {wp 0.625u wn 0.375u wpc 1.875u wnc 1.125u}
    XCE3  {wp 1.25u wn 0.625u wpc 3.75u  wnc 3.25u}
    XCE4  {wp 0.625u wn 0.375u wpc 1.875u wnc 1.125u}
    XCE5  {wp 1.25u wn 0.625u wpc 3.75u  wnc 3.25u}
    XCE6  {wp 0.75u wn 0.375u wpc 2.25u  wnc 1.125u}
    XCE7  {wp 0.625u wn 0.375u wpc 1.875u wnc 1.125u}
}

candidate unit_100 "wide_fast at 1/1.5 of its widths" {
    from  wide_fast
    XCE1  {wp 0.8u wn 0.3u wpc 2.4u wnc 0.9u}
    XCE2  {wp 0.5u wn 0.3u wpc 1.5u wnc 0.9u}
    XCE3  {wp 1.0u wn 0.5u wpc 3.0u wnc 2.6u}
    XCE4  {wp 0.5u wn 0.3u wpc 1.5u wnc 0.9u}
    XCE5  {wp 1.0u wn 0.5u wpc 3.0u wnc 2.6u}
    XCE6  {wp 0.6u wn 0.3u wpc 1.8u wnc 0.9u}
    XCE7  {wp 0.5u wn 0.3u wpc 1.5u wnc 0.9u}
}

candidate unit_125_clock2 "unit_125 with clock devices at twice the data width on CE1, CE2, CE4, CE6 and CE7" {
    from  unit_125
    XCE1  {wpc 2.0u  wnc 0.75u}
    XCE2  {wpc 1.25u wnc 0.75u}
    XCE4  {wpc 1.25u wnc 0.75u}
    XCE6  {wpc 1.5u  wnc 0.75u}
    XCE7  {wpc 1.25u wnc 0.75u}
}

candidate unit_100_clock2 "unit_100 with clock devices at twice the data width on CE1, CE2, CE4, CE6 and CE7" {
    from  unit_100
    XCE1  {wpc 1.6u wnc 0.6u}
    XCE2  {wpc 1.0u wnc 0.6u}
    XCE4  {wpc 1.0u wnc 0.6u}
    XCE6  {wpc 1.2u wnc 0.6u}
    XCE7  {wpc 1.0u wnc 0.6u}
}

# Faster N1, N2 and N4 for the struck reads: N1 is wrong until CE2 or
# CE4 restores its input and CE1 then restores it.

candidate n1_fast_125 "unit_125_clock2 with CE1 NMOS 0.6 (clock 1.2), CE2, CE4 0.8/0.5 (clock 1.6/1.0)" {
    from  unit_125_clock2
    XCE1  {wn 0.6u wnc 1.2u}
    XCE2  {wp 0.8u wn 0.5u wpc 1.6u wnc 1.0u}
    XCE4  {wp 0.8u wn 0.5u wpc 1.6u wnc 1.0u}
}

candidate n1_fast_125b "unit_125_clock2 with CE1 NMOS 0.75 (clock 1.5), CE2, CE4 1.0/0.6 (clock 2.0/1.2)" {
    from  unit_125_clock2
    XCE1  {wn 0.75u wnc 1.5u}
    XCE2  {wp 1.0u wn 0.6u wpc 2.0u wnc 1.2u}
    XCE4  {wp 1.0u wn 0.6u wpc 2.0u wnc 1.2u}
}

candidate n1_fast_150 "wide_fast with CE1 NMOS 0.75 (clock 2.25), CE2, CE4 1.0/0.6 (clock 3.0/1.8)" {
    from  wide_fast
    XCE1  {wn 0.75u wnc 2.25u}
    XCE2  {wp 1.0u wn 0.6u wpc 3.0u wnc 1.8u}
    XCE4  {wp 1.0u wn 0.6u wpc 3.0u wnc 1.8u}
}

candidate n1_fast_125c "unit_125 with CE1 NMOS 0.75 (clock 2.25), CE2, CE4 1.0/0.6 (clock 3.0/1.8)" {
    from  unit_125
    XCE1  {wn 0.75u wnc 2.25u}
    XCE2  {wp 1.0u wn 0.6u wpc 3.0u wnc 1.8u}
    XCE4  {wp 1.0u wn 0.6u wpc 3.0u wnc 1.8u}
}

# The adopted sizes of the folded cell: n1_fast_150 pulled N7 too hard
# (CE2 and CE4 NMOS), so only their PMOS stays wide, and a wider CE7
# PMOS takes back the n6 with n7 recovery.

candidate compact "wide_fast with CE1 NMOS 0.75 (clock 2.25), CE2, CE4 PMOS 1.0 (clock 3.0), CE7 PMOS 0.9 (clock 2.7)" {
    from  wide_fast
    XCE1  {wn 0.75u wnc 2.25u}
    XCE2  {wp 1.0u wpc 3.0u}
    XCE4  {wp 1.0u wpc 3.0u}
    XCE7  {wp 0.9u wpc 2.7u}
}
