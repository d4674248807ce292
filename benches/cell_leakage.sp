*-----------------------------------------------------------------------
* cell_leakage.sp : hold leakage and wordline energy of one bit
*-----------------------------------------------------------------------
* Two DSRL bits, one holding 0 and one holding 1, each on its own
* supply, with their bitlines at the stored values. The hold current is
* taken from an operating point: the floating inner stack nodes settle
* over microseconds in a transient. A transient then pulses the shared
* wordline pair once, and the charge from the supply of the WWL and WWLB
* buffers gives the wordline energy of one cell (half of the two; the
* buffers' own share is the same for every sizing).

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/dsrl_bit.spice
.param vdd = 1.2
.options method=gear reltol=1e-4

*-----------------------------------------------------------------------
* Supplies and inputs
*-----------------------------------------------------------------------
Vdd     vdd     0 {vdd}
Vcell0  vcell0  0 {vdd}
Vcell1  vcell1  0 {vdd}
Vword   vword   0 {vdd}

* one wordline pulse, 2 ns high, that rewrites the stored values
Vwwl    wwl_in  0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
Vlow    low_in  0 0
Vhigh   high_in 0 {vdd}

* input buffers (kit cells)
Xbwwl   wwl     wwl_in  vword 0 sg13g2_buf_2
Xbwwlb  wwlb    wwl_in  vword 0 sg13g2_inv_2
Xbbl0   bl0     low_in  vdd   0 sg13g2_buf_2
Xbblb0  blb0    low_in  vdd   0 sg13g2_inv_2
Xbbl1   bl1     high_in vdd   0 sg13g2_buf_2
Xbblb1  blb1    high_in vdd   0 sg13g2_inv_2
Xbrwl   rwl     low_in  vdd   0 sg13g2_buf_2
Xbrbl   rbl     high_in vdd   0 sg13g2_buf_2

*-----------------------------------------------------------------------
* Cells
*-----------------------------------------------------------------------
Xa0 wwl wwlb bl0 blb0 rwl rbl vcell0 0 dsrl_bit
Xa1 wwl wwlb bl1 blb1 rwl rbl vcell1 0 dsrl_bit

.nodeset v(xa0.n1)={vdd} v(xa0.n2)=0 v(xa0.n3)={vdd} v(xa0.n4)=0 v(xa0.n5)={vdd}
+ v(xa0.n6)=0 v(xa0.n7)={vdd} v(xa0.x3)=0 v(xa0.x5)=0
.nodeset v(xa1.n1)=0 v(xa1.n2)={vdd} v(xa1.n3)=0 v(xa1.n4)={vdd} v(xa1.n5)=0
+ v(xa1.n6)={vdd} v(xa1.n7)=0 v(xa1.x3)={vdd} v(xa1.x5)={vdd}

*-----------------------------------------------------------------------
* Run
*-----------------------------------------------------------------------
.control
set num_threads=1
set failed = 0

* hold current at the operating point
op
let supply = v(vdd)
let i_a0   = i(vcell0)
let i_a1   = i(vcell1)
if v(xa0.n2) > 0.1 * supply | v(xa0.n7) < 0.9 * supply
  echo "cell_leakage: the cell at 0 does not hold 0"
  set failed = 1
end
if v(xa1.n2) < 0.9 * supply | v(xa1.n7) > 0.1 * supply
  echo "cell_leakage: the cell at 1 does not hold 1"
  set failed = 1
end
if i_a0 >= 0 | i_a1 >= 0
  echo "cell_leakage: no hold current"
  set failed = 1
end
let leak_a0_na = -1e9 * i_a0
let leak_a1_na = -1e9 * i_a1
let hold_na    = (leak_a0_na + leak_a1_na) / 2
if $failed = 1
  quit 1
end
print leak_a0_na leak_a1_na hold_na

* wordline charge over one pulse (a new plot: the values above are gone)
save i(vword) v(vdd)
tran 10p 6n
let q_word = 1
meas tran q_word integ i(vword) from=0.5n to=6n
if q_word >= 0
  echo "cell_leakage: no wordline charge"
  set failed = 1
end
let wordline_fj = -1e15 * q_word * v(vdd)[0] / 2

if $failed = 1
  quit 1
end
print wordline_fj
quit 0
.endc

.end
