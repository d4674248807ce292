v {xschem version=3.4.7 file_version=1.2
*-----------------------------------------------------------------------
* read_port.sym : two-stack NMOS read port of the bit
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
B 4 -70 -30 70 30 {}
L 4 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=G dir=in}
T {G} -65 -16 0 0 0.2 0.2 {}
L 4 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=RWL dir=in}
T {RWL} -65 4 0 0 0.2 0.2 {}
L 4 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=RBL dir=inout}
T {RBL} 65 -16 0 1 0.2 0.2 {}
L 4 70 10 90 10 {}
B 5 87.5 7.5 92.5 12.5 {name=VSS dir=inout}
T {VSS} 65 4 0 1 0.2 0.2 {}
T {@symname} -70 -62 0 0 0.25 0.25 {}
T {@name} -70 -46 0 0 0.2 0.2 {}
