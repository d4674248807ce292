*-----------------------------------------------------------------------
* wl_decoder.sp : wordline decoder on write and read loads
*-----------------------------------------------------------------------

.param vdd=1.2
.options method=gear reltol=1e-4

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/netlist/wl_decoder.spice

*-----------------------------------------------------------------------
* Load models
*-----------------------------------------------------------------------

* Write wordline in one cell: 7 transmission-gate NMOS, 7 clock-gate PMOS
.subckt wwl_cell line vdd vss
XN0 vss line vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN1 vss line vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN2 vss line vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN3 vss line vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN4 vss line vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN5 vss line vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN6 vss line vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP0 vdd line vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP1 vdd line vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2 vdd line vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP3 vdd line vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP4 vdd line vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP5 vdd line vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP6 vdd line vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

* Complement write wordline in one cell: the other device types
.subckt wwlb_cell line vdd vss
XP0 vdd line vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP1 vdd line vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2 vdd line vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP3 vdd line vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP4 vdd line vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP5 vdd line vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP6 vdd line vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN0 vss line vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN1 vss line vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN2 vss line vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN3 vss line vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN4 vss line vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN5 vss line vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN6 vss line vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

* Read wordline in one cell: upper port NMOS over a conducting lower one
.subckt rwl_cell line vdd vss
XU vdd line mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XL mid vdd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends

* One wordline: eight cells and 160 um of wire
.subckt wwl_line line vdd vss
X0 line vdd vss wwl_cell
X1 line vdd vss wwl_cell
X2 line vdd vss wwl_cell
X3 line vdd vss wwl_cell
X4 line vdd vss wwl_cell
X5 line vdd vss wwl_cell
X6 line vdd vss wwl_cell
X7 line vdd vss wwl_cell
Xc line 0 cparasitic c=24f
.ends

.subckt wwlb_line line vdd vss
X0 line vdd vss wwlb_cell
X1 line vdd vss wwlb_cell
X2 line vdd vss wwlb_cell
X3 line vdd vss wwlb_cell
X4 line vdd vss wwlb_cell
X5 line vdd vss wwlb_cell
X6 line vdd vss wwlb_cell
X7 line vdd vss wwlb_cell
Xc line 0 cparasitic c=24f
.ends

.subckt rwl_line line vdd vss
X0 line vdd vss rwl_cell
X1 line vdd vss rwl_cell
X2 line vdd vss rwl_cell
X3 line vdd vss rwl_cell
X4 line vdd vss rwl_cell
X5 line vdd vss rwl_cell
X6 line vdd vss rwl_cell
X7 line vdd vss rwl_cell
Xc line 0 cparasitic c=24f
.ends


*-----------------------------------------------------------------------
* Supplies and stimulus
*-----------------------------------------------------------------------

VDD  vdd 0 {vdd}
VSS  vss 0 0

* Select row 0, change A to 15 and then 5 with EN low, select each
VA3   a3_in 0 pwl(0 0  4n 0  4.1n {vdd}  9n {vdd}  9.1n 0)
VA2   a2_in 0 pwl(0 0  4n 0  4.1n {vdd})
VA1   a1_in 0 pwl(0 0  4n 0  4.1n {vdd}  9n {vdd}  9.1n 0)
VA0   a0_in 0 pwl(0 0  4n 0  4.1n {vdd})
VEN   en_in 0 pwl(0 0  1n 0  1.1n {vdd}  3n {vdd}  3.1n 0  6n 0  6.1n {vdd}  8n {vdd}  8.1n 0  11n 0  11.1n {vdd}  13n {vdd}  13.1n 0)

* Inputs through kit buffers, EN as from the control block
XBA3 a3 a3_in vdd vss sg13g2_buf_2
XBA2 a2 a2_in vdd vss sg13g2_buf_2
XBA1 a1 a1_in vdd vss sg13g2_buf_2
XBA0 a0 a0_in vdd vss sg13g2_buf_2
XBEN en en_in vdd vss sg13g2_buf_4

*-----------------------------------------------------------------------
* Devices under test: write port and read port
*-----------------------------------------------------------------------

XW a3 a2 a1 a0 en
+ ww15 ww14 ww13 ww12 ww11 ww10 ww9 ww8 ww7 ww6 ww5 ww4 ww3 ww2 ww1 ww0
+ wb15 wb14 wb13 wb12 wb11 wb10 wb9 wb8 wb7 wb6 wb5 wb4 wb3 wb2 wb1 wb0
+ vdd vss wl_decoder

* Read port: WLB unused
XR a3 a2 a1 a0 en
+ rw15 rw14 rw13 rw12 rw11 rw10 rw9 rw8 rw7 rw6 rw5 rw4 rw3 rw2 rw1 rw0
+ rb15 rb14 rb13 rb12 rb11 rb10 rb9 rb8 rb7 rb6 rb5 rb4 rb3 rb2 rb1 rb0
+ vdd vss wl_decoder

*-----------------------------------------------------------------------
* Wordline loads, every row
*-----------------------------------------------------------------------

XLW0  ww0  vdd vss wwl_line
XLW1  ww1  vdd vss wwl_line
XLW2  ww2  vdd vss wwl_line
XLW3  ww3  vdd vss wwl_line
XLW4  ww4  vdd vss wwl_line
XLW5  ww5  vdd vss wwl_line
XLW6  ww6  vdd vss wwl_line
XLW7  ww7  vdd vss wwl_line
XLW8  ww8  vdd vss wwl_line
XLW9  ww9  vdd vss wwl_line
XLW10 ww10 vdd vss wwl_line
XLW11 ww11 vdd vss wwl_line
XLW12 ww12 vdd vss wwl_line
XLW13 ww13 vdd vss wwl_line
XLW14 ww14 vdd vss wwl_line
XLW15 ww15 vdd vss wwl_line
XLB0  wb0  vdd vss wwlb_line
XLB1  wb1  vdd vss wwlb_line
XLB2  wb2  vdd vss wwlb_line
XLB3  wb3  vdd vss wwlb_line
XLB4  wb4  vdd vss wwlb_line
XLB5  wb5  vdd vss wwlb_line
XLB6  wb6  vdd vss wwlb_line
XLB7  wb7  vdd vss wwlb_line
XLB8  wb8  vdd vss wwlb_line
XLB9  wb9  vdd vss wwlb_line
XLB10 wb10 vdd vss wwlb_line
XLB11 wb11 vdd vss wwlb_line
XLB12 wb12 vdd vss wwlb_line
XLB13 wb13 vdd vss wwlb_line
XLB14 wb14 vdd vss wwlb_line
XLB15 wb15 vdd vss wwlb_line
XLR0  rw0  vdd vss rwl_line
XLR1  rw1  vdd vss rwl_line
XLR2  rw2  vdd vss rwl_line
XLR3  rw3  vdd vss rwl_line
XLR4  rw4  vdd vss rwl_line
XLR5  rw5  vdd vss rwl_line
XLR6  rw6  vdd vss rwl_line
XLR7  rw7  vdd vss rwl_line
XLR8  rw8  vdd vss rwl_line
XLR9  rw9  vdd vss rwl_line
XLR10 rw10 vdd vss rwl_line
XLR11 rw11 vdd vss rwl_line
XLR12 rw12 vdd vss rwl_line
XLR13 rw13 vdd vss rwl_line
XLR14 rw14 vdd vss rwl_line
XLR15 rw15 vdd vss rwl_line

*-----------------------------------------------------------------------
* Measurements
*-----------------------------------------------------------------------

.control
set num_threads=1
tran 2p 14n

* Levels from the supply node, which follows the vdd parameter
let supply = v(vdd)[0]
let half   = 0.5*supply
let lo     = 0.1*supply
let hi     = 0.9*supply
let fails  = 0

* Measure list: name, then the meas arguments
let wl0_on_delay = -1
meas tran wl0_on_delay trig v(en) val=$&half rise=1 td=0.5n targ v(ww0) val=$&half rise=1 td=0.5n
let wl0_rise = -1
meas tran wl0_rise trig v(ww0) val=$&lo rise=1 targ v(ww0) val=$&hi rise=1
let wlb0_fall = -1
meas tran wlb0_fall trig v(wb0) val=$&hi fall=1 targ v(wb0) val=$&lo fall=1
let wl0_off_delay = -1
meas tran wl0_off_delay trig v(en) val=$&half fall=1 td=2.5n targ v(ww0) val=$&half fall=1 td=2.5n
let wl0_fall = -1
meas tran wl0_fall trig v(ww0) val=$&hi fall=1 targ v(ww0) val=$&lo fall=1
let wlb0_rise = -1
meas tran wlb0_rise trig v(wb0) val=$&lo rise=1 targ v(wb0) val=$&hi rise=1
let t_wl0_up = -1
meas tran t_wl0_up when v(ww0)=$&half rise=1
let t_wlb0_down = -1
meas tran t_wlb0_down when v(wb0)=$&half fall=1
let t_wl0_down = -1
meas tran t_wl0_down when v(ww0)=$&half fall=1
let t_wlb0_up = -1
meas tran t_wlb0_up when v(wb0)=$&half rise=1
let rwl0_on_delay = -1
meas tran rwl0_on_delay trig v(en) val=$&half rise=1 td=0.5n targ v(rw0) val=$&half rise=1 td=0.5n
let rwl0_rise = -1
meas tran rwl0_rise trig v(rw0) val=$&lo rise=1 targ v(rw0) val=$&hi rise=1
let wl15_on_delay = -1
meas tran wl15_on_delay trig v(en) val=$&half rise=1 td=5.5n targ v(ww15) val=$&half rise=1 td=5.5n
let wl15_rise = -1
meas tran wl15_rise trig v(ww15) val=$&lo rise=1 targ v(ww15) val=$&hi rise=1
let wlb15_fall = -1
meas tran wlb15_fall trig v(wb15) val=$&hi fall=1 targ v(wb15) val=$&lo fall=1
let wl15_off_delay = -1
meas tran wl15_off_delay trig v(en) val=$&half fall=1 td=7.5n targ v(ww15) val=$&half fall=1 td=7.5n
let wl15_fall = -1
meas tran wl15_fall trig v(ww15) val=$&hi fall=1 targ v(ww15) val=$&lo fall=1
let wlb15_rise = -1
meas tran wlb15_rise trig v(wb15) val=$&lo rise=1 targ v(wb15) val=$&hi rise=1
let t_wl15_up = -1
meas tran t_wl15_up when v(ww15)=$&half rise=1
let t_wlb15_down = -1
meas tran t_wlb15_down when v(wb15)=$&half fall=1
let t_wl15_down = -1
meas tran t_wl15_down when v(ww15)=$&half fall=1
let t_wlb15_up = -1
meas tran t_wlb15_up when v(wb15)=$&half rise=1
let rwl15_on_delay = -1
meas tran rwl15_on_delay trig v(en) val=$&half rise=1 td=5.5n targ v(rw15) val=$&half rise=1 td=5.5n
let rwl15_rise = -1
meas tran rwl15_rise trig v(rw15) val=$&lo rise=1 targ v(rw15) val=$&hi rise=1
let wl5_on_delay = -1
meas tran wl5_on_delay trig v(en) val=$&half rise=1 td=10.5n targ v(ww5) val=$&half rise=1 td=10.5n
let wl5_rise = -1
meas tran wl5_rise trig v(ww5) val=$&lo rise=1 targ v(ww5) val=$&hi rise=1
let wlb5_fall = -1
meas tran wlb5_fall trig v(wb5) val=$&hi fall=1 targ v(wb5) val=$&lo fall=1
let wl5_off_delay = -1
meas tran wl5_off_delay trig v(en) val=$&half fall=1 td=12.5n targ v(ww5) val=$&half fall=1 td=12.5n
let wl5_fall = -1
meas tran wl5_fall trig v(ww5) val=$&hi fall=1 targ v(ww5) val=$&lo fall=1
let wlb5_rise = -1
meas tran wlb5_rise trig v(wb5) val=$&lo rise=1 targ v(wb5) val=$&hi rise=1
let t_wl5_up = -1
meas tran t_wl5_up when v(ww5)=$&half rise=1
let t_wlb5_down = -1
meas tran t_wlb5_down when v(wb5)=$&half fall=1
let t_wl5_down = -1
meas tran t_wl5_down when v(ww5)=$&half fall=1
let t_wlb5_up = -1
meas tran t_wlb5_up when v(wb5)=$&half rise=1
let rwl5_on_delay = -1
meas tran rwl5_on_delay trig v(en) val=$&half rise=1 td=10.5n targ v(rw5) val=$&half rise=1 td=10.5n
let rwl5_rise = -1
meas tran rwl5_rise trig v(rw5) val=$&lo rise=1 targ v(rw5) val=$&hi rise=1

* Glitch on every row while A changes with EN low
let glitch_wl  = 0
let glitch_wlb = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran gh max v(ww$r) from=3.8n to=5.8n
  meas tran gl min v(wb$r) from=3.8n to=5.8n
  meas tran gr max v(rw$r) from=3.8n to=5.8n
  if gh > glitch_wl
    let glitch_wl = gh
  end
  if gr > glitch_wl
    let glitch_wl = gr
  end
  if supply - gl > glitch_wlb
    let glitch_wlb = supply - gl
  end
end
* Same after the second address change
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran gh max v(ww$r) from=8.8n to=10.8n
  meas tran gl min v(wb$r) from=8.8n to=10.8n
  if gh > glitch_wl
    let glitch_wl = gh
  end
  if supply - gl > glitch_wlb
    let glitch_wlb = supply - gl
  end
end

* Check every measure
foreach m wl0_on_delay wl0_rise wlb0_fall wl0_off_delay wl0_fall wlb0_rise t_wl0_up t_wlb0_down t_wl0_down t_wlb0_up rwl0_on_delay rwl0_rise wl15_on_delay wl15_rise wlb15_fall wl15_off_delay wl15_fall wlb15_rise t_wl15_up t_wlb15_down t_wl15_down t_wlb15_up rwl15_on_delay rwl15_rise wl5_on_delay wl5_rise wlb5_fall wl5_off_delay wl5_fall wlb5_rise t_wl5_up t_wlb5_down t_wl5_down t_wlb5_up rwl5_on_delay rwl5_rise
  if $m <= 0
    echo "measure $m found nothing"
    let fails = fails + 1
  end
end

* Worst figures over the three rows
let on_delay  = 0
let off_delay = 0
let edge      = 0
let skew      = 0
let rwl_delay = 0
let rwl_edge  = 0
if wl0_on_delay > on_delay
  let on_delay = wl0_on_delay
end
if wl0_off_delay > off_delay
  let off_delay = wl0_off_delay
end
if wl0_rise > edge
  let edge = wl0_rise
end
if wlb0_fall > edge
  let edge = wlb0_fall
end
if wl0_fall > edge
  let edge = wl0_fall
end
if wlb0_rise > edge
  let edge = wlb0_rise
end
if rwl0_on_delay > rwl_delay
  let rwl_delay = rwl0_on_delay
end
if rwl0_rise > rwl_edge
  let rwl_edge = rwl0_rise
end
let sk = abs(t_wl0_up - t_wlb0_down)
if sk > skew
  let skew = sk
end
let sk = abs(t_wl0_down - t_wlb0_up)
if sk > skew
  let skew = sk
end
if wl15_on_delay > on_delay
  let on_delay = wl15_on_delay
end
if wl15_off_delay > off_delay
  let off_delay = wl15_off_delay
end
if wl15_rise > edge
  let edge = wl15_rise
end
if wlb15_fall > edge
  let edge = wlb15_fall
end
if wl15_fall > edge
  let edge = wl15_fall
end
if wlb15_rise > edge
  let edge = wlb15_rise
end
if rwl15_on_delay > rwl_delay
  let rwl_delay = rwl15_on_delay
end
if rwl15_rise > rwl_edge
  let rwl_edge = rwl15_rise
end
let sk = abs(t_wl15_up - t_wlb15_down)
if sk > skew
  let skew = sk
end
let sk = abs(t_wl15_down - t_wlb15_up)
if sk > skew
  let skew = sk
end
if wl5_on_delay > on_delay
  let on_delay = wl5_on_delay
end
if wl5_off_delay > off_delay
  let off_delay = wl5_off_delay
end
if wl5_rise > edge
  let edge = wl5_rise
end
if wlb5_fall > edge
  let edge = wlb5_fall
end
if wl5_fall > edge
  let edge = wl5_fall
end
if wlb5_rise > edge
  let edge = wlb5_rise
end
if rwl5_on_delay > rwl_delay
  let rwl_delay = rwl5_on_delay
end
if rwl5_rise > rwl_edge
  let rwl_edge = rwl5_rise
end
let sk = abs(t_wl5_up - t_wlb5_down)
if sk > skew
  let skew = sk
end
let sk = abs(t_wl5_down - t_wlb5_up)
if sk > skew
  let skew = sk
end

* Report in picoseconds and millivolts
foreach m wl0_on_delay wl0_rise wlb0_fall wl0_off_delay wl0_fall wlb0_rise on_delay off_delay edge skew rwl_delay rwl_edge
  let ps = floor(10e12*$m + 0.5)/10
  echo "wl_decoder.{$m}_ps = $&ps"
end
foreach m glitch_wl glitch_wlb
  let mv = floor(1e3*$m + 0.5)
  echo "wl_decoder.{$m}_mv = $&mv"
end

if fails > 0
  echo "wl_decoder: $&fails measures failed"
  quit 1
end
quit 0
.endc

.end
