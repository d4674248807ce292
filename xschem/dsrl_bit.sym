v {xschem version=3.4.7 file_version=1.2
*-----------------------------------------------------------------------
* dsrl_bit.sym : DNU self-recoverable latch bit with read port
*-----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -90 -60 90 60 {}
L 4 -110 -40 -90 -40 {}
B 5 -112.5 -42.5 -107.5 -37.5 {name=WWL dir=in}
T {WWL} -85 -46 0 0 0.2 0.2 {}
L 4 -110 -20 -90 -20 {}
B 5 -112.5 -22.5 -107.5 -17.5 {name=WWLB dir=in}
T {WWLB} -85 -26 0 0 0.2 0.2 {}
L 4 -110 0 -90 0 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=WBL dir=in}
T {WBL} -85 -6 0 0 0.2 0.2 {}
L 4 -110 20 -90 20 {}
B 5 -112.5 17.5 -107.5 22.5 {name=WBLB dir=in}
T {WBLB} -85 14 0 0 0.2 0.2 {}
L 4 -110 40 -90 40 {}
B 5 -112.5 37.5 -107.5 42.5 {name=RWL dir=in}
T {RWL} -85 34 0 0 0.2 0.2 {}
L 4 90 -40 110 -40 {}
B 5 107.5 -42.5 112.5 -37.5 {name=RBL dir=inout}
T {RBL} 85 -46 0 1 0.2 0.2 {}
L 4 90 -20 110 -20 {}
B 5 107.5 -22.5 112.5 -17.5 {name=VDD dir=inout}
T {VDD} 85 -26 0 1 0.2 0.2 {}
L 4 90 0 110 0 {}
B 5 107.5 -2.5 112.5 2.5 {name=VSS dir=inout}
T {VSS} 85 -6 0 1 0.2 0.2 {}
T {@symname} -90 -92 0 0 0.25 0.25 {}
T {@name} -90 -76 0 0 0.2 0.2 {}
