*-----------------------------------------------------------------------
* write_driver.sp : write driver into one column of bitline load
*-----------------------------------------------------------------------

.param vdd=1.2
.options method=gear reltol=1e-4

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/netlist/write_driver.spice

*-----------------------------------------------------------------------
* Load models
*-----------------------------------------------------------------------

* One bit cell on WBL: three transmission gates, drains on the line
.subckt wbl_cell line wwl wwlb q vss vdd
XN1 line wwl  q vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP1 line wwlb q vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN2 line wwl  q vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2 line wwlb q vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN3 line wwl  q vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP3 line wwlb q vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

* One bit cell on WBLB: four transmission gates
.subckt wblb_cell line wwl wwlb q vss vdd
XN1 line wwl  q vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP1 line wwlb q vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN2 line wwl  q vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2 line wwlb q vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN3 line wwl  q vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP3 line wwlb q vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN4 line wwl  q vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP4 line wwlb q vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

*-----------------------------------------------------------------------
* Supplies and stimulus
*-----------------------------------------------------------------------

VDD   vdd   0 {vdd}
VSS   vss   0 0
VSRC  d_in  0 pwl(0 0  1n 0  1.1n {vdd}  5n {vdd}  5.1n 0)

* Input through a kit buffer, as from the data flip-flop
XDRV  d d_in vdd vss sg13g2_buf_2

*-----------------------------------------------------------------------
* Device under test
*-----------------------------------------------------------------------

XDUT  d wbl wblb vdd vss write_driver

*-----------------------------------------------------------------------
* Bitline loads: 15 unselected cells, one selected
*-----------------------------------------------------------------------

XL0  wbl vss vdd vss vss vdd wbl_cell
XL1  wbl vss vdd vss vss vdd wbl_cell
XL2  wbl vss vdd vss vss vdd wbl_cell
XL3  wbl vss vdd vss vss vdd wbl_cell
XL4  wbl vss vdd vss vss vdd wbl_cell
XL5  wbl vss vdd vss vss vdd wbl_cell
XL6  wbl vss vdd vss vss vdd wbl_cell
XL7  wbl vss vdd vss vss vdd wbl_cell
XL8  wbl vss vdd vss vss vdd wbl_cell
XL9  wbl vss vdd vss vss vdd wbl_cell
XL10 wbl vss vdd vss vss vdd wbl_cell
XL11 wbl vss vdd vss vss vdd wbl_cell
XL12 wbl vss vdd vss vss vdd wbl_cell
XL13 wbl vss vdd vss vss vdd wbl_cell
XL14 wbl vss vdd vss vss vdd wbl_cell
XL15 wbl vdd vss qs  vss vdd wbl_cell

XM0  wblb vss vdd vss vss vdd wblb_cell
XM1  wblb vss vdd vss vss vdd wblb_cell
XM2  wblb vss vdd vss vss vdd wblb_cell
XM3  wblb vss vdd vss vss vdd wblb_cell
XM4  wblb vss vdd vss vss vdd wblb_cell
XM5  wblb vss vdd vss vss vdd wblb_cell
XM6  wblb vss vdd vss vss vdd wblb_cell
XM7  wblb vss vdd vss vss vdd wblb_cell
XM8  wblb vss vdd vss vss vdd wblb_cell
XM9  wblb vss vdd vss vss vdd wblb_cell
XM10 wblb vss vdd vss vss vdd wblb_cell
XM11 wblb vss vdd vss vss vdd wblb_cell
XM12 wblb vss vdd vss vss vdd wblb_cell
XM13 wblb vss vdd vss vss vdd wblb_cell
XM14 wblb vss vdd vss vss vdd wblb_cell
XM15 wblb vdd vss qbs vss vdd wblb_cell

* Selected cell's internal nodes
Xcq   qs   0 cparasitic c=2f
Xcqb  qbs  0 cparasitic c=2f

* Wire, 64 um at 0.15 fF/um, and coupling to the read bitline
Xcw1  wbl  0   cparasitic c=10f
Xcw2  wblb 0   cparasitic c=10f
Xcc1  wbl  rbl cparasitic c=2f
Xcc2  wblb rbl cparasitic c=2f
VRBL  rbl  0   {vdd}

*-----------------------------------------------------------------------
* Measurements
*-----------------------------------------------------------------------

.control
set num_threads=1
tran 2p 9n

* Levels from the supply node, which follows the vdd parameter
let supply = v(vdd)[0]
let half   = 0.5*supply
let lo     = 0.1*supply
let hi     = 0.9*supply
let fails = 0

* Rising D: WBL rises, WBLB falls
let bl_rise_delay = -1
meas tran bl_rise_delay trig v(d) val=$&half rise=1 targ v(wbl) val=$&half rise=1
let bl_rise_time = -1
meas tran bl_rise_time trig v(wbl) val=$&lo rise=1 targ v(wbl) val=$&hi rise=1
let blb_fall_delay = -1
meas tran blb_fall_delay trig v(d) val=$&half rise=1 targ v(wblb) val=$&half fall=1
let blb_fall_time = -1
meas tran blb_fall_time trig v(wblb) val=$&hi fall=1 targ v(wblb) val=$&lo fall=1
let bl_settle_rise = -1
meas tran bl_settle_rise trig v(d) val=$&half rise=1 targ v(wbl) val=$&hi rise=1
let blb_settle_fall = -1
meas tran blb_settle_fall trig v(d) val=$&half rise=1 targ v(wblb) val=$&lo fall=1

* Falling D: WBL falls, WBLB rises
let bl_fall_delay = -1
meas tran bl_fall_delay trig v(d) val=$&half fall=1 targ v(wbl) val=$&half fall=1
let bl_fall_time = -1
meas tran bl_fall_time trig v(wbl) val=$&hi fall=1 targ v(wbl) val=$&lo fall=1
let blb_rise_delay = -1
meas tran blb_rise_delay trig v(d) val=$&half fall=1 targ v(wblb) val=$&half rise=1
let blb_rise_time = -1
meas tran blb_rise_time trig v(wblb) val=$&lo rise=1 targ v(wblb) val=$&hi rise=1
let bl_settle_fall = -1
meas tran bl_settle_fall trig v(d) val=$&half fall=1 targ v(wbl) val=$&lo fall=1
let blb_settle_rise = -1
meas tran blb_settle_rise trig v(d) val=$&half fall=1 targ v(wblb) val=$&hi rise=1

* Check every measure
set figures = ( bl_rise_delay bl_rise_time blb_fall_delay blb_fall_time bl_fall_delay bl_fall_time blb_rise_delay blb_rise_time )
set settles = ( bl_settle_rise blb_settle_fall bl_settle_fall blb_settle_rise )
foreach m $figures $settles
  if $m <= 0
    echo "measure $m found nothing"
    let fails = fails + 1
  end
end

* Worst settle, D edge to every line within 10% of rail
let settle = 0
foreach m $settles
  if $m > settle
    let settle = $m
  end
end

* Report in picoseconds
foreach m $figures settle
  let ps = floor(10e12*$m + 0.5)/10
  echo "write_driver.{$m}_ps = $&ps"
end

if fails > 0
  echo "write_driver: $&fails measures failed"
  quit 1
end
quit 0
.endc

.end
