v {xschem version=3.4.7 file_version=1.2
*-----------------------------------------------------------------------
* dsrl_bit_2x2.sym : four mirrored DSRL bits for DRC and LVS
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
B 4 -90 -150 90 150 {}
L 4 -110 -130 -90 -130 {}
B 5 -112.5 -132.5 -107.5 -127.5 {name=WWL0 dir=in}
T {WWL0} -85 -136 0 0 0.2 0.2 {}
L 4 -110 -110 -90 -110 {}
B 5 -112.5 -112.5 -107.5 -107.5 {name=WWLB0 dir=in}
T {WWLB0} -85 -116 0 0 0.2 0.2 {}
L 4 -110 -90 -90 -90 {}
B 5 -112.5 -92.5 -107.5 -87.5 {name=RWL0 dir=in}
T {RWL0} -85 -96 0 0 0.2 0.2 {}
L 4 -110 -70 -90 -70 {}
B 5 -112.5 -72.5 -107.5 -67.5 {name=WWL1 dir=in}
T {WWL1} -85 -76 0 0 0.2 0.2 {}
L 4 -110 -50 -90 -50 {}
B 5 -112.5 -52.5 -107.5 -47.5 {name=WWLB1 dir=in}
T {WWLB1} -85 -56 0 0 0.2 0.2 {}
L 4 -110 -30 -90 -30 {}
B 5 -112.5 -32.5 -107.5 -27.5 {name=RWL1 dir=in}
T {RWL1} -85 -36 0 0 0.2 0.2 {}
L 4 -110 -10 -90 -10 {}
B 5 -112.5 -12.5 -107.5 -7.5 {name=WBL0 dir=in}
T {WBL0} -85 -16 0 0 0.2 0.2 {}
L 4 -110 10 -90 10 {}
B 5 -112.5 7.5 -107.5 12.5 {name=WBLB0 dir=in}
T {WBLB0} -85 4 0 0 0.2 0.2 {}
L 4 -110 30 -90 30 {}
B 5 -112.5 27.5 -107.5 32.5 {name=RBL0 dir=inout}
T {RBL0} -85 24 0 0 0.2 0.2 {}
L 4 -110 50 -90 50 {}
B 5 -112.5 47.5 -107.5 52.5 {name=WBL1 dir=in}
T {WBL1} -85 44 0 0 0.2 0.2 {}
L 4 -110 70 -90 70 {}
B 5 -112.5 67.5 -107.5 72.5 {name=WBLB1 dir=in}
T {WBLB1} -85 64 0 0 0.2 0.2 {}
L 4 -110 90 -90 90 {}
B 5 -112.5 87.5 -107.5 92.5 {name=RBL1 dir=inout}
T {RBL1} -85 84 0 0 0.2 0.2 {}
L 4 90 -20 110 -20 {}
B 5 107.5 -22.5 112.5 -17.5 {name=VDD dir=inout}
T {VDD} 85 -26 0 1 0.2 0.2 {}
L 4 90 0 110 0 {}
B 5 107.5 -2.5 112.5 2.5 {name=VSS dir=inout}
T {VSS} 85 -6 0 1 0.2 0.2 {}
T {@symname} -90 -172 0 0 0.25 0.25 {}
T {@name} -90 -156 0 0 0.2 0.2 {}
