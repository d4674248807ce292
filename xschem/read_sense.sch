v {xschem version=3.4.7 file_version=1.2
*-----------------------------------------------------------------------
* read_sense.sch : read bitline precharge, keeper and sense inverter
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
C {lv_pmos.sym} 0 0 0 0 {name=MP_PRE w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=RBL}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lv_pmos.sym} 250 0 0 0 {name=MP_KEEP w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 270 -30 0 1 {name=l10 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 230 0 0 0 {name=l11 sig_type=std_logic lab=SO}
C {lab_pin.sym} 270 30 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 0 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lv_pmos.sym} 500 -90 0 0 {name=MP_SI w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 520 -120 0 1 {name=l14 sig_type=std_logic lab=SO}
C {lab_pin.sym} 480 -90 0 0 {name=l15 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 520 -60 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -90 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lv_nmos.sym} 500 90 0 0 {name=MN_SI w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 60 0 1 {name=l18 sig_type=std_logic lab=SO}
C {lab_pin.sym} 480 90 0 0 {name=l19 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 520 120 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 90 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {Sizes and reasons (W / L in um)
precharge PMOS   1.5 / 0.13     restores RBL inside 1 ns at ss, 1.08 V, 125 C
keeper PMOS      0.5 / 0.13     holds RBL against fifteen leaking ports; slows a
                                 selected port so a short strike on N1 does not trip SO
sense inverter   P 1.5  N 0.3   trip point above VDD/2, SO rises early in the fall
The keeper is gated by SO: once SO rises it lets go and the port finishes the fall.
The keeper window is narrow: W 0.55 no longer reads at sf, 1.08 V, -40 C, while at
ff and fs a 0.3 ns wrong N1 still trips SO. The strike needs a fix in the port.} -400 300 0 0 0.35 0.35 {}
