v {xschem version=3.4.7 file_version=1.2
*-----------------------------------------------------------------------
* read_port.sch : two-stack NMOS read port of the bit
*-----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=G}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=RWL}
C {iopin.sym} 300 -20 0 0 {name=p3 lab=RBL}
C {iopin.sym} 300 20 0 0 {name=p4 lab=VSS}
C {lv_nmos.sym} 0 -40 0 0 {name=MNR w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} -20 -40 0 0 {name=l5 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 20 -40 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -70 2 0 {name=l7 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 20 -10 2 0 {name=l8 sig_type=std_logic lab=MID}
C {lv_nmos.sym} 0 40 0 0 {name=MNG w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} -20 40 0 0 {name=l9 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 40 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 10 2 0 {name=l11 sig_type=std_logic lab=MID}
C {lab_pin.sym} 20 70 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {MNR MNG 0.8/0.13: a struck read of a 0 at ss_hot ends within the access time; the read-sense block is sized against this port} 120 -60 0 0 0.2 0.2 {}
