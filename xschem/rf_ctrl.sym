v {xschem version=3.4.7 file_version=1.2
*-----------------------------------------------------------------------
* rf_ctrl.sym : register file clocks, registers, enables, latches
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
L 4 -90 180 90 180 {}
L 4 -90 -20 -90 180 {}
L 4 90 -20 90 180 {}
L 4 -110 0 -90 0 {}
T {WCLK} -85 -7 0 0 0.2 0.2 {}
L 4 -110 20 -90 20 {}
T {WEN} -85 13 0 0 0.2 0.2 {}
L 4 -110 40 -90 40 {}
T {WADDR[3:0]} -85 33 0 0 0.2 0.2 {}
L 4 -110 60 -90 60 {}
T {WDATA[7:0]} -85 53 0 0 0.2 0.2 {}
L 4 -110 80 -90 80 {}
T {RCLK} -85 73 0 0 0.2 0.2 {}
L 4 -110 100 -90 100 {}
T {RADDR[3:0]} -85 93 0 0 0.2 0.2 {}
L 4 -110 120 -90 120 {}
T {SO[7:0]} -85 113 0 0 0.2 0.2 {}
L 4 90 0 110 0 {}
T {RDATA[7:0]} 85 -7 0 1 0.2 0.2 {}
L 4 90 20 110 20 {}
T {WA[3:0]} 85 13 0 1 0.2 0.2 {}
L 4 90 40 110 40 {}
T {WD[7:0]} 85 33 0 1 0.2 0.2 {}
L 4 90 60 110 60 {}
T {WE} 85 53 0 1 0.2 0.2 {}
L 4 90 80 110 80 {}
T {RA[3:0]} 85 73 0 1 0.2 0.2 {}
L 4 90 100 110 100 {}
T {RE} 85 93 0 1 0.2 0.2 {}
L 4 90 120 110 120 {}
T {PRE_N} 85 113 0 1 0.2 0.2 {}
L 4 -110 140 -90 140 {}
T {VDD} -85 133 0 0 0.2 0.2 {}
L 4 -110 160 -90 160 {}
T {VSS} -85 153 0 0 0.2 0.2 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=WCLK dir=in}
B 5 -112.5 17.5 -107.5 22.5 {name=WEN dir=in}
B 5 -112.5 37.5 -107.5 42.5 {name=WADDR[3:0] dir=in}
B 5 -112.5 57.5 -107.5 62.5 {name=WDATA[7:0] dir=in}
B 5 -112.5 77.5 -107.5 82.5 {name=RCLK dir=in}
B 5 -112.5 97.5 -107.5 102.5 {name=RADDR[3:0] dir=in}
B 5 -112.5 117.5 -107.5 122.5 {name=SO[7:0] dir=in}
B 5 107.5 -2.5 112.5 2.5 {name=RDATA[7:0] dir=out}
B 5 107.5 17.5 112.5 22.5 {name=WA[3:0] dir=out}
B 5 107.5 37.5 112.5 42.5 {name=WD[7:0] dir=out}
B 5 107.5 57.5 112.5 62.5 {name=WE dir=out}
B 5 107.5 77.5 112.5 82.5 {name=RA[3:0] dir=out}
B 5 107.5 97.5 112.5 102.5 {name=RE dir=out}
B 5 107.5 117.5 112.5 122.5 {name=PRE_N dir=out}
B 5 -112.5 137.5 -107.5 142.5 {name=VDD dir=inout}
B 5 -112.5 157.5 -107.5 162.5 {name=VSS dir=inout}
T {@symname} 0 185 0 0 0.25 0.25 {hcenter=true}
T {@name} 60 -35 0 0 0.2 0.2 {}
