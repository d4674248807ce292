*-----------------------------------------------------------------------
* read_sense.sp : read column sense, filter, leakage and strikes
*-----------------------------------------------------------------------

.param vdd=1.2
.param n1_wrong=0.5n
.options method=gear reltol=1e-4

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/netlist/read_sense.spice

*-----------------------------------------------------------------------
* Load models
*-----------------------------------------------------------------------

* Read port of one cell: upper gate RWL, lower gate N1
.subckt read_port rbl rwl n1 vss
XU rbl rwl mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XL mid n1  vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends

*-----------------------------------------------------------------------
* Supplies and stimulus
*-----------------------------------------------------------------------

VDD  vdd 0 {vdd}
VSS  vss 0 0

* A: read 0.  B: read 1 against leakage.
* C: strike holds N1 of a stored 1 high for n1_wrong, above the cell's recovery
*    at tt; at ff the cell recovers in about 0.25 ns, so set n1_wrong=0.3n there.
* D: strike holds a stored 0 low at the start of the read.
VPRE  pre_in 0 pwl(0 0  1n 0  1.1n {vdd}  3.5n {vdd}  3.6n 0  5n 0  5.1n {vdd}  9.5n {vdd}  9.6n 0  11n 0  11.1n {vdd}  14.3n {vdd}  14.4n 0  16n 0  16.1n {vdd}  18.5n {vdd}  18.6n 0)
VRWL  rwl_in 0 pwl(0 0  1.2n 0  1.3n {vdd}  3.2n {vdd}  3.3n 0  5.2n 0  5.3n {vdd}  9.2n {vdd}  9.3n 0  11.2n 0  11.3n {vdd}  14n {vdd}  14.1n 0  16.2n 0  16.3n {vdd}  18.2n {vdd}  18.3n 0)
VN1   n1_in  0 pwl(0 {vdd}  3.8n {vdd}  3.9n 0  11.95n 0  12.05n {vdd}  {12.05n+n1_wrong} {vdd}  {12.15n+n1_wrong} 0  15n 0  15.1n {vdd}  16.15n {vdd}  16.25n 0  16.45n 0  16.55n {vdd})

* Inputs through kit cells; N1 through a cell like the bit's own inverter
XBPRE pre_n pre_in vdd vss sg13g2_buf_2
XBRWL rwl   rwl_in vdd vss sg13g2_buf_2
XBN1  n1    n1_in  vdd vss sg13g2_buf_1

*-----------------------------------------------------------------------
* Device under test
*-----------------------------------------------------------------------

XDUT rbl pre_n so vdd vss read_sense

*-----------------------------------------------------------------------
* Column: one selected port, fifteen leaking ports
*-----------------------------------------------------------------------

XP0  rbl rwl n1  vss read_port
XP1  rbl vss vdd vss read_port
XP2  rbl vss vdd vss read_port
XP3  rbl vss vdd vss read_port
XP4  rbl vss vdd vss read_port
XP5  rbl vss vdd vss read_port
XP6  rbl vss vdd vss read_port
XP7  rbl vss vdd vss read_port
XP8  rbl vss vdd vss read_port
XP9  rbl vss vdd vss read_port
XP10 rbl vss vdd vss read_port
XP11 rbl vss vdd vss read_port
XP12 rbl vss vdd vss read_port
XP13 rbl vss vdd vss read_port
XP14 rbl vss vdd vss read_port
XP15 rbl vss vdd vss read_port

* Wire, 64 um at 0.15 fF/um, and coupling to the write bitlines
Xcw  rbl 0 cparasitic c=10f
Xcc  rbl 0 cparasitic c=4f

* SO into an output latch held open
XLAT q qn so vdd vdd vdd vss sg13g2_dlhr_1
Xcs  so 0 cparasitic c=2f

*-----------------------------------------------------------------------
* Trip point: a second copy with RBL forced
*-----------------------------------------------------------------------

XTRIP rbl_f vdd so_f vdd vss read_sense
VFRC  rbl_f 0 dc 1.2

*-----------------------------------------------------------------------
* Measurements
*-----------------------------------------------------------------------

.control
set num_threads=1
let fails = 0

* Sense inverter trip point
dc VFRC 0 1.2 1m
let half = 0.5*v(vdd)[0]
let vm = -1
meas dc vm when v(so_f)=$&half
if vm <= 0
  echo "measure vm found nothing"
  let fails = fails + 1
end
* Kept as a string: the dc plot is left behind by the transient
set vm_trip = "$&vm"

tran 2p 19n
let supply = v(vdd)[0]
let half   = 0.5*supply
let hi     = 0.9*supply
let vm     = $vm_trip
let vmt    = vm
let read0_trip = -1
meas tran read0_trip trig v(rwl) val=$&half rise=1 targ v(rbl) val=$&vmt fall=1
let read0_so = -1
meas tran read0_so trig v(rwl) val=$&half rise=1 targ v(so) val=$&half rise=1
let read0_filter = -1
meas tran read0_filter trig v(xdut.si) val=$&half rise=1 targ v(so) val=$&half rise=1
let strike1_si = -1
meas tran strike1_si trig v(xdut.si) val=$&half rise=1 td=11.5n targ v(xdut.si) val=$&half fall=1 td=11.5n
let restore = -1
meas tran restore trig v(pre_n) val=$&half fall=1 targ v(rbl) val=$&hi rise=1 td=3n
let strike0_so = -1
meas tran strike0_so trig v(rwl) val=$&half rise=4 targ v(so) val=$&half rise=1 td=16n
let n1_trip = -1
meas tran n1_trip trig v(n1) val=$&half rise=1 td=16.3n targ v(rbl) val=$&vmt fall=1 td=16.3n
let leak_rbl_min = -1
meas tran leak_rbl_min min v(rbl) from=5.4n to=9.2n
let leak_so_max = -1
meas tran leak_so_max max v(so) from=5.4n to=9.2n
let strike1_rbl_min = -1
meas tran strike1_rbl_min min v(rbl) from=11.5n to=14n
let strike1_so_max = -1
meas tran strike1_so_max max v(so) from=11.5n to=14n
let strike1_rbl_end = -1
meas tran strike1_rbl_end find v(rbl) at=13.9n

* Check every measure
foreach m read0_trip read0_so read0_filter strike1_si restore strike0_so n1_trip leak_rbl_min leak_so_max strike1_rbl_min strike1_so_max strike1_rbl_end
  if $m <= 0
    echo "measure $m found nothing"
    let fails = fails + 1
  end
end

* A wrong read: SO above half with leakage, or RBL not back after the strike.
* SO may pulse during a strike; the keeper hold-off undoes it.
let read_errors = 0
if leak_so_max > half
  let read_errors = read_errors + 1
end
if strike1_rbl_end < hi
  let read_errors = read_errors + 1
end

* Filter margin: filter time less the longest SI pulse of a strike
let filter_margin = read0_filter - strike1_si

* Report
foreach m read0_trip read0_so read0_filter strike1_si filter_margin restore strike0_so n1_trip
  let ps = floor(10e12*$m + 0.5)/10
  echo "read_sense.{$m}_ps = $&ps"
end
foreach m vm leak_rbl_min leak_so_max strike1_rbl_min strike1_so_max strike1_rbl_end
  let mv = floor(1e3*$m + 0.5)
  echo "read_sense.{$m}_mv = $&mv"
end
echo "read_sense.read_errors = $&read_errors"

if fails > 0
  echo "read_sense: $&fails measures failed"
  quit 1
end
if read_errors > 0
  quit 1
end
quit 0
.endc

.end
