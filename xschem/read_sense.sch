v {xschem version=3.4.7 file_version=1.2
*-----------------------------------------------------------------------
* read_sense.sch : read bitline precharge, keeper and filtered sense
*-----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=RBL}
C {ipin.sym} -400 40 0 0 {name=p2 lab=PRE_N}
C {opin.sym} -400 80 0 0 {name=p3 lab=SO}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {lv_pmos.sym} 0 0 0 0 {name=MP_PRE w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=RBL}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {restores RBL inside 1 ns at ss; small PRE_N load} 60 15 0 0 0.2 0.2 {}
C {lv_pmos.sym} 300 0 0 0 {name=MP_KEEP w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u}
C {lab_pin.sym} 320 -30 0 1 {name=l10 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 280 0 0 0 {name=l11 sig_type=std_logic lab=KEEP_OFF}
C {lab_pin.sym} 320 30 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {gated by KEEP_OFF; loses to one port at sf -40 C, recharges RBL after a struck N1} 360 15 0 0 0.2 0.2 {}
C {lv_pmos.sym} 600 -90 0 0 {name=MP_SI w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 -120 0 1 {name=l14 sig_type=std_logic lab=SI}
C {lab_pin.sym} 580 -90 0 0 {name=l15 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 620 -60 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -90 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {trip near 0.6 V: short SI pulse on a strike} 660 -75 0 0 0.2 0.2 {}
C {lv_nmos.sym} 600 90 0 0 {name=MN_SI w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 60 0 1 {name=l18 sig_type=std_logic lab=SI}
C {lab_pin.sym} 580 90 0 0 {name=l19 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 620 120 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 90 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lv_pmos.sym} 900 -90 0 0 {name=MP_SIN w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 920 -120 0 1 {name=l22 sig_type=std_logic lab=SI_N}
C {lab_pin.sym} 880 -90 0 0 {name=l23 sig_type=std_logic lab=SI}
C {lab_pin.sym} 920 -60 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -90 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {fast reset path of the filter} 960 -75 0 0 0.2 0.2 {}
C {lv_nmos.sym} 900 90 0 0 {name=MN_SIN w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 920 60 0 1 {name=l26 sig_type=std_logic lab=SI_N}
C {lab_pin.sym} 880 90 0 0 {name=l27 sig_type=std_logic lab=SI}
C {lab_pin.sym} 920 120 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 90 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lv_pmos.sym} 1200 -90 0 0 {name=MP_DLY1 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 -120 0 1 {name=l30 sig_type=std_logic lab=DLY1}
C {lab_pin.sym} 1180 -90 0 0 {name=l31 sig_type=std_logic lab=SI}
C {lab_pin.sym} 1220 -60 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -90 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {fast reset} 1260 -75 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1200 90 0 0 {name=MN_DLY1 w=0.15u l=0.45u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 60 0 1 {name=l34 sig_type=std_logic lab=DLY1}
C {lab_pin.sym} 1180 90 0 0 {name=l35 sig_type=std_logic lab=SI}
C {lab_pin.sym} 1220 120 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 90 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {long L: slow fall} 1260 105 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1500 -90 0 0 {name=MP_DLY2 w=0.15u l=0.45u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 -120 0 1 {name=l38 sig_type=std_logic lab=DLY2}
C {lab_pin.sym} 1480 -90 0 0 {name=l39 sig_type=std_logic lab=DLY1}
C {lab_pin.sym} 1520 -60 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -90 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {long L: slow rise} 1560 -75 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1500 90 0 0 {name=MN_DLY2 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 60 0 1 {name=l42 sig_type=std_logic lab=DLY2}
C {lab_pin.sym} 1480 90 0 0 {name=l43 sig_type=std_logic lab=DLY1}
C {lab_pin.sym} 1520 120 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 90 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {fast reset} 1560 105 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1800 -90 0 0 {name=MP_DLY3 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1820 -120 0 1 {name=l46 sig_type=std_logic lab=DLY_N}
C {lab_pin.sym} 1780 -90 0 0 {name=l47 sig_type=std_logic lab=DLY2}
C {lab_pin.sym} 1820 -60 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -90 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {fast reset} 1860 -75 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1800 90 0 0 {name=MN_DLY3 w=0.15u l=0.45u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1820 60 0 1 {name=l50 sig_type=std_logic lab=DLY_N}
C {lab_pin.sym} 1780 90 0 0 {name=l51 sig_type=std_logic lab=DLY2}
C {lab_pin.sym} 1820 120 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 90 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {long L: slow fall} 1860 105 0 0 0.2 0.2 {}
C {lv_pmos.sym} 2100 -180 0 0 {name=MP_NORA w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 2120 -210 0 1 {name=l54 sig_type=std_logic lab=NOR_P}
C {lab_pin.sym} 2080 -180 0 0 {name=l55 sig_type=std_logic lab=SI_N}
C {lab_pin.sym} 2120 -150 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -180 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {stacked pull-up of SO} 2160 -165 0 0 0.2 0.2 {}
C {lv_pmos.sym} 2100 -60 0 0 {name=MP_NORB w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 2120 -90 0 1 {name=l58 sig_type=std_logic lab=SO}
C {lab_pin.sym} 2080 -60 0 0 {name=l59 sig_type=std_logic lab=DLY_N}
C {lab_pin.sym} 2120 -30 0 1 {name=l60 sig_type=std_logic lab=NOR_P}
C {lab_pin.sym} 2120 -60 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {last input on top, first to switch} 2160 -45 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2100 90 0 0 {name=MN_NORA w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2120 60 0 1 {name=l62 sig_type=std_logic lab=SO}
C {lab_pin.sym} 2080 90 0 0 {name=l63 sig_type=std_logic lab=SI_N}
C {lab_pin.sym} 2120 120 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 90 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {drops SO at once when RBL recovers} 2160 105 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2400 90 0 0 {name=MN_NORB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2420 60 0 1 {name=l66 sig_type=std_logic lab=SO}
C {lab_pin.sym} 2380 90 0 0 {name=l67 sig_type=std_logic lab=DLY_N}
C {lab_pin.sym} 2420 120 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 90 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lv_pmos.sym} 2400 -330 0 0 {name=MP_KDLY w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2420 -360 0 1 {name=l200 sig_type=std_logic lab=KDLY}
C {lab_pin.sym} 2380 -330 0 0 {name=l201 sig_type=std_logic lab=SO}
C {lab_pin.sym} 2420 -300 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -330 0 1 {name=l203 sig_type=std_logic lab=VDD}
T {fast: keeper back on when SO falls} 2460 -315 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2400 -210 0 0 {name=MN_KDLY w=0.15u l=0.45u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2420 -240 0 1 {name=l204 sig_type=std_logic lab=KDLY}
C {lab_pin.sym} 2380 -210 0 0 {name=l205 sig_type=std_logic lab=SO}
C {lab_pin.sym} 2420 -180 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -210 0 1 {name=l207 sig_type=std_logic lab=VSS}
T {long L: keeper hold-off} 2460 -195 0 0 0.2 0.2 {}
C {lv_pmos.sym} 2700 -330 0 0 {name=MP_KOFF w=0.15u l=0.45u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2720 -360 0 1 {name=l208 sig_type=std_logic lab=KEEP_OFF}
C {lab_pin.sym} 2680 -330 0 0 {name=l209 sig_type=std_logic lab=KDLY}
C {lab_pin.sym} 2720 -300 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 -330 0 1 {name=l211 sig_type=std_logic lab=VDD}
T {long L: keeper hold-off} 2760 -315 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2700 -210 0 0 {name=MN_KOFF w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2720 -240 0 1 {name=l212 sig_type=std_logic lab=KEEP_OFF}
C {lab_pin.sym} 2680 -210 0 0 {name=l213 sig_type=std_logic lab=KDLY}
C {lab_pin.sym} 2720 -180 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 -210 0 1 {name=l215 sig_type=std_logic lab=VSS}
T {fast} 2760 -195 0 0 0.2 0.2 {}
T {Sizes and reasons (W / L in um)
precharge PMOS   0.8 / 0.13     restores RBL inside 1 ns at ss, 1.08 V, 125 C
keeper PMOS      0.35 / 0.13    loses to one port at sf, 1.08 V, -40 C while fully on;
                                 holds RBL against fifteen leaking ports at fs, 125 C
sense inverter   P 1.0  N 0.3   SI trips near 0.6 V
delay chain      three inverters, slow device 0.15 / 0.45, reset devices 0.3 / 0.13
output NOR       P 1.5 stacked  N 0.3
keeper hold-off  two inverters, slow device 0.15 / 0.45

SO = SI and SI delayed: SO rises only after RBL has stayed below the trip point for
the chain delay, about 0.37 ns at tt and 0.65 ns at ss, and falls one gate after RBL
recovers. The keeper lets go only after SO has been high for the hold-off, so a port
turned on by a struck N1 pulls RBL down against it and the keeper brings RBL back once
the cell restores N1, even when SO has already risen. The keeper must therefore lose
to the port with no help from SO; above about 0.4 um a read of 0 at sf fails.
The filter cannot cover the whole strike pulse at tt: the read access at ss bounds it.
A struck stored 1 can still pulse SO in the read. Where a pair holds N1 wrong longer
than the filter and the hold-off together, the keeper lets go, RBL stays low and the
wrong value reaches RDATA after it is due (make struck-read-sweep).} -400 400 0 0 0.35 0.35 {}
