v {xschem version=3.4.7 file_version=1.2
*-----------------------------------------------------------------------
* rf_ctrl.sch : register file clocks, input flops, enables, output latches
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
C {sg13g2_tiehi.sym} -400 -300 0 0 {name=XTIE VDD=VDD VSS=VSS embed=true}
[
v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@L_HI @VDD @VSS sg13g2_tiehi"
template="name=x1 VDD=VDD VSS=VSS"
extra="VDD VSS"}
V {}
S {}
E {}
L 4 -30 -20 30 -20 {}
L 4 -30 20 30 20 {}
L 4 -30 -20 -30 20 {}
L 4 30 -20 30 20 {}
L 4 30 0 50 0 {}
B 5 47.5 -2.5 52.5 2.5 {name=L_HI dir=out}
T {tiehi} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 35 -32 0 0 0.2 0.2 {}
]
C {lab_pin.sym} -350 -300 0 1 {name=l17 sig_type=std_logic lab=TIE_HI}
C {sg13g2_stdcells/sg13g2_buf_4.sym} -400 -150 0 0 {name=XBUF_WCLK VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -440 -150 0 0 {name=l18 sig_type=std_logic lab=WCLK}
C {lab_pin.sym} -360 -150 0 1 {name=l19 sig_type=std_logic lab=WCLK_BUF}
C {sg13g2_stdcells/sg13g2_buf_4.sym} -400 1000 0 0 {name=XBUF_RCLK VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -440 1000 0 0 {name=l20 sig_type=std_logic lab=RCLK}
C {lab_pin.sym} -360 1000 0 1 {name=l21 sig_type=std_logic lab=RCLK_BUF}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=XFF_WA0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l22 sig_type=std_logic lab=WCLK_BUF}
C {lab_pin.sym} -90 0 0 0 {name=l23 sig_type=std_logic lab=WADDR[0]}
C {lab_pin.sym} -90 20 0 0 {name=l24 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 90 -20 0 1 {name=l25 sig_type=std_logic lab=WA[0]}
C {lab_pin.sym} 90 0 0 1 {name=l26 sig_type=std_logic lab=WA_N0}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 100 0 0 {name=XFF_WA1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 80 0 0 {name=l27 sig_type=std_logic lab=WCLK_BUF}
C {lab_pin.sym} -90 100 0 0 {name=l28 sig_type=std_logic lab=WADDR[1]}
C {lab_pin.sym} -90 120 0 0 {name=l29 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 90 80 0 1 {name=l30 sig_type=std_logic lab=WA[1]}
C {lab_pin.sym} 90 100 0 1 {name=l31 sig_type=std_logic lab=WA_N1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 200 0 0 {name=XFF_WA2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 180 0 0 {name=l32 sig_type=std_logic lab=WCLK_BUF}
C {lab_pin.sym} -90 200 0 0 {name=l33 sig_type=std_logic lab=WADDR[2]}
C {lab_pin.sym} -90 220 0 0 {name=l34 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 90 180 0 1 {name=l35 sig_type=std_logic lab=WA[2]}
C {lab_pin.sym} 90 200 0 1 {name=l36 sig_type=std_logic lab=WA_N2}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 300 0 0 {name=XFF_WA3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 280 0 0 {name=l37 sig_type=std_logic lab=WCLK_BUF}
C {lab_pin.sym} -90 300 0 0 {name=l38 sig_type=std_logic lab=WADDR[3]}
C {lab_pin.sym} -90 320 0 0 {name=l39 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 90 280 0 1 {name=l40 sig_type=std_logic lab=WA[3]}
C {lab_pin.sym} 90 300 0 1 {name=l41 sig_type=std_logic lab=WA_N3}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 400 0 0 {name=XFF_WD0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 380 0 0 {name=l42 sig_type=std_logic lab=WCLK_BUF}
C {lab_pin.sym} -90 400 0 0 {name=l43 sig_type=std_logic lab=WDATA[0]}
C {lab_pin.sym} -90 420 0 0 {name=l44 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 90 380 0 1 {name=l45 sig_type=std_logic lab=WD[0]}
C {lab_pin.sym} 90 400 0 1 {name=l46 sig_type=std_logic lab=WD_N0}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 500 0 0 {name=XFF_WD1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 480 0 0 {name=l47 sig_type=std_logic lab=WCLK_BUF}
C {lab_pin.sym} -90 500 0 0 {name=l48 sig_type=std_logic lab=WDATA[1]}
C {lab_pin.sym} -90 520 0 0 {name=l49 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 90 480 0 1 {name=l50 sig_type=std_logic lab=WD[1]}
C {lab_pin.sym} 90 500 0 1 {name=l51 sig_type=std_logic lab=WD_N1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 600 0 0 {name=XFF_WD2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 580 0 0 {name=l52 sig_type=std_logic lab=WCLK_BUF}
C {lab_pin.sym} -90 600 0 0 {name=l53 sig_type=std_logic lab=WDATA[2]}
C {lab_pin.sym} -90 620 0 0 {name=l54 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 90 580 0 1 {name=l55 sig_type=std_logic lab=WD[2]}
C {lab_pin.sym} 90 600 0 1 {name=l56 sig_type=std_logic lab=WD_N2}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 700 0 0 {name=XFF_WD3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 680 0 0 {name=l57 sig_type=std_logic lab=WCLK_BUF}
C {lab_pin.sym} -90 700 0 0 {name=l58 sig_type=std_logic lab=WDATA[3]}
C {lab_pin.sym} -90 720 0 0 {name=l59 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 90 680 0 1 {name=l60 sig_type=std_logic lab=WD[3]}
C {lab_pin.sym} 90 700 0 1 {name=l61 sig_type=std_logic lab=WD_N3}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 800 0 0 {name=XFF_WD4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 780 0 0 {name=l62 sig_type=std_logic lab=WCLK_BUF}
C {lab_pin.sym} -90 800 0 0 {name=l63 sig_type=std_logic lab=WDATA[4]}
C {lab_pin.sym} -90 820 0 0 {name=l64 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 90 780 0 1 {name=l65 sig_type=std_logic lab=WD[4]}
C {lab_pin.sym} 90 800 0 1 {name=l66 sig_type=std_logic lab=WD_N4}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 900 0 0 {name=XFF_WD5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 880 0 0 {name=l67 sig_type=std_logic lab=WCLK_BUF}
C {lab_pin.sym} -90 900 0 0 {name=l68 sig_type=std_logic lab=WDATA[5]}
C {lab_pin.sym} -90 920 0 0 {name=l69 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 90 880 0 1 {name=l70 sig_type=std_logic lab=WD[5]}
C {lab_pin.sym} 90 900 0 1 {name=l71 sig_type=std_logic lab=WD_N5}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1000 0 0 {name=XFF_WD6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 980 0 0 {name=l72 sig_type=std_logic lab=WCLK_BUF}
C {lab_pin.sym} -90 1000 0 0 {name=l73 sig_type=std_logic lab=WDATA[6]}
C {lab_pin.sym} -90 1020 0 0 {name=l74 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 90 980 0 1 {name=l75 sig_type=std_logic lab=WD[6]}
C {lab_pin.sym} 90 1000 0 1 {name=l76 sig_type=std_logic lab=WD_N6}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1100 0 0 {name=XFF_WD7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 1080 0 0 {name=l77 sig_type=std_logic lab=WCLK_BUF}
C {lab_pin.sym} -90 1100 0 0 {name=l78 sig_type=std_logic lab=WDATA[7]}
C {lab_pin.sym} -90 1120 0 0 {name=l79 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 90 1080 0 1 {name=l80 sig_type=std_logic lab=WD[7]}
C {lab_pin.sym} 90 1100 0 1 {name=l81 sig_type=std_logic lab=WD_N7}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1200 0 0 {name=XFF_WEN VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 1180 0 0 {name=l82 sig_type=std_logic lab=WCLK_BUF}
C {lab_pin.sym} -90 1200 0 0 {name=l83 sig_type=std_logic lab=WEN}
C {lab_pin.sym} -90 1220 0 0 {name=l84 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 90 1180 0 1 {name=l85 sig_type=std_logic lab=WEN_Q}
C {lab_pin.sym} 90 1200 0 1 {name=l86 sig_type=std_logic lab=WEN_N}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1400 0 0 {name=XFF_RA0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 1380 0 0 {name=l87 sig_type=std_logic lab=RCLK_BUF}
C {lab_pin.sym} -90 1400 0 0 {name=l88 sig_type=std_logic lab=RADDR[0]}
C {lab_pin.sym} -90 1420 0 0 {name=l89 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 90 1380 0 1 {name=l90 sig_type=std_logic lab=RA[0]}
C {lab_pin.sym} 90 1400 0 1 {name=l91 sig_type=std_logic lab=RA_N0}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1500 0 0 {name=XFF_RA1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 1480 0 0 {name=l92 sig_type=std_logic lab=RCLK_BUF}
C {lab_pin.sym} -90 1500 0 0 {name=l93 sig_type=std_logic lab=RADDR[1]}
C {lab_pin.sym} -90 1520 0 0 {name=l94 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 90 1480 0 1 {name=l95 sig_type=std_logic lab=RA[1]}
C {lab_pin.sym} 90 1500 0 1 {name=l96 sig_type=std_logic lab=RA_N1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1600 0 0 {name=XFF_RA2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 1580 0 0 {name=l97 sig_type=std_logic lab=RCLK_BUF}
C {lab_pin.sym} -90 1600 0 0 {name=l98 sig_type=std_logic lab=RADDR[2]}
C {lab_pin.sym} -90 1620 0 0 {name=l99 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 90 1580 0 1 {name=l100 sig_type=std_logic lab=RA[2]}
C {lab_pin.sym} 90 1600 0 1 {name=l101 sig_type=std_logic lab=RA_N2}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1700 0 0 {name=XFF_RA3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -90 1680 0 0 {name=l102 sig_type=std_logic lab=RCLK_BUF}
C {lab_pin.sym} -90 1700 0 0 {name=l103 sig_type=std_logic lab=RADDR[3]}
C {lab_pin.sym} -90 1720 0 0 {name=l104 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 90 1680 0 1 {name=l105 sig_type=std_logic lab=RA[3]}
C {lab_pin.sym} 90 1700 0 1 {name=l106 sig_type=std_logic lab=RA_N3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 500 0 0 0 {name=XDLY_W VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 460 0 0 0 {name=l107 sig_type=std_logic lab=WCLK_BUF}
C {lab_pin.sym} 540 0 0 1 {name=l108 sig_type=std_logic lab=WCLK_DLY}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 800 0 0 0 {name=XAND_WE VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 740 -40 0 0 {name=l109 sig_type=std_logic lab=WEN_Q}
C {lab_pin.sym} 740 0 0 0 {name=l110 sig_type=std_logic lab=WCLK_BUF}
C {lab_pin.sym} 740 40 0 0 {name=l111 sig_type=std_logic lab=WCLK_DLY}
C {lab_pin.sym} 860 0 0 1 {name=l112 sig_type=std_logic lab=WE_I}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1100 0 0 0 {name=XBUF_WE VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1060 0 0 0 {name=l113 sig_type=std_logic lab=WE_I}
C {lab_pin.sym} 1140 0 0 1 {name=l114 sig_type=std_logic lab=WE}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 500 1000 0 0 {name=XDLY_R1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 460 1000 0 0 {name=l115 sig_type=std_logic lab=RCLK_BUF}
C {lab_pin.sym} 540 1000 0 1 {name=l116 sig_type=std_logic lab=RCLK_DLY1}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 1000 0 0 {name=XAND_RE VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 740 980 0 0 {name=l117 sig_type=std_logic lab=RCLK_BUF}
C {lab_pin.sym} 740 1020 0 0 {name=l118 sig_type=std_logic lab=RCLK_DLY1}
C {lab_pin.sym} 860 1000 0 1 {name=l119 sig_type=std_logic lab=RE_I}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1100 1000 0 0 {name=XBUF_RE VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1060 1000 0 0 {name=l120 sig_type=std_logic lab=RE_I}
C {lab_pin.sym} 1140 1000 0 1 {name=l121 sig_type=std_logic lab=RE}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 500 1200 0 0 {name=XDLY_R2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 460 1200 0 0 {name=l122 sig_type=std_logic lab=RCLK_DLY1}
C {lab_pin.sym} 540 1200 0 1 {name=l123 sig_type=std_logic lab=RCLK_DLY2}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 800 1200 0 0 {name=XOR_PRE VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 740 1180 0 0 {name=l124 sig_type=std_logic lab=RCLK_BUF}
C {lab_pin.sym} 740 1220 0 0 {name=l125 sig_type=std_logic lab=RCLK_DLY2}
C {lab_pin.sym} 860 1200 0 1 {name=l126 sig_type=std_logic lab=PRE_I}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1100 1200 0 0 {name=XBUF_PRE VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1060 1200 0 0 {name=l127 sig_type=std_logic lab=PRE_I}
C {lab_pin.sym} 1140 1200 0 1 {name=l128 sig_type=std_logic lab=PRE_N}
C {sg13g2_stdcells/sg13g2_dlhr_1.sym} 600 1400 0 0 {name=XLAT0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 1400 0 0 {name=l129 sig_type=std_logic lab=SO[0]}
C {lab_pin.sym} 510 1380 0 0 {name=l130 sig_type=std_logic lab=RCLK_BUF}
C {lab_pin.sym} 510 1420 0 0 {name=l131 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 690 1380 0 1 {name=l132 sig_type=std_logic lab=RDATA_N0}
C {lab_pin.sym} 690 1400 0 1 {name=l133 sig_type=std_logic lab=RDATA[0]}
C {sg13g2_stdcells/sg13g2_dlhr_1.sym} 600 1500 0 0 {name=XLAT1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 1500 0 0 {name=l134 sig_type=std_logic lab=SO[1]}
C {lab_pin.sym} 510 1480 0 0 {name=l135 sig_type=std_logic lab=RCLK_BUF}
C {lab_pin.sym} 510 1520 0 0 {name=l136 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 690 1480 0 1 {name=l137 sig_type=std_logic lab=RDATA_N1}
C {lab_pin.sym} 690 1500 0 1 {name=l138 sig_type=std_logic lab=RDATA[1]}
C {sg13g2_stdcells/sg13g2_dlhr_1.sym} 600 1600 0 0 {name=XLAT2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 1600 0 0 {name=l139 sig_type=std_logic lab=SO[2]}
C {lab_pin.sym} 510 1580 0 0 {name=l140 sig_type=std_logic lab=RCLK_BUF}
C {lab_pin.sym} 510 1620 0 0 {name=l141 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 690 1580 0 1 {name=l142 sig_type=std_logic lab=RDATA_N2}
C {lab_pin.sym} 690 1600 0 1 {name=l143 sig_type=std_logic lab=RDATA[2]}
C {sg13g2_stdcells/sg13g2_dlhr_1.sym} 600 1700 0 0 {name=XLAT3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 1700 0 0 {name=l144 sig_type=std_logic lab=SO[3]}
C {lab_pin.sym} 510 1680 0 0 {name=l145 sig_type=std_logic lab=RCLK_BUF}
C {lab_pin.sym} 510 1720 0 0 {name=l146 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 690 1680 0 1 {name=l147 sig_type=std_logic lab=RDATA_N3}
C {lab_pin.sym} 690 1700 0 1 {name=l148 sig_type=std_logic lab=RDATA[3]}
C {sg13g2_stdcells/sg13g2_dlhr_1.sym} 600 1800 0 0 {name=XLAT4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 1800 0 0 {name=l149 sig_type=std_logic lab=SO[4]}
C {lab_pin.sym} 510 1780 0 0 {name=l150 sig_type=std_logic lab=RCLK_BUF}
C {lab_pin.sym} 510 1820 0 0 {name=l151 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 690 1780 0 1 {name=l152 sig_type=std_logic lab=RDATA_N4}
C {lab_pin.sym} 690 1800 0 1 {name=l153 sig_type=std_logic lab=RDATA[4]}
C {sg13g2_stdcells/sg13g2_dlhr_1.sym} 600 1900 0 0 {name=XLAT5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 1900 0 0 {name=l154 sig_type=std_logic lab=SO[5]}
C {lab_pin.sym} 510 1880 0 0 {name=l155 sig_type=std_logic lab=RCLK_BUF}
C {lab_pin.sym} 510 1920 0 0 {name=l156 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 690 1880 0 1 {name=l157 sig_type=std_logic lab=RDATA_N5}
C {lab_pin.sym} 690 1900 0 1 {name=l158 sig_type=std_logic lab=RDATA[5]}
C {sg13g2_stdcells/sg13g2_dlhr_1.sym} 600 2000 0 0 {name=XLAT6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 2000 0 0 {name=l159 sig_type=std_logic lab=SO[6]}
C {lab_pin.sym} 510 1980 0 0 {name=l160 sig_type=std_logic lab=RCLK_BUF}
C {lab_pin.sym} 510 2020 0 0 {name=l161 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 690 1980 0 1 {name=l162 sig_type=std_logic lab=RDATA_N6}
C {lab_pin.sym} 690 2000 0 1 {name=l163 sig_type=std_logic lab=RDATA[6]}
C {sg13g2_stdcells/sg13g2_dlhr_1.sym} 600 2100 0 0 {name=XLAT7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 2100 0 0 {name=l164 sig_type=std_logic lab=SO[7]}
C {lab_pin.sym} 510 2080 0 0 {name=l165 sig_type=std_logic lab=RCLK_BUF}
C {lab_pin.sym} 510 2120 0 0 {name=l166 sig_type=std_logic lab=TIE_HI}
C {lab_pin.sym} 690 2080 0 1 {name=l167 sig_type=std_logic lab=RDATA_N7}
C {lab_pin.sym} 690 2100 0 1 {name=l168 sig_type=std_logic lab=RDATA[7]}
T {Cells and reasons
buf_4 clock buffers      thirteen write flops; four read flops, eight latch gates and the delays
dlygate4sd3_1 on WCLK    WE rises after flop clock-to-Q and address predecode, ss 1.08 V 125 C too
dlygate4sd1_1 on RCLK    RE rises after the read address settles; read budget leaves 0.6 ns here
dlygate4sd3_1 after it   PRE_N falls after the read wordline is down and the latches have closed
buf_4 on WE, RE, PRE_N   decoder EN inputs; eight precharge PMOS gates plus wire
dlhr_1 latches           open while RCLK is high; Q_N gives the bit since SO is its complement
tiehi                    holds every RESET_B inactive; embedded, the kit library has no symbol} -900 800 0 0 0.35 0.35 {}
