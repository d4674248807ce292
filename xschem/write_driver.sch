v {xschem version=3.4.7 file_version=1.2
*-----------------------------------------------------------------------
* write_driver.sch : write bitline pair driver, WBL = D
*-----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=D}
C {opin.sym} -400 40 0 0 {name=p2 lab=WBL}
C {opin.sym} -400 80 0 0 {name=p3 lab=WBLB}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {lv_pmos.sym} 0 -100 0 0 {name=MP_IN w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 -130 0 1 {name=l6 sig_type=std_logic lab=DN}
C {lab_pin.sym} -20 -100 0 0 {name=l7 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -70 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lv_nmos.sym} 0 100 0 0 {name=MN_IN w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 70 0 1 {name=l10 sig_type=std_logic lab=DN}
C {lab_pin.sym} -20 100 0 0 {name=l11 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 130 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lv_pmos.sym} 300 -100 0 0 {name=MP_BL w=3.0u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 320 -130 0 1 {name=l14 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 280 -100 0 0 {name=l15 sig_type=std_logic lab=DN}
C {lab_pin.sym} 320 -70 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -100 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lv_nmos.sym} 300 100 0 0 {name=MN_BL w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 320 70 0 1 {name=l18 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 280 100 0 0 {name=l19 sig_type=std_logic lab=DN}
C {lab_pin.sym} 320 130 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lv_pmos.sym} 600 -100 0 0 {name=MP_BLB w=3.0u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 620 -130 0 1 {name=l22 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 580 -100 0 0 {name=l23 sig_type=std_logic lab=D}
C {lab_pin.sym} 620 -70 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -100 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lv_nmos.sym} 600 100 0 0 {name=MN_BLB w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 620 70 0 1 {name=l26 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 580 100 0 0 {name=l27 sig_type=std_logic lab=D}
C {lab_pin.sym} 620 130 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {Sizes and reasons (W in um, L 0.13 um throughout)
input inverter   N 0.3  P 0.6   small load on the data register
WBL driver       N 1.5  P 3.0   48 TG drains, 6.2 fF wire a cell of the folded drawing
WBLB driver      N 1.5  P 3.0   64 TG drains, 11.5 fF wire a cell; at half these widths the
                                written nodes settled 1.62 ns after the wordline at ss_hot
WBLB is one stage after D and WBL two; their skew does not matter to the write.} -400 300 0 0 0.35 0.35 {}
