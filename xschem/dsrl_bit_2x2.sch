v {xschem version=3.4.7 file_version=1.2
*-----------------------------------------------------------------------
* dsrl_bit_2x2.sch : four mirrored DSRL bits for DRC and LVS
*-----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Two rows (WWL, WWLB, RWL) by two columns (WBL, WBLB, RBL), as the layout tiles them.} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -600 -640 0 0 {name=p1 lab=WWL0}
C {ipin.sym} -600 -600 0 0 {name=p2 lab=WWLB0}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=RWL0}
C {ipin.sym} -600 -520 0 0 {name=p4 lab=WWL1}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=WWLB1}
C {ipin.sym} -600 -440 0 0 {name=p6 lab=RWL1}
C {ipin.sym} -600 -400 0 0 {name=p7 lab=WBL0}
C {ipin.sym} -600 -360 0 0 {name=p8 lab=WBLB0}
C {iopin.sym} -600 -320 0 0 {name=p9 lab=RBL0}
C {ipin.sym} -600 -280 0 0 {name=p10 lab=WBL1}
C {ipin.sym} -600 -240 0 0 {name=p11 lab=WBLB1}
C {iopin.sym} -600 -200 0 0 {name=p12 lab=RBL1}
C {iopin.sym} -600 -160 0 0 {name=p13 lab=VDD}
C {iopin.sym} -600 -120 0 0 {name=p14 lab=VSS}
C {dsrl_bit.sym} -100 -500 0 0 {name=XR0C0}
C {lab_pin.sym} -210 -540 0 0 {name=l1 sig_type=std_logic lab=WWL0}
C {lab_pin.sym} -210 -520 0 0 {name=l2 sig_type=std_logic lab=WWLB0}
C {lab_pin.sym} -210 -500 0 0 {name=l3 sig_type=std_logic lab=WBL0}
C {lab_pin.sym} -210 -480 0 0 {name=l4 sig_type=std_logic lab=WBLB0}
C {lab_pin.sym} -210 -460 0 0 {name=l5 sig_type=std_logic lab=RWL0}
C {lab_pin.sym} 10 -540 2 0 {name=l6 sig_type=std_logic lab=RBL0}
C {lab_pin.sym} 10 -520 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10 -500 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {dsrl_bit.sym} 320 -500 0 0 {name=XR0C1}
C {lab_pin.sym} 210 -540 0 0 {name=l9 sig_type=std_logic lab=WWL0}
C {lab_pin.sym} 210 -520 0 0 {name=l10 sig_type=std_logic lab=WWLB0}
C {lab_pin.sym} 210 -500 0 0 {name=l11 sig_type=std_logic lab=WBL1}
C {lab_pin.sym} 210 -480 0 0 {name=l12 sig_type=std_logic lab=WBLB1}
C {lab_pin.sym} 210 -460 0 0 {name=l13 sig_type=std_logic lab=RWL0}
C {lab_pin.sym} 430 -540 2 0 {name=l14 sig_type=std_logic lab=RBL1}
C {lab_pin.sym} 430 -520 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 430 -500 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {dsrl_bit.sym} -100 -240 0 0 {name=XR1C0}
C {lab_pin.sym} -210 -280 0 0 {name=l17 sig_type=std_logic lab=WWL1}
C {lab_pin.sym} -210 -260 0 0 {name=l18 sig_type=std_logic lab=WWLB1}
C {lab_pin.sym} -210 -240 0 0 {name=l19 sig_type=std_logic lab=WBL0}
C {lab_pin.sym} -210 -220 0 0 {name=l20 sig_type=std_logic lab=WBLB0}
C {lab_pin.sym} -210 -200 0 0 {name=l21 sig_type=std_logic lab=RWL1}
C {lab_pin.sym} 10 -280 2 0 {name=l22 sig_type=std_logic lab=RBL0}
C {lab_pin.sym} 10 -260 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10 -240 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {dsrl_bit.sym} 320 -240 0 0 {name=XR1C1}
C {lab_pin.sym} 210 -280 0 0 {name=l25 sig_type=std_logic lab=WWL1}
C {lab_pin.sym} 210 -260 0 0 {name=l26 sig_type=std_logic lab=WWLB1}
C {lab_pin.sym} 210 -240 0 0 {name=l27 sig_type=std_logic lab=WBL1}
C {lab_pin.sym} 210 -220 0 0 {name=l28 sig_type=std_logic lab=WBLB1}
C {lab_pin.sym} 210 -200 0 0 {name=l29 sig_type=std_logic lab=RWL1}
C {lab_pin.sym} 430 -280 2 0 {name=l30 sig_type=std_logic lab=RBL1}
C {lab_pin.sym} 430 -260 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 430 -240 2 0 {name=l32 sig_type=std_logic lab=VSS}
