v {xschem version=3.4.7 file_version=1.2
*-----------------------------------------------------------------------
* cgce.sch : clock-gated inverting two-input C-element
*-----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Clock-gated C-element. Y = not A when A = B; Y floats when A differs from B} -20 -420 0 0 0.3 0.3 {}
T {or while WL is high (write). Sizes are instance parameters wp wn wpc wnc lenp lenn,} -20 -390 0 0 0.3 0.3 {}
T {finger counts ngd (both data pairs), ngpc and ngnc (clock PMOS and NMOS).} -20 -360 0 0 0.3 0.3 {}
C {ipin.sym} -300 -260 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -220 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=WL}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=WLB}
C {opin.sym} 300 -100 0 0 {name=p5 lab=Y}
C {iopin.sym} 300 -60 0 0 {name=p6 lab=VDD}
C {iopin.sym} 300 -20 0 0 {name=p7 lab=VSS}
C {lv_pmos.sym} 0 -220 2 1 {name=MPC w=\{wpc\} l=\{lenp\} ng=\{ngpc\} as=\{wpc*0.34e-6*(ngpc+1)/(2*ngpc)\} ad=\{wpc*0.34e-6*(ngpc+1)/(2*ngpc)\} ps=\{(ngpc+1)*(wpc/ngpc+0.34e-6)\} pd=\{(ngpc+1)*(wpc/ngpc+0.34e-6)\}}
C {lab_pin.sym} -20 -220 0 0 {name=l8 sig_type=std_logic lab=WL}
C {lab_pin.sym} 20 -220 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -250 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -190 2 0 {name=l11 sig_type=std_logic lab=PU1}
C {lv_pmos.sym} 0 -140 2 1 {name=MPA w=\{wp\} l=\{lenp\} ng=\{ngd\} as=\{wp*0.34e-6*(ngd+1)/(2*ngd)\} ad=\{wp*0.34e-6*(ngd+1)/(2*ngd)\} ps=\{(ngd+1)*(wp/ngd+0.34e-6)\} pd=\{(ngd+1)*(wp/ngd+0.34e-6)\}}
C {lab_pin.sym} -20 -140 0 0 {name=l12 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -140 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -170 2 0 {name=l14 sig_type=std_logic lab=PU1}
C {lab_pin.sym} 20 -110 2 0 {name=l15 sig_type=std_logic lab=PU2}
C {lv_pmos.sym} 0 -60 2 1 {name=MPB w=\{wp\} l=\{lenp\} ng=\{ngd\} as=\{wp*0.34e-6*(ngd+1)/(2*ngd)\} ad=\{wp*0.34e-6*(ngd+1)/(2*ngd)\} ps=\{(ngd+1)*(wp/ngd+0.34e-6)\} pd=\{(ngd+1)*(wp/ngd+0.34e-6)\}}
C {lab_pin.sym} -20 -60 0 0 {name=l16 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 -60 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -90 2 0 {name=l18 sig_type=std_logic lab=PU2}
C {lab_pin.sym} 20 -30 2 0 {name=l19 sig_type=std_logic lab=Y}
C {lv_nmos.sym} 0 20 0 0 {name=MNB w=\{wn\} l=\{lenn\} ng=\{ngd\} as=\{wn*0.34e-6*(ngd+1)/(2*ngd)\} ad=\{wn*0.34e-6*(ngd+1)/(2*ngd)\} ps=\{(ngd+1)*(wn/ngd+0.34e-6)\} pd=\{(ngd+1)*(wn/ngd+0.34e-6)\}}
C {lab_pin.sym} -20 20 0 0 {name=l20 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 20 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -10 2 0 {name=l22 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 50 2 0 {name=l23 sig_type=std_logic lab=PD2}
C {lv_nmos.sym} 0 100 0 0 {name=MNA w=\{wn\} l=\{lenn\} ng=\{ngd\} as=\{wn*0.34e-6*(ngd+1)/(2*ngd)\} ad=\{wn*0.34e-6*(ngd+1)/(2*ngd)\} ps=\{(ngd+1)*(wn/ngd+0.34e-6)\} pd=\{(ngd+1)*(wn/ngd+0.34e-6)\}}
C {lab_pin.sym} -20 100 0 0 {name=l24 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 100 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 70 2 0 {name=l26 sig_type=std_logic lab=PD2}
C {lab_pin.sym} 20 130 2 0 {name=l27 sig_type=std_logic lab=PD1}
C {lv_nmos.sym} 0 180 0 0 {name=MNC w=\{wnc\} l=\{lenn\} ng=\{ngnc\} as=\{wnc*0.34e-6*(ngnc+1)/(2*ngnc)\} ad=\{wnc*0.34e-6*(ngnc+1)/(2*ngnc)\} ps=\{(ngnc+1)*(wnc/ngnc+0.34e-6)\} pd=\{(ngnc+1)*(wnc/ngnc+0.34e-6)\}}
C {lab_pin.sym} -20 180 0 0 {name=l28 sig_type=std_logic lab=WLB}
C {lab_pin.sym} 20 180 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 150 2 0 {name=l30 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 20 210 2 0 {name=l31 sig_type=std_logic lab=VSS}
T {MPA MPB MNA MNB: data stack, w = wp / wn, l = lenp / lenn, ngd fingers each,} 120 -230 0 0 0.2 0.2 {}
T {equal on both types so that the layout shares each data gate} 120 -210 0 0 0.2 0.2 {}
T {Junctions: (ng + 1) / 2 strips of w / ng by 0.34 um a side} 120 -150 0 0 0.2 0.2 {}
T {MPC MNC: clock pair at the rails, so the wordline edges do not couple into Y;} 120 -70 0 0 0.2 0.2 {}
T {w = wpc / wnc, l = lenp / lenn, ngpc / ngnc fingers. Each C-element has its own pair: a shared one} 120 -50 0 0 0.2 0.2 {}
T {would let one strike on its rail pull several outputs at once.} 120 -30 0 0 0.2 0.2 {}
