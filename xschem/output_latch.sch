v {xschem version=3.4.7 file_version=1.2
*-----------------------------------------------------------------------
* output_latch.sch : inverting read data latch, open while CK is high
*-----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 0 0 0 {name=p1 lab=D}
C {ipin.sym} -900 40 0 0 {name=p2 lab=CK}
C {opin.sym} -900 80 0 0 {name=p3 lab=Q}
C {iopin.sym} -900 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -900 160 0 0 {name=p5 lab=VSS}
C {lv_pmos.sym} 0 -400 0 0 {name=MP_CKB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {local CKB: two 0.15 um gates} 60 -385 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 -250 0 0 {name=MN_CKB w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 -280 0 1 {name=l5 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -20 -250 0 0 {name=l6 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 -220 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -250 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum} 60 -235 0 0 0.2 0.2 {}
C {lv_nmos.sym} 300 -400 0 0 {name=MN_T w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 320 -430 0 1 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 -400 0 0 {name=l10 sig_type=std_logic lab=CK}
C {lab_pin.sym} 320 -370 0 1 {name=l11 sig_type=std_logic lab=D}
C {lab_pin.sym} 320 -400 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {open while CK is high; one output gate of load} 360 -385 0 0 0.2 0.2 {}
C {lv_pmos.sym} 300 -250 0 0 {name=MP_T w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 320 -280 0 1 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 -250 0 0 {name=l14 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 320 -220 0 1 {name=l15 sig_type=std_logic lab=D}
C {lab_pin.sym} 320 -250 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {minimum, passes the high level} 360 -235 0 0 0.2 0.2 {}
C {lv_pmos.sym} 600 -400 0 0 {name=MP_Q w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 620 -430 0 1 {name=l17 sig_type=std_logic lab=Q}
C {lab_pin.sym} 580 -400 0 0 {name=l18 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 -370 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -400 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {RDATA: kit flip-flop input, 10 fF and wire; edge near 60 ps at tt} 660 -385 0 0 0.2 0.2 {}
C {lv_nmos.sym} 600 -250 0 0 {name=MN_Q w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 620 -280 0 1 {name=l21 sig_type=std_logic lab=Q}
C {lab_pin.sym} 580 -250 0 0 {name=l22 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 -220 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -250 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {same load} 660 -235 0 0 0.2 0.2 {}
C {lv_pmos.sym} 900 -480 0 0 {name=MP_KA w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 920 -510 0 1 {name=l25 sig_type=std_logic lab=K_P}
C {lab_pin.sym} 880 -480 0 0 {name=l26 sig_type=std_logic lab=Q}
C {lab_pin.sym} 920 -450 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -480 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {keeper, on while CK is low: minimum} 960 -465 0 0 0.2 0.2 {}
C {lv_pmos.sym} 900 -360 0 0 {name=MP_KC w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 920 -390 0 1 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 880 -360 0 0 {name=l30 sig_type=std_logic lab=CK}
C {lab_pin.sym} 920 -330 0 1 {name=l31 sig_type=std_logic lab=K_P}
C {lab_pin.sym} 920 -360 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {clock device next to X} 960 -345 0 0 0.2 0.2 {}
C {lv_nmos.sym} 900 -240 0 0 {name=MN_KC w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 920 -270 0 1 {name=l33 sig_type=std_logic lab=X}
C {lab_pin.sym} 880 -240 0 0 {name=l34 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 920 -210 0 1 {name=l35 sig_type=std_logic lab=K_N}
C {lab_pin.sym} 920 -240 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {clock device next to X} 960 -225 0 0 0.2 0.2 {}
C {lv_nmos.sym} 900 -120 0 0 {name=MN_KA w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 920 -150 0 1 {name=l37 sig_type=std_logic lab=K_N}
C {lab_pin.sym} 880 -120 0 0 {name=l38 sig_type=std_logic lab=Q}
C {lab_pin.sym} 920 -90 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -120 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {minimum} 960 -105 0 0 0.2 0.2 {}
T {Latch, Q = not D while CK is high, held while CK is low
SO is the complement of the bit, so the one inverter after the gate gives
RDATA its polarity. The keeper closes the loop from Q back to X.} -900 300 0 0 0.35 0.35 {}
