v {xschem version=3.4.7 file_version=1.2
*-----------------------------------------------------------------------
* lv_pmos.sym : sg13_lv_pmos with junction areas and perimeters
*-----------------------------------------------------------------------
}
G {}
K {type=pmos
format="@spiceprefix@name @pinlist sg13_lv_pmos w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
template="name=M1
w=0.15u
l=0.13u
ng=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
spiceprefix=X
"
}
V {}
S {}
E {}
L 4 7.5 -22.5 7.5 22.5 {}
L 4 20 -30 20 -17.5 {}
L 4 20 17.5 20 30 {}
L 4 2.5 -15 2.5 15 {}
L 4 7.5 17.5 20 17.5 {}
L 4 7.5 -17.5 20 -17.5 {}
L 4 -20 0 2.5 0 {}
L 4 7.5 0 20 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
P 4 4 20 -17.5 15 -20 15 -15 20 -17.5 {fill=true}
T {@name} 25 -40 0 0 0.2 0.2 {}
T {@w / @l} 25 22 0 0 0.15 0.15 {}
