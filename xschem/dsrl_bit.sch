v {xschem version=3.4.7 file_version=1.2
*-----------------------------------------------------------------------
* dsrl_bit.sch : DNU self-recoverable latch bit with read port
*-----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {DSRL bit. Stored value a on n2 n4 n6 x3 x5, its complement on n1 n3 n5 n7.} -400 -900 0 0 0.35 0.35 {}
T {The C-elements float while WWL is high, so the write gates meet no driver.} -400 -860 0 0 0.35 0.35 {}
C {ipin.sym} -600 -780 0 0 {name=p1 lab=WWL}
C {ipin.sym} -600 -740 0 0 {name=p2 lab=WWLB}
C {ipin.sym} -600 -700 0 0 {name=p3 lab=WBL}
C {ipin.sym} -600 -660 0 0 {name=p4 lab=WBLB}
C {ipin.sym} -600 -620 0 0 {name=p5 lab=RWL}
C {iopin.sym} -450 -580 0 0 {name=p6 lab=RBL}
C {iopin.sym} -450 -540 0 0 {name=p7 lab=VDD}
C {iopin.sym} -450 -500 0 0 {name=p8 lab=VSS}
C {cgce.sym} -100 -700 0 0 {name=XCE1 wp=1.2u wn=0.75u wpc=3.6u wnc=2.25u lenp=0.13u lenn=0.13u ngd=1 ngpc=3 ngnc=2}
C {lab_pin.sym} -200 -730 0 0 {name=l9 sig_type=std_logic lab=n2}
C {lab_pin.sym} -200 -710 0 0 {name=l10 sig_type=std_logic lab=n4}
C {lab_pin.sym} 0 -730 2 0 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} -200 -690 0 0 {name=l12 sig_type=std_logic lab=WWL}
C {lab_pin.sym} -200 -670 0 0 {name=l13 sig_type=std_logic lab=WWLB}
C {lab_pin.sym} 0 -710 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -690 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {cgce.sym} 420 -700 0 0 {name=XCE2 wp=1.0u wn=0.45u wpc=3.0u wnc=1.35u lenp=0.13u lenn=0.13u ngd=1 ngpc=2 ngnc=1}
C {lab_pin.sym} 320 -730 0 0 {name=l16 sig_type=std_logic lab=n5}
C {lab_pin.sym} 320 -710 0 0 {name=l17 sig_type=std_logic lab=n7}
C {lab_pin.sym} 520 -730 2 0 {name=l18 sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 -690 0 0 {name=l19 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 320 -670 0 0 {name=l20 sig_type=std_logic lab=WWLB}
C {lab_pin.sym} 520 -710 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -690 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {cgce.sym} 940 -700 0 0 {name=XCE3 wp=1.5u wn=0.75u wpc=4.5u wnc=3.9u lenp=0.13u lenn=0.13u ngd=1 ngpc=3 ngnc=3}
C {lab_pin.sym} 840 -730 0 0 {name=l23 sig_type=std_logic lab=n2}
C {lab_pin.sym} 840 -710 0 0 {name=l24 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1040 -730 2 0 {name=l25 sig_type=std_logic lab=n3}
C {lab_pin.sym} 840 -690 0 0 {name=l26 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 840 -670 0 0 {name=l27 sig_type=std_logic lab=WWLB}
C {lab_pin.sym} 1040 -710 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 -690 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {cgce.sym} 1460 -700 0 0 {name=XCE4 wp=1.0u wn=0.45u wpc=3.0u wnc=1.35u lenp=0.13u lenn=0.13u ngd=1 ngpc=2 ngnc=1}
C {lab_pin.sym} 1360 -730 0 0 {name=l30 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1360 -710 0 0 {name=l31 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1560 -730 2 0 {name=l32 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1360 -690 0 0 {name=l33 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 1360 -670 0 0 {name=l34 sig_type=std_logic lab=WWLB}
C {lab_pin.sym} 1560 -710 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 -690 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {cgce.sym} -100 -380 0 0 {name=XCE5 wp=1.5u wn=0.75u wpc=4.5u wnc=3.9u lenp=0.13u lenn=0.13u ngd=1 ngpc=3 ngnc=3}
C {lab_pin.sym} -200 -410 0 0 {name=l37 sig_type=std_logic lab=n4}
C {lab_pin.sym} -200 -390 0 0 {name=l38 sig_type=std_logic lab=n6}
C {lab_pin.sym} 0 -410 2 0 {name=l39 sig_type=std_logic lab=n5}
C {lab_pin.sym} -200 -370 0 0 {name=l40 sig_type=std_logic lab=WWL}
C {lab_pin.sym} -200 -350 0 0 {name=l41 sig_type=std_logic lab=WWLB}
C {lab_pin.sym} 0 -390 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -370 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {cgce.sym} 420 -380 0 0 {name=XCE6 wp=0.9u wn=0.45u wpc=2.7u wnc=1.35u lenp=0.13u lenn=0.13u ngd=1 ngpc=2 ngnc=1}
C {lab_pin.sym} 320 -410 0 0 {name=l44 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 -390 0 0 {name=l45 sig_type=std_logic lab=n7}
C {lab_pin.sym} 520 -410 2 0 {name=l46 sig_type=std_logic lab=n6}
C {lab_pin.sym} 320 -370 0 0 {name=l47 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 320 -350 0 0 {name=l48 sig_type=std_logic lab=WWLB}
C {lab_pin.sym} 520 -390 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -370 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {cgce.sym} 940 -380 0 0 {name=XCE7 wp=0.9u wn=0.45u wpc=2.7u wnc=1.35u lenp=0.13u lenn=0.13u ngd=1 ngpc=2 ngnc=1}
C {lab_pin.sym} 840 -410 0 0 {name=l51 sig_type=std_logic lab=x3}
C {lab_pin.sym} 840 -390 0 0 {name=l52 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1040 -410 2 0 {name=l53 sig_type=std_logic lab=n7}
C {lab_pin.sym} 840 -370 0 0 {name=l54 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 840 -350 0 0 {name=l55 sig_type=std_logic lab=WWLB}
C {lab_pin.sym} 1040 -390 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 -370 2 0 {name=l57 sig_type=std_logic lab=VSS}
C {lv_pmos.sym} 1460 -260 2 1 {name=MPX3 w=0.15u l=0.15u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1440 -260 0 0 {name=l58 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1480 -260 2 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -290 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -230 2 0 {name=l61 sig_type=std_logic lab=x3}
C {lv_nmos.sym} 1460 -180 0 0 {name=MNX3 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1440 -180 0 0 {name=l62 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1480 -180 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 -210 2 0 {name=l64 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1480 -150 2 0 {name=l65 sig_type=std_logic lab=VSS}
N 1480 -230 1480 -210 {lab=x3}
C {lv_pmos.sym} 1760 -260 2 1 {name=MPX5 w=0.15u l=0.15u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1740 -260 0 0 {name=l66 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1780 -260 2 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -290 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -230 2 0 {name=l69 sig_type=std_logic lab=x5}
C {lv_nmos.sym} 1760 -180 0 0 {name=MNX5 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1740 -180 0 0 {name=l70 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1780 -180 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -210 2 0 {name=l72 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1780 -150 2 0 {name=l73 sig_type=std_logic lab=VSS}
N 1780 -230 1780 -210 {lab=x5}
C {lv_nmos.sym} -400 100 0 0 {name=MNW1 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -420 100 0 0 {name=l74 sig_type=std_logic lab=WWL}
C {lab_pin.sym} -380 100 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 70 2 0 {name=l76 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} -380 130 2 0 {name=l77 sig_type=std_logic lab=n1}
C {lv_pmos.sym} -400 200 2 1 {name=MPW1 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -420 200 0 0 {name=l78 sig_type=std_logic lab=WWLB}
C {lab_pin.sym} -380 200 2 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 170 2 0 {name=l80 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} -380 230 2 0 {name=l81 sig_type=std_logic lab=n1}
C {lv_nmos.sym} -140 100 0 0 {name=MNW2 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -160 100 0 0 {name=l82 sig_type=std_logic lab=WWL}
C {lab_pin.sym} -120 100 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 70 2 0 {name=l84 sig_type=std_logic lab=WBL}
C {lab_pin.sym} -120 130 2 0 {name=l85 sig_type=std_logic lab=n2}
C {lv_pmos.sym} -140 200 2 1 {name=MPW2 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -160 200 0 0 {name=l86 sig_type=std_logic lab=WWLB}
C {lab_pin.sym} -120 200 2 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 170 2 0 {name=l88 sig_type=std_logic lab=WBL}
C {lab_pin.sym} -120 230 2 0 {name=l89 sig_type=std_logic lab=n2}
C {lv_nmos.sym} 120 100 0 0 {name=MNW3 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 100 100 0 0 {name=l90 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 140 100 2 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 70 2 0 {name=l92 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 140 130 2 0 {name=l93 sig_type=std_logic lab=n3}
C {lv_pmos.sym} 120 200 2 1 {name=MPW3 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 100 200 0 0 {name=l94 sig_type=std_logic lab=WWLB}
C {lab_pin.sym} 140 200 2 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 170 2 0 {name=l96 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 140 230 2 0 {name=l97 sig_type=std_logic lab=n3}
C {lv_nmos.sym} 380 100 0 0 {name=MNW4 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 360 100 0 0 {name=l98 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 400 100 2 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 70 2 0 {name=l100 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 400 130 2 0 {name=l101 sig_type=std_logic lab=n4}
C {lv_pmos.sym} 380 200 2 1 {name=MPW4 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 360 200 0 0 {name=l102 sig_type=std_logic lab=WWLB}
C {lab_pin.sym} 400 200 2 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 170 2 0 {name=l104 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 400 230 2 0 {name=l105 sig_type=std_logic lab=n4}
C {lv_nmos.sym} 640 100 0 0 {name=MNW5 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 100 0 0 {name=l106 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 660 100 2 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 70 2 0 {name=l108 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 660 130 2 0 {name=l109 sig_type=std_logic lab=n5}
C {lv_pmos.sym} 640 200 2 1 {name=MPW5 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 200 0 0 {name=l110 sig_type=std_logic lab=WWLB}
C {lab_pin.sym} 660 200 2 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 170 2 0 {name=l112 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 660 230 2 0 {name=l113 sig_type=std_logic lab=n5}
C {lv_nmos.sym} 900 100 0 0 {name=MNW6 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 880 100 0 0 {name=l114 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 920 100 2 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 70 2 0 {name=l116 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 920 130 2 0 {name=l117 sig_type=std_logic lab=n6}
C {lv_pmos.sym} 900 200 2 1 {name=MPW6 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 880 200 0 0 {name=l118 sig_type=std_logic lab=WWLB}
C {lab_pin.sym} 920 200 2 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 170 2 0 {name=l120 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 920 230 2 0 {name=l121 sig_type=std_logic lab=n6}
C {lv_nmos.sym} 1160 100 0 0 {name=MNW7 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1140 100 0 0 {name=l122 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 1180 100 2 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 70 2 0 {name=l124 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 1180 130 2 0 {name=l125 sig_type=std_logic lab=n7}
C {lv_pmos.sym} 1160 200 2 1 {name=MPW7 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1140 200 0 0 {name=l126 sig_type=std_logic lab=WWLB}
C {lab_pin.sym} 1180 200 2 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 170 2 0 {name=l128 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 1180 230 2 0 {name=l129 sig_type=std_logic lab=n7}
T {MNW MPW 0.15/0.13: minimum; the C-elements float during a write, so the gates meet no driver} -400 280 0 0 0.2 0.2 {}
C {read_port.sym} 1600 150 0 0 {name=XRP}
C {lab_pin.sym} 1510 140 0 0 {name=l130 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1510 160 0 0 {name=l131 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 1690 140 2 0 {name=l132 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1690 160 2 0 {name=l133 sig_type=std_logic lab=VSS}
T {read port on n1 (complement of the stored value)} 1490 230 0 0 0.2 0.2 {}
T {CE1 1.2/0.75, clock 3.6/2.25: n1 gates the read port;} -210 -610 0 0 0.2 0.2 {}
T {the NMOS pulls n1 back after n1 with n2 or n4 (stored 1)} -210 -588 0 0 0.2 0.2 {}
T {before a struck read of a 1 passes the filter} -210 -566 0 0 0.2 0.2 {}
T {CE2 1.0/0.45, clock 3.0/1.35: restores n2 last after} 310 -610 0 0 0.2 0.2 {}
T {n2 with n7, and n2 before n1 in a struck read of a 1} 310 -588 0 0 0.2 0.2 {}
T {CE3 1.5/0.75, clock 4.5/3.9: restores n3 before the} 830 -610 0 0 0.2 0.2 {}
T {x3/x5, CE7 chain flips n7 (race); the widest data pair,} 830 -588 0 0 0.2 0.2 {}
T {so it sets the plain pair of qstrike} 830 -566 0 0 0.2 0.2 {}
T {CE4 1.0/0.45, clock 3.0/1.35: as CE2, for n4} 1350 -610 0 0 0.2 0.2 {}
T {CE5 1.5/0.75, clock 4.5/3.9: as CE3, for n5} -210 -290 0 0 0.2 0.2 {}
T {CE6 0.9/0.45, clock 2.7/1.35: n6 carries the CE3 and} 310 -290 0 0 0.2 0.2 {}
T {CE5 gates, so its PMOS is the wider pair} 310 -268 0 0 0.2 0.2 {}
T {CE7 0.9/0.45, clock 2.7/1.35: restores n7 after every} 830 -290 0 0 0.2 0.2 {}
T {strike on it (n6 with n7 sets ss_hot); wider would win} 830 -268 0 0 0.2 0.2 {}
T {the x3/x5 chain of the race (stored 1 at sf_cold)} 830 -246 0 0 0.2 0.2 {}
T {MPX3 MPX5 0.15/0.15, MNX3 MNX5 0.15/0.25: minimum W; L 0.25 slows} 1350 -120 0 0 0.2 0.2 {}
T {the x3/x5 fall of the stored-1 race, the short PMOS lets x3/x5 rise} 1350 -98 0 0 0.2 0.2 {}
T {after n3/n5 recover, which n7 waits for (stored 1)} 1350 -76 0 0 0.2 0.2 {}
T {Clock pairs 3x the data width; sizes from make sizing-sweep (runs/sizing_sweep.txt, compact)} -400 -820 0 0 0.25 0.25 {}
T {Fingers: clock devices folded to at most 1.5 um (PMOS) and 1.35 um (NMOS), the widest data PMOS and clock NMOS, so that each row has one height} -400 -795 0 0 0.25 0.25 {}
