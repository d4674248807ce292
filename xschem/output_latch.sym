v {xschem version=3.4.7 file_version=1.2
*-----------------------------------------------------------------------
* output_latch.sym : inverting read data latch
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
L 4 -90 -20 90 -20 {}
L 4 -90 80 90 80 {}
L 4 -90 -20 -90 80 {}
L 4 90 -20 90 80 {}
L 4 -110 0 -90 0 {}
T {D} -85 -7 0 0 0.2 0.2 {}
L 4 -110 20 -90 20 {}
T {CK} -85 13 0 0 0.2 0.2 {}
L 4 -110 40 -90 40 {}
T {VDD} -85 33 0 0 0.2 0.2 {}
L 4 -110 60 -90 60 {}
T {VSS} -85 53 0 0 0.2 0.2 {}
L 4 90 0 110 0 {}
T {Q} 85 -7 0 1 0.2 0.2 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=D dir=in}
B 5 -112.5 17.5 -107.5 22.5 {name=CK dir=in}
B 5 107.5 -2.5 112.5 2.5 {name=Q dir=out}
B 5 -112.5 37.5 -107.5 42.5 {name=VDD dir=inout}
B 5 -112.5 57.5 -107.5 62.5 {name=VSS dir=inout}
T {@symname} 0 85 0 0 0.25 0.25 {hcenter=true}
T {@name} 60 -35 0 0 0.2 0.2 {}
