v {xschem version=3.4.7 file_version=1.2
*-----------------------------------------------------------------------
* input_register.sch : static edge-triggered input register, no reset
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
T {local CKB: four 0.15 um gates} 60 -385 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 -250 0 0 {name=MN_CKB w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 -280 0 1 {name=l5 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -20 -250 0 0 {name=l6 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 -220 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -250 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum} 60 -235 0 0 0.2 0.2 {}
C {lv_nmos.sym} 300 -400 0 0 {name=MN_TM w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 320 -430 0 1 {name=l9 sig_type=std_logic lab=M}
C {lab_pin.sym} 280 -400 0 0 {name=l10 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 320 -370 0 1 {name=l11 sig_type=std_logic lab=D}
C {lab_pin.sym} 320 -400 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {master input, open while CK is low; one gate of load} 360 -385 0 0 0.2 0.2 {}
C {lv_pmos.sym} 300 -250 0 0 {name=MP_TM w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 320 -280 0 1 {name=l13 sig_type=std_logic lab=M}
C {lab_pin.sym} 280 -250 0 0 {name=l14 sig_type=std_logic lab=CK}
C {lab_pin.sym} 320 -220 0 1 {name=l15 sig_type=std_logic lab=D}
C {lab_pin.sym} 320 -250 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {minimum, passes the high level} 360 -235 0 0 0.2 0.2 {}
C {lv_pmos.sym} 600 -400 0 0 {name=MP_M w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 -430 0 1 {name=l17 sig_type=std_logic lab=MB}
C {lab_pin.sym} 580 -400 0 0 {name=l18 sig_type=std_logic lab=M}
C {lab_pin.sym} 620 -370 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -400 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {drives the slave input and the master keeper} 660 -385 0 0 0.2 0.2 {}
C {lv_nmos.sym} 600 -250 0 0 {name=MN_M w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 -280 0 1 {name=l21 sig_type=std_logic lab=MB}
C {lab_pin.sym} 580 -250 0 0 {name=l22 sig_type=std_logic lab=M}
C {lab_pin.sym} 620 -220 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -250 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {minimum} 660 -235 0 0 0.2 0.2 {}
C {lv_pmos.sym} 900 -480 0 0 {name=MP_MKA w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 920 -510 0 1 {name=l25 sig_type=std_logic lab=MK_P}
C {lab_pin.sym} 880 -480 0 0 {name=l26 sig_type=std_logic lab=MB}
C {lab_pin.sym} 920 -450 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -480 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {master keeper, on while CK is high: minimum} 960 -465 0 0 0.2 0.2 {}
C {lv_pmos.sym} 900 -360 0 0 {name=MP_MKC w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 920 -390 0 1 {name=l29 sig_type=std_logic lab=M}
C {lab_pin.sym} 880 -360 0 0 {name=l30 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 920 -330 0 1 {name=l31 sig_type=std_logic lab=MK_P}
C {lab_pin.sym} 920 -360 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {clock device next to M} 960 -345 0 0 0.2 0.2 {}
C {lv_nmos.sym} 900 -240 0 0 {name=MN_MKC w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 920 -270 0 1 {name=l33 sig_type=std_logic lab=M}
C {lab_pin.sym} 880 -240 0 0 {name=l34 sig_type=std_logic lab=CK}
C {lab_pin.sym} 920 -210 0 1 {name=l35 sig_type=std_logic lab=MK_N}
C {lab_pin.sym} 920 -240 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {clock device next to M} 960 -225 0 0 0.2 0.2 {}
C {lv_nmos.sym} 900 -120 0 0 {name=MN_MKA w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 920 -150 0 1 {name=l37 sig_type=std_logic lab=MK_N}
C {lab_pin.sym} 880 -120 0 0 {name=l38 sig_type=std_logic lab=MB}
C {lab_pin.sym} 920 -90 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -120 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {minimum} 960 -105 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1200 -400 0 0 {name=MN_TS w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 -430 0 1 {name=l41 sig_type=std_logic lab=S}
C {lab_pin.sym} 1180 -400 0 0 {name=l42 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1220 -370 0 1 {name=l43 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1220 -400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {slave input, open while CK is high} 1260 -385 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1200 -250 0 0 {name=MP_TS w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 -280 0 1 {name=l45 sig_type=std_logic lab=S}
C {lab_pin.sym} 1180 -250 0 0 {name=l46 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1220 -220 0 1 {name=l47 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1220 -250 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {minimum} 1260 -235 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1500 -400 0 0 {name=MP_Q w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1520 -430 0 1 {name=l49 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1480 -400 0 0 {name=l50 sig_type=std_logic lab=S}
C {lab_pin.sym} 1520 -370 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -400 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {drives a predecoder or a write driver input, about 9 fF} 1560 -385 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1500 -250 0 0 {name=MN_Q w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 -280 0 1 {name=l53 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1480 -250 0 0 {name=l54 sig_type=std_logic lab=S}
C {lab_pin.sym} 1520 -220 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -250 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {same load} 1560 -235 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1800 -480 0 0 {name=MP_SKA w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1820 -510 0 1 {name=l57 sig_type=std_logic lab=SK_P}
C {lab_pin.sym} 1780 -480 0 0 {name=l58 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1820 -450 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -480 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {slave keeper, on while CK is low: minimum} 1860 -465 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1800 -360 0 0 {name=MP_SKC w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1820 -390 0 1 {name=l61 sig_type=std_logic lab=S}
C {lab_pin.sym} 1780 -360 0 0 {name=l62 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1820 -330 0 1 {name=l63 sig_type=std_logic lab=SK_P}
C {lab_pin.sym} 1820 -360 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {clock device next to S} 1860 -345 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1800 -240 0 0 {name=MN_SKC w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1820 -270 0 1 {name=l65 sig_type=std_logic lab=S}
C {lab_pin.sym} 1780 -240 0 0 {name=l66 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1820 -210 0 1 {name=l67 sig_type=std_logic lab=SK_N}
C {lab_pin.sym} 1820 -240 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {clock device next to S} 1860 -225 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1800 -120 0 0 {name=MN_SKA w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1820 -150 0 1 {name=l69 sig_type=std_logic lab=SK_N}
C {lab_pin.sym} 1780 -120 0 0 {name=l70 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1820 -90 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -120 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {minimum} 1860 -105 0 0 0.2 0.2 {}
T {Master-slave register, positive edge, Q = D
The master is open while CK is low and the slave while CK is high; each
holds through a clocked keeper, so the register is static with the clock
stopped. CKB is made inside and lags CK by one inverter, which opens both
transmission gates for that time at each edge. The path from D to S
through the master, its inverter and the slave gate is three stages long,
so D that moves at either edge of CK does not race through.} -900 300 0 0 0.35 0.35 {}
