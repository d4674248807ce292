v {xschem version=3.4.7 file_version=1.2
*-----------------------------------------------------------------------
* cgce.sym : clock-gated inverting two-input C-element
*-----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname wp=@wp wn=@wn wpc=@wpc wnc=@wnc lenp=@lenp lenn=@lenn ngd=@ngd ngpc=@ngpc ngnc=@ngnc"
template="name=x1 wp=0.3u wn=0.15u wpc=0.3u wnc=0.15u lenp=0.13u lenn=0.13u ngd=1 ngpc=1 ngnc=1"
}
V {}
S {}
E {}
B 4 -80 -50 80 50 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=A dir=in}
T {A} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=B dir=in}
T {B} -75 -16 0 0 0.2 0.2 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=Y dir=out}
T {Y} 75 -36 0 1 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=WL dir=in}
T {WL} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=WLB dir=in}
T {WLB} -75 24 0 0 0.2 0.2 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VDD dir=inout}
T {VDD} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=VSS dir=inout}
T {VSS} 75 4 0 1 0.2 0.2 {}
T {@symname} -80 -82 0 0 0.25 0.25 {}
T {@name} -80 -66 0 0 0.2 0.2 {}
