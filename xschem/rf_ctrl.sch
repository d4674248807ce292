v {xschem version=3.4.7 file_version=1.2
*-----------------------------------------------------------------------
* rf_ctrl.sch : register file clocks, input registers, enables, output latches
*-----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 0 0 0 {name=p1 lab=WCLK}
C {ipin.sym} -900 40 0 0 {name=p2 lab=WEN}
C {ipin.sym} -900 80 0 0 {name=p3 lab=WADDR[3:0]}
C {ipin.sym} -900 120 0 0 {name=p4 lab=WDATA[7:0]}
C {ipin.sym} -900 160 0 0 {name=p5 lab=RCLK}
C {ipin.sym} -900 200 0 0 {name=p6 lab=RADDR[3:0]}
C {ipin.sym} -900 240 0 0 {name=p7 lab=SO[7:0]}
C {opin.sym} -900 280 0 0 {name=p8 lab=RDATA[7:0]}
C {opin.sym} -900 320 0 0 {name=p9 lab=WA[3:0]}
C {opin.sym} -900 360 0 0 {name=p10 lab=WD[7:0]}
C {opin.sym} -900 400 0 0 {name=p11 lab=WE}
C {opin.sym} -900 440 0 0 {name=p12 lab=RA[3:0]}
C {opin.sym} -900 480 0 0 {name=p13 lab=RE}
C {opin.sym} -900 520 0 0 {name=p14 lab=PRE_N}
C {iopin.sym} -900 560 0 0 {name=p15 lab=VDD}
C {iopin.sym} -900 600 0 0 {name=p16 lab=VSS}
C {lv_pmos.sym} 0 -1090 0 0 {name=MP_WCLK_N w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 20 -1120 0 1 {name=l1 sig_type=std_logic lab=WCLK_N}
C {lab_pin.sym} -20 -1090 0 0 {name=l2 sig_type=std_logic lab=WCLK}
C {lab_pin.sym} 20 -1060 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -1090 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {small pin load; drives the WCLK_D stage} 60 -1075 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 -910 0 0 {name=MN_WCLK_N w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 -940 0 1 {name=l5 sig_type=std_logic lab=WCLK_N}
C {lab_pin.sym} -20 -910 0 0 {name=l6 sig_type=std_logic lab=WCLK}
C {lab_pin.sym} 20 -880 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -910 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lv_pmos.sym} 400 -1090 0 0 {name=MP_WCLK_D w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {lab_pin.sym} 420 -1120 0 1 {name=l9 sig_type=std_logic lab=WCLK_D}
C {lab_pin.sym} 380 -1090 0 0 {name=l10 sig_type=std_logic lab=WCLK_N}
C {lab_pin.sym} 420 -1060 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -1090 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {thirteen registers, NAND3, delay and 24 fF wire} 460 -1075 0 0 0.2 0.2 {}
C {lv_nmos.sym} 400 -910 0 0 {name=MN_WCLK_D w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 420 -940 0 1 {name=l13 sig_type=std_logic lab=WCLK_D}
C {lab_pin.sym} 380 -910 0 0 {name=l14 sig_type=std_logic lab=WCLK_N}
C {lab_pin.sym} 420 -880 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -910 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 -1000 0 0 {name=CWIRE_WCLK model=cparasitic C=24f spiceprefix=X}
C {lab_pin.sym} 700 -1030 0 0 {name=l17 sig_type=std_logic lab=WCLK_D}
C {lab_pin.sym} 700 -970 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {wire estimate, 160 um to the data registers} 760 -985 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1000 -1090 0 0 {name=MP_WDLY1 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 -1120 0 1 {name=l19 sig_type=std_logic lab=WDLY1}
C {lab_pin.sym} 980 -1090 0 0 {name=l20 sig_type=std_logic lab=WCLK_D}
C {lab_pin.sym} 1020 -1060 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -1090 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {fast reset} 1060 -1075 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1000 -910 0 0 {name=MN_WDLY1 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 -940 0 1 {name=l23 sig_type=std_logic lab=WDLY1}
C {lab_pin.sym} 980 -910 0 0 {name=l24 sig_type=std_logic lab=WCLK_D}
C {lab_pin.sym} 1020 -880 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -910 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {long L: slow fall} 1060 -895 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1300 -1090 0 0 {name=MP_WDLY2 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1320 -1120 0 1 {name=l27 sig_type=std_logic lab=WDLY2}
C {lab_pin.sym} 1280 -1090 0 0 {name=l28 sig_type=std_logic lab=WDLY1}
C {lab_pin.sym} 1320 -1060 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -1090 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {long L: slow rise} 1360 -1075 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1300 -910 0 0 {name=MN_WDLY2 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1320 -940 0 1 {name=l31 sig_type=std_logic lab=WDLY2}
C {lab_pin.sym} 1280 -910 0 0 {name=l32 sig_type=std_logic lab=WDLY1}
C {lab_pin.sym} 1320 -880 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -910 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {fast reset} 1360 -895 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1600 -1090 0 0 {name=MP_WDLY3 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1620 -1120 0 1 {name=l35 sig_type=std_logic lab=WDLY3}
C {lab_pin.sym} 1580 -1090 0 0 {name=l36 sig_type=std_logic lab=WDLY2}
C {lab_pin.sym} 1620 -1060 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -1090 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lv_nmos.sym} 1600 -910 0 0 {name=MN_WDLY3 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 -940 0 1 {name=l39 sig_type=std_logic lab=WDLY3}
C {lab_pin.sym} 1580 -910 0 0 {name=l40 sig_type=std_logic lab=WDLY2}
C {lab_pin.sym} 1620 -880 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -910 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lv_pmos.sym} 1900 -1090 0 0 {name=MP_WDLY4 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1920 -1120 0 1 {name=l43 sig_type=std_logic lab=WCLK_DLY}
C {lab_pin.sym} 1880 -1090 0 0 {name=l44 sig_type=std_logic lab=WDLY3}
C {lab_pin.sym} 1920 -1060 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 -1090 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lv_nmos.sym} 1900 -910 0 0 {name=MN_WDLY4 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1920 -940 0 1 {name=l47 sig_type=std_logic lab=WCLK_DLY}
C {lab_pin.sym} 1880 -910 0 0 {name=l48 sig_type=std_logic lab=WDLY3}
C {lab_pin.sym} 1920 -880 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -910 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lv_pmos.sym} 2400 -1090 0 0 {name=MP_WE_0 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2420 -1120 0 1 {name=l51 sig_type=std_logic lab=WE_N}
C {lab_pin.sym} 2380 -1090 0 0 {name=l52 sig_type=std_logic lab=WEN_Q}
C {lab_pin.sym} 2420 -1060 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -1090 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lv_pmos.sym} 2540 -1090 0 0 {name=MP_WE_1 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2560 -1120 0 1 {name=l55 sig_type=std_logic lab=WE_N}
C {lab_pin.sym} 2520 -1090 0 0 {name=l56 sig_type=std_logic lab=WCLK_D}
C {lab_pin.sym} 2560 -1060 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2560 -1090 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {WCLK_D falling ends the write at once} 2600 -1075 0 0 0.2 0.2 {}
C {lv_pmos.sym} 2680 -1090 0 0 {name=MP_WE_2 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2700 -1120 0 1 {name=l59 sig_type=std_logic lab=WE_N}
C {lab_pin.sym} 2660 -1090 0 0 {name=l60 sig_type=std_logic lab=WCLK_DLY}
C {lab_pin.sym} 2700 -1060 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2700 -1090 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lv_nmos.sym} 2400 -910 0 0 {name=MN_WE_0 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 2420 -940 0 1 {name=l63 sig_type=std_logic lab=WE_N}
C {lab_pin.sym} 2380 -910 0 0 {name=l64 sig_type=std_logic lab=WCLK_DLY}
C {lab_pin.sym} 2420 -880 0 1 {name=l65 sig_type=std_logic lab=WE_s1}
C {lab_pin.sym} 2420 -910 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {three in series, late WCLK_DLY on top} 2460 -895 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2540 -810 0 0 {name=MN_WE_1 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 2560 -840 0 1 {name=l67 sig_type=std_logic lab=WE_s1}
C {lab_pin.sym} 2520 -810 0 0 {name=l68 sig_type=std_logic lab=WCLK_D}
C {lab_pin.sym} 2560 -780 0 1 {name=l69 sig_type=std_logic lab=WE_s2}
C {lab_pin.sym} 2560 -810 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lv_nmos.sym} 2680 -710 0 0 {name=MN_WE_2 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 2700 -740 0 1 {name=l71 sig_type=std_logic lab=WE_s2}
C {lab_pin.sym} 2660 -710 0 0 {name=l72 sig_type=std_logic lab=WEN_Q}
C {lab_pin.sym} 2700 -680 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2700 -710 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lv_pmos.sym} 2900 -1090 0 0 {name=MP_WE w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 2920 -1120 0 1 {name=l75 sig_type=std_logic lab=WE}
C {lab_pin.sym} 2880 -1090 0 0 {name=l76 sig_type=std_logic lab=WE_N}
C {lab_pin.sym} 2920 -1060 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 -1090 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {EN of the write decoder: four NAND3 gates} 2960 -1075 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2900 -910 0 0 {name=MN_WE w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2920 -940 0 1 {name=l79 sig_type=std_logic lab=WE}
C {lab_pin.sym} 2880 -910 0 0 {name=l80 sig_type=std_logic lab=WE_N}
C {lab_pin.sym} 2920 -880 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 -910 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {input_register.sym} 0 -600 0 0 {name=XREG_WEN}
C {lab_pin.sym} -110 -600 0 0 {name=l83 sig_type=std_logic lab=WEN}
C {lab_pin.sym} -110 -580 0 0 {name=l84 sig_type=std_logic lab=WCLK_D}
C {lab_pin.sym} -110 -560 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -110 -540 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 110 -600 0 1 {name=l87 sig_type=std_logic lab=WEN_Q}
C {input_register.sym} 400 -600 0 0 {name=XREG_WA0}
C {lab_pin.sym} 290 -600 0 0 {name=l88 sig_type=std_logic lab=WADDR[0]}
C {lab_pin.sym} 290 -580 0 0 {name=l89 sig_type=std_logic lab=WCLK_D}
C {lab_pin.sym} 290 -560 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 290 -540 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 510 -600 0 1 {name=l92 sig_type=std_logic lab=WA[0]}
C {input_register.sym} 800 -600 0 0 {name=XREG_WA1}
C {lab_pin.sym} 690 -600 0 0 {name=l93 sig_type=std_logic lab=WADDR[1]}
C {lab_pin.sym} 690 -580 0 0 {name=l94 sig_type=std_logic lab=WCLK_D}
C {lab_pin.sym} 690 -560 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 690 -540 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 -600 0 1 {name=l97 sig_type=std_logic lab=WA[1]}
C {input_register.sym} 1200 -600 0 0 {name=XREG_WA2}
C {lab_pin.sym} 1090 -600 0 0 {name=l98 sig_type=std_logic lab=WADDR[2]}
C {lab_pin.sym} 1090 -580 0 0 {name=l99 sig_type=std_logic lab=WCLK_D}
C {lab_pin.sym} 1090 -560 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1090 -540 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1310 -600 0 1 {name=l102 sig_type=std_logic lab=WA[2]}
C {input_register.sym} 1600 -600 0 0 {name=XREG_WA3}
C {lab_pin.sym} 1490 -600 0 0 {name=l103 sig_type=std_logic lab=WADDR[3]}
C {lab_pin.sym} 1490 -580 0 0 {name=l104 sig_type=std_logic lab=WCLK_D}
C {lab_pin.sym} 1490 -560 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1490 -540 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1710 -600 0 1 {name=l107 sig_type=std_logic lab=WA[3]}
C {input_register.sym} 2000 -600 0 0 {name=XREG_WD0}
C {lab_pin.sym} 1890 -600 0 0 {name=l108 sig_type=std_logic lab=WDATA[0]}
C {lab_pin.sym} 1890 -580 0 0 {name=l109 sig_type=std_logic lab=WCLK_D}
C {lab_pin.sym} 1890 -560 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1890 -540 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2110 -600 0 1 {name=l112 sig_type=std_logic lab=WD[0]}
C {input_register.sym} 2400 -600 0 0 {name=XREG_WD1}
C {lab_pin.sym} 2290 -600 0 0 {name=l113 sig_type=std_logic lab=WDATA[1]}
C {lab_pin.sym} 2290 -580 0 0 {name=l114 sig_type=std_logic lab=WCLK_D}
C {lab_pin.sym} 2290 -560 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2290 -540 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2510 -600 0 1 {name=l117 sig_type=std_logic lab=WD[1]}
C {input_register.sym} 0 -400 0 0 {name=XREG_WD2}
C {lab_pin.sym} -110 -400 0 0 {name=l118 sig_type=std_logic lab=WDATA[2]}
C {lab_pin.sym} -110 -380 0 0 {name=l119 sig_type=std_logic lab=WCLK_D}
C {lab_pin.sym} -110 -360 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -110 -340 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 110 -400 0 1 {name=l122 sig_type=std_logic lab=WD[2]}
C {input_register.sym} 400 -400 0 0 {name=XREG_WD3}
C {lab_pin.sym} 290 -400 0 0 {name=l123 sig_type=std_logic lab=WDATA[3]}
C {lab_pin.sym} 290 -380 0 0 {name=l124 sig_type=std_logic lab=WCLK_D}
C {lab_pin.sym} 290 -360 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 290 -340 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 510 -400 0 1 {name=l127 sig_type=std_logic lab=WD[3]}
C {input_register.sym} 800 -400 0 0 {name=XREG_WD4}
C {lab_pin.sym} 690 -400 0 0 {name=l128 sig_type=std_logic lab=WDATA[4]}
C {lab_pin.sym} 690 -380 0 0 {name=l129 sig_type=std_logic lab=WCLK_D}
C {lab_pin.sym} 690 -360 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 690 -340 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 -400 0 1 {name=l132 sig_type=std_logic lab=WD[4]}
C {input_register.sym} 1200 -400 0 0 {name=XREG_WD5}
C {lab_pin.sym} 1090 -400 0 0 {name=l133 sig_type=std_logic lab=WDATA[5]}
C {lab_pin.sym} 1090 -380 0 0 {name=l134 sig_type=std_logic lab=WCLK_D}
C {lab_pin.sym} 1090 -360 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1090 -340 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1310 -400 0 1 {name=l137 sig_type=std_logic lab=WD[5]}
C {input_register.sym} 1600 -400 0 0 {name=XREG_WD6}
C {lab_pin.sym} 1490 -400 0 0 {name=l138 sig_type=std_logic lab=WDATA[6]}
C {lab_pin.sym} 1490 -380 0 0 {name=l139 sig_type=std_logic lab=WCLK_D}
C {lab_pin.sym} 1490 -360 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1490 -340 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1710 -400 0 1 {name=l142 sig_type=std_logic lab=WD[6]}
C {input_register.sym} 2000 -400 0 0 {name=XREG_WD7}
C {lab_pin.sym} 1890 -400 0 0 {name=l143 sig_type=std_logic lab=WDATA[7]}
C {lab_pin.sym} 1890 -380 0 0 {name=l144 sig_type=std_logic lab=WCLK_D}
C {lab_pin.sym} 1890 -360 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1890 -340 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2110 -400 0 1 {name=l147 sig_type=std_logic lab=WD[7]}
C {lv_pmos.sym} 0 -90 0 0 {name=MP_RCLK_N w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 20 -120 0 1 {name=l148 sig_type=std_logic lab=RCLK_N}
C {lab_pin.sym} -20 -90 0 0 {name=l149 sig_type=std_logic lab=RCLK}
C {lab_pin.sym} 20 -60 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -90 0 1 {name=l151 sig_type=std_logic lab=VDD}
T {small pin load; drives the RCLK_D stage} 60 -75 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 90 0 0 {name=MN_RCLK_N w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 60 0 1 {name=l152 sig_type=std_logic lab=RCLK_N}
C {lab_pin.sym} -20 90 0 0 {name=l153 sig_type=std_logic lab=RCLK}
C {lab_pin.sym} 20 120 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lv_pmos.sym} 400 -90 0 0 {name=MP_RCLK_D w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {lab_pin.sym} 420 -120 0 1 {name=l156 sig_type=std_logic lab=RCLK_D}
C {lab_pin.sym} 380 -90 0 0 {name=l157 sig_type=std_logic lab=RCLK_N}
C {lab_pin.sym} 420 -60 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -90 0 1 {name=l159 sig_type=std_logic lab=VDD}
T {four registers, eight latches, gates and 24 fF wire} 460 -75 0 0 0.2 0.2 {}
C {lv_nmos.sym} 400 90 0 0 {name=MN_RCLK_D w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 420 60 0 1 {name=l160 sig_type=std_logic lab=RCLK_D}
C {lab_pin.sym} 380 90 0 0 {name=l161 sig_type=std_logic lab=RCLK_N}
C {lab_pin.sym} 420 120 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 90 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=CWIRE_RCLK model=cparasitic C=24f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l164 sig_type=std_logic lab=RCLK_D}
C {lab_pin.sym} 700 30 0 0 {name=l165 sig_type=std_logic lab=VSS}
T {wire estimate, 160 um to the output latches} 760 15 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1000 -90 0 0 {name=MP_RDLY1 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 -120 0 1 {name=l166 sig_type=std_logic lab=RDLY1}
C {lab_pin.sym} 980 -90 0 0 {name=l167 sig_type=std_logic lab=RCLK_D}
C {lab_pin.sym} 1020 -60 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -90 0 1 {name=l169 sig_type=std_logic lab=VDD}
T {fast reset} 1060 -75 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1000 90 0 0 {name=MN_RDLY1 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 60 0 1 {name=l170 sig_type=std_logic lab=RDLY1}
C {lab_pin.sym} 980 90 0 0 {name=l171 sig_type=std_logic lab=RCLK_D}
C {lab_pin.sym} 1020 120 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 90 0 1 {name=l173 sig_type=std_logic lab=VSS}
T {long L: slow fall} 1060 105 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1300 -90 0 0 {name=MP_RDLY2 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1320 -120 0 1 {name=l174 sig_type=std_logic lab=RDLY2}
C {lab_pin.sym} 1280 -90 0 0 {name=l175 sig_type=std_logic lab=RDLY1}
C {lab_pin.sym} 1320 -60 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -90 0 1 {name=l177 sig_type=std_logic lab=VDD}
T {long L: slow rise} 1360 -75 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1300 90 0 0 {name=MN_RDLY2 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1320 60 0 1 {name=l178 sig_type=std_logic lab=RDLY2}
C {lab_pin.sym} 1280 90 0 0 {name=l179 sig_type=std_logic lab=RDLY1}
C {lab_pin.sym} 1320 120 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 90 0 1 {name=l181 sig_type=std_logic lab=VSS}
T {fast reset} 1360 105 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1600 -90 0 0 {name=MP_RDLY3 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1620 -120 0 1 {name=l182 sig_type=std_logic lab=RDLY3}
C {lab_pin.sym} 1580 -90 0 0 {name=l183 sig_type=std_logic lab=RDLY2}
C {lab_pin.sym} 1620 -60 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -90 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lv_nmos.sym} 1600 90 0 0 {name=MN_RDLY3 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 60 0 1 {name=l186 sig_type=std_logic lab=RDLY3}
C {lab_pin.sym} 1580 90 0 0 {name=l187 sig_type=std_logic lab=RDLY2}
C {lab_pin.sym} 1620 120 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 90 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {lv_pmos.sym} 1900 -90 0 0 {name=MP_RDLY4 w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1920 -120 0 1 {name=l190 sig_type=std_logic lab=RCLK_DLY1}
C {lab_pin.sym} 1880 -90 0 0 {name=l191 sig_type=std_logic lab=RDLY3}
C {lab_pin.sym} 1920 -60 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 -90 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lv_nmos.sym} 1900 90 0 0 {name=MN_RDLY4 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1920 60 0 1 {name=l194 sig_type=std_logic lab=RCLK_DLY1}
C {lab_pin.sym} 1880 90 0 0 {name=l195 sig_type=std_logic lab=RDLY3}
C {lab_pin.sym} 1920 120 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 90 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lv_pmos.sym} 2200 -90 0 0 {name=MP_PDLY1 w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2220 -120 0 1 {name=l198 sig_type=std_logic lab=PDLY1}
C {lab_pin.sym} 2180 -90 0 0 {name=l199 sig_type=std_logic lab=RCLK_DLY1}
C {lab_pin.sym} 2220 -60 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -90 0 1 {name=l201 sig_type=std_logic lab=VDD}
T {long L: slow rise} 2260 -75 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2200 90 0 0 {name=MN_PDLY1 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 60 0 1 {name=l202 sig_type=std_logic lab=PDLY1}
C {lab_pin.sym} 2180 90 0 0 {name=l203 sig_type=std_logic lab=RCLK_DLY1}
C {lab_pin.sym} 2220 120 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 90 0 1 {name=l205 sig_type=std_logic lab=VSS}
T {fast} 2260 105 0 0 0.2 0.2 {}
C {lv_pmos.sym} 2500 -90 0 0 {name=MP_PDLY2 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2520 -120 0 1 {name=l206 sig_type=std_logic lab=RCLK_DLY2}
C {lab_pin.sym} 2480 -90 0 0 {name=l207 sig_type=std_logic lab=PDLY1}
C {lab_pin.sym} 2520 -60 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 -90 0 1 {name=l209 sig_type=std_logic lab=VDD}
T {fast} 2560 -75 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2500 90 0 0 {name=MN_PDLY2 w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2520 60 0 1 {name=l210 sig_type=std_logic lab=RCLK_DLY2}
C {lab_pin.sym} 2480 90 0 0 {name=l211 sig_type=std_logic lab=PDLY1}
C {lab_pin.sym} 2520 120 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 90 0 1 {name=l213 sig_type=std_logic lab=VSS}
T {long L: slow fall} 2560 105 0 0 0.2 0.2 {}
C {lv_pmos.sym} 2900 -90 0 0 {name=MP_RE_0 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2920 -120 0 1 {name=l214 sig_type=std_logic lab=RE_N}
C {lab_pin.sym} 2880 -90 0 0 {name=l215 sig_type=std_logic lab=RCLK_D}
C {lab_pin.sym} 2920 -60 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 -90 0 1 {name=l217 sig_type=std_logic lab=VDD}
T {RCLK_D falling ends the read at once} 2960 -75 0 0 0.2 0.2 {}
C {lv_pmos.sym} 3040 -90 0 0 {name=MP_RE_1 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 3060 -120 0 1 {name=l218 sig_type=std_logic lab=RE_N}
C {lab_pin.sym} 3020 -90 0 0 {name=l219 sig_type=std_logic lab=RCLK_DLY1}
C {lab_pin.sym} 3060 -60 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3060 -90 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {lv_nmos.sym} 2900 90 0 0 {name=MN_RE_0 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2920 60 0 1 {name=l222 sig_type=std_logic lab=RE_N}
C {lab_pin.sym} 2880 90 0 0 {name=l223 sig_type=std_logic lab=RCLK_DLY1}
C {lab_pin.sym} 2920 120 0 1 {name=l224 sig_type=std_logic lab=RE_s1}
C {lab_pin.sym} 2920 90 0 1 {name=l225 sig_type=std_logic lab=VSS}
T {late RCLK_DLY1 on top} 2960 105 0 0 0.2 0.2 {}
C {lv_nmos.sym} 3040 190 0 0 {name=MN_RE_1 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 3060 160 0 1 {name=l226 sig_type=std_logic lab=RE_s1}
C {lab_pin.sym} 3020 190 0 0 {name=l227 sig_type=std_logic lab=RCLK_D}
C {lab_pin.sym} 3060 220 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 190 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {lv_pmos.sym} 3300 -90 0 0 {name=MP_RE w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 3320 -120 0 1 {name=l230 sig_type=std_logic lab=RE}
C {lab_pin.sym} 3280 -90 0 0 {name=l231 sig_type=std_logic lab=RE_N}
C {lab_pin.sym} 3320 -60 0 1 {name=l232 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 -90 0 1 {name=l233 sig_type=std_logic lab=VDD}
T {EN of the read decoder: four NAND3 gates} 3360 -75 0 0 0.2 0.2 {}
C {lv_nmos.sym} 3300 90 0 0 {name=MN_RE w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 3320 60 0 1 {name=l234 sig_type=std_logic lab=RE}
C {lab_pin.sym} 3280 90 0 0 {name=l235 sig_type=std_logic lab=RE_N}
C {lab_pin.sym} 3320 120 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 90 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {lv_pmos.sym} 3600 -190 0 0 {name=MP_PRE_0 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 3620 -220 0 1 {name=l238 sig_type=std_logic lab=PRE_P}
C {lab_pin.sym} 3580 -190 0 0 {name=l239 sig_type=std_logic lab=RCLK_DLY2}
C {lab_pin.sym} 3620 -160 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 -190 0 1 {name=l241 sig_type=std_logic lab=VDD}
T {stacked pull-up, late input at the rail} 3660 -175 0 0 0.2 0.2 {}
C {lv_pmos.sym} 3600 -70 0 0 {name=MP_PRE_1 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 3620 -100 0 1 {name=l242 sig_type=std_logic lab=PRE_I}
C {lab_pin.sym} 3580 -70 0 0 {name=l243 sig_type=std_logic lab=RCLK_D}
C {lab_pin.sym} 3620 -40 0 1 {name=l244 sig_type=std_logic lab=PRE_P}
C {lab_pin.sym} 3620 -70 0 1 {name=l245 sig_type=std_logic lab=VDD}
T {RCLK_D on top: PRE_N rises one gate after it} 3660 -55 0 0 0.2 0.2 {}
C {lv_nmos.sym} 3600 90 0 0 {name=MN_PRE_0 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3620 60 0 1 {name=l246 sig_type=std_logic lab=PRE_I}
C {lab_pin.sym} 3580 90 0 0 {name=l247 sig_type=std_logic lab=RCLK_D}
C {lab_pin.sym} 3620 120 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 90 0 1 {name=l249 sig_type=std_logic lab=VSS}
C {lv_nmos.sym} 3740 90 0 0 {name=MN_PRE_1 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3760 60 0 1 {name=l250 sig_type=std_logic lab=PRE_I}
C {lab_pin.sym} 3720 90 0 0 {name=l251 sig_type=std_logic lab=RCLK_DLY2}
C {lab_pin.sym} 3760 120 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3760 90 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {lv_pmos.sym} 4000 -90 0 0 {name=MP_PRE w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 4020 -120 0 1 {name=l254 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 3980 -90 0 0 {name=l255 sig_type=std_logic lab=PRE_I}
C {lab_pin.sym} 4020 -60 0 1 {name=l256 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 -90 0 1 {name=l257 sig_type=std_logic lab=VDD}
T {eight precharge gates and 24 fF; off before RWL rises} 4060 -75 0 0 0.2 0.2 {}
C {lv_nmos.sym} 4000 90 0 0 {name=MN_PRE w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 4020 60 0 1 {name=l258 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 3980 90 0 0 {name=l259 sig_type=std_logic lab=PRE_I}
C {lab_pin.sym} 4020 120 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 90 0 1 {name=l261 sig_type=std_logic lab=VSS}
T {precharge on: not timed} 4060 105 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4300 0 0 0 {name=CWIRE_PRE model=cparasitic C=24f spiceprefix=X}
C {lab_pin.sym} 4300 -30 0 0 {name=l262 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 4300 30 0 0 {name=l263 sig_type=std_logic lab=VSS}
T {wire estimate, 160 um across the columns} 4360 15 0 0 0.2 0.2 {}
C {input_register.sym} 0 400 0 0 {name=XREG_RA0}
C {lab_pin.sym} -110 400 0 0 {name=l264 sig_type=std_logic lab=RADDR[0]}
C {lab_pin.sym} -110 420 0 0 {name=l265 sig_type=std_logic lab=RCLK_D}
C {lab_pin.sym} -110 440 0 0 {name=l266 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -110 460 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 110 400 0 1 {name=l268 sig_type=std_logic lab=RA[0]}
C {input_register.sym} 400 400 0 0 {name=XREG_RA1}
C {lab_pin.sym} 290 400 0 0 {name=l269 sig_type=std_logic lab=RADDR[1]}
C {lab_pin.sym} 290 420 0 0 {name=l270 sig_type=std_logic lab=RCLK_D}
C {lab_pin.sym} 290 440 0 0 {name=l271 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 290 460 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 510 400 0 1 {name=l273 sig_type=std_logic lab=RA[1]}
C {input_register.sym} 800 400 0 0 {name=XREG_RA2}
C {lab_pin.sym} 690 400 0 0 {name=l274 sig_type=std_logic lab=RADDR[2]}
C {lab_pin.sym} 690 420 0 0 {name=l275 sig_type=std_logic lab=RCLK_D}
C {lab_pin.sym} 690 440 0 0 {name=l276 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 690 460 0 0 {name=l277 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 400 0 1 {name=l278 sig_type=std_logic lab=RA[2]}
C {input_register.sym} 1200 400 0 0 {name=XREG_RA3}
C {lab_pin.sym} 1090 400 0 0 {name=l279 sig_type=std_logic lab=RADDR[3]}
C {lab_pin.sym} 1090 420 0 0 {name=l280 sig_type=std_logic lab=RCLK_D}
C {lab_pin.sym} 1090 440 0 0 {name=l281 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1090 460 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1310 400 0 1 {name=l283 sig_type=std_logic lab=RA[3]}
C {output_latch.sym} 0 600 0 0 {name=XLAT0}
C {lab_pin.sym} -110 600 0 0 {name=l284 sig_type=std_logic lab=SO[0]}
C {lab_pin.sym} -110 620 0 0 {name=l285 sig_type=std_logic lab=RCLK_D}
C {lab_pin.sym} -110 640 0 0 {name=l286 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -110 660 0 0 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 110 600 0 1 {name=l288 sig_type=std_logic lab=RDATA[0]}
C {output_latch.sym} 400 600 0 0 {name=XLAT1}
C {lab_pin.sym} 290 600 0 0 {name=l289 sig_type=std_logic lab=SO[1]}
C {lab_pin.sym} 290 620 0 0 {name=l290 sig_type=std_logic lab=RCLK_D}
C {lab_pin.sym} 290 640 0 0 {name=l291 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 290 660 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 510 600 0 1 {name=l293 sig_type=std_logic lab=RDATA[1]}
C {output_latch.sym} 800 600 0 0 {name=XLAT2}
C {lab_pin.sym} 690 600 0 0 {name=l294 sig_type=std_logic lab=SO[2]}
C {lab_pin.sym} 690 620 0 0 {name=l295 sig_type=std_logic lab=RCLK_D}
C {lab_pin.sym} 690 640 0 0 {name=l296 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 690 660 0 0 {name=l297 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 600 0 1 {name=l298 sig_type=std_logic lab=RDATA[2]}
C {output_latch.sym} 1200 600 0 0 {name=XLAT3}
C {lab_pin.sym} 1090 600 0 0 {name=l299 sig_type=std_logic lab=SO[3]}
C {lab_pin.sym} 1090 620 0 0 {name=l300 sig_type=std_logic lab=RCLK_D}
C {lab_pin.sym} 1090 640 0 0 {name=l301 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1090 660 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1310 600 0 1 {name=l303 sig_type=std_logic lab=RDATA[3]}
C {output_latch.sym} 1600 600 0 0 {name=XLAT4}
C {lab_pin.sym} 1490 600 0 0 {name=l304 sig_type=std_logic lab=SO[4]}
C {lab_pin.sym} 1490 620 0 0 {name=l305 sig_type=std_logic lab=RCLK_D}
C {lab_pin.sym} 1490 640 0 0 {name=l306 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1490 660 0 0 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1710 600 0 1 {name=l308 sig_type=std_logic lab=RDATA[4]}
C {output_latch.sym} 2000 600 0 0 {name=XLAT5}
C {lab_pin.sym} 1890 600 0 0 {name=l309 sig_type=std_logic lab=SO[5]}
C {lab_pin.sym} 1890 620 0 0 {name=l310 sig_type=std_logic lab=RCLK_D}
C {lab_pin.sym} 1890 640 0 0 {name=l311 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1890 660 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2110 600 0 1 {name=l313 sig_type=std_logic lab=RDATA[5]}
C {output_latch.sym} 2400 600 0 0 {name=XLAT6}
C {lab_pin.sym} 2290 600 0 0 {name=l314 sig_type=std_logic lab=SO[6]}
C {lab_pin.sym} 2290 620 0 0 {name=l315 sig_type=std_logic lab=RCLK_D}
C {lab_pin.sym} 2290 640 0 0 {name=l316 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2290 660 0 0 {name=l317 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2510 600 0 1 {name=l318 sig_type=std_logic lab=RDATA[6]}
C {output_latch.sym} 2800 600 0 0 {name=XLAT7}
C {lab_pin.sym} 2690 600 0 0 {name=l319 sig_type=std_logic lab=SO[7]}
C {lab_pin.sym} 2690 620 0 0 {name=l320 sig_type=std_logic lab=RCLK_D}
C {lab_pin.sym} 2690 640 0 0 {name=l321 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2690 660 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2910 600 0 1 {name=l323 sig_type=std_logic lab=RDATA[7]}
T {Timing
WE = WEN_Q and WCLK and WCLK delayed: its rise waits for the register outputs and
the address predecode at ss, 1.08 V, 125 C, and its fall follows WCLK. RE is the
same for RCLK and the read address. PRE_N = RCLK or RCLK delayed further, so the
precharge turns off with RCLK and back on only after the read wordline is down
and the output latches have closed. Only one edge of each delay chain is slow.
The registers are edge-triggered: a latch open while WCLK is low would pass new
inputs to the decoder before the wordline is off.} -900 1200 0 0 0.35 0.35 {}
