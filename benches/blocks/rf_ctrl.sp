*-----------------------------------------------------------------------
* rf_ctrl.sp : control block driving both decoders and the columns
*-----------------------------------------------------------------------

.param vdd=1.2
.options method=gear reltol=1e-4

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/netlist/input_register.spice
.include build/netlist/output_latch.spice
.include build/netlist/rf_ctrl.spice
.include build/netlist/wl_decoder.spice
.include build/netlist/read_decoder.spice
.include build/netlist/write_driver.spice

*-----------------------------------------------------------------------
* Supplies and stimulus
*-----------------------------------------------------------------------

VDD  vdd 0 {vdd}
VSS  vss 0 0

* Write clock high 3 ns, low 2 ns; address 0 then 15, data 00 then FF
VWCLK  wclk_in 0 pwl(0 0  2n 0  2.1n {vdd}  5n {vdd}  5.1n 0  7n 0  7.1n {vdd}  10n {vdd}  10.1n 0)
VWEN   wen_in  0 dc {vdd}
VWA    wa_in   0 pwl(0 0  6n 0  6.1n {vdd})
VWD    wd_in   0 pwl(0 0  6n 0  6.1n {vdd})

* Read clock high 4 ns, low 2 ns; address 0 then 5; even bits read 0
VRCLK  rclk_in 0 pwl(0 0  12n 0  12.1n {vdd}  16n {vdd}  16.1n 0  18n 0  18.1n {vdd}  22n {vdd}  22.1n 0)
VRA    ra5_in  0 pwl(0 0  17n 0  17.1n {vdd})
VSO    so_in   0 pwl(0 0  18.9n 0  19n {vdd}  22.6n {vdd}  22.7n 0)

* Inputs through kit buffers
XBWCLK wclk wclk_in vdd vss sg13g2_buf_2
XBWEN  wen  wen_in  vdd vss sg13g2_buf_2
XBWA0  waddr0 wa_in vdd vss sg13g2_buf_2
XBWA1  waddr1 wa_in vdd vss sg13g2_buf_2
XBWA2  waddr2 wa_in vdd vss sg13g2_buf_2
XBWA3  waddr3 wa_in vdd vss sg13g2_buf_2
XBWD0  wdata0 wd_in vdd vss sg13g2_buf_2
XBWD1  wdata1 wd_in vdd vss sg13g2_buf_2
XBWD2  wdata2 wd_in vdd vss sg13g2_buf_2
XBWD3  wdata3 wd_in vdd vss sg13g2_buf_2
XBWD4  wdata4 wd_in vdd vss sg13g2_buf_2
XBWD5  wdata5 wd_in vdd vss sg13g2_buf_2
XBWD6  wdata6 wd_in vdd vss sg13g2_buf_2
XBWD7  wdata7 wd_in vdd vss sg13g2_buf_2
XBRCLK rclk rclk_in vdd vss sg13g2_buf_2
XBRA0  raddr0 ra5_in vdd vss sg13g2_buf_2
XBRA2  raddr2 ra5_in vdd vss sg13g2_buf_2
VRA1   raddr1 0 0
VRA3   raddr3 0 0
XBSO0  so0 so_in vdd vss sg13g2_buf_2
XBSO1  so1 vss vdd vss sg13g2_buf_2
XBSO2  so2 so_in vdd vss sg13g2_buf_2
XBSO3  so3 vss vdd vss sg13g2_buf_2
XBSO4  so4 so_in vdd vss sg13g2_buf_2
XBSO5  so5 vss vdd vss sg13g2_buf_2
XBSO6  so6 so_in vdd vss sg13g2_buf_2
XBSO7  so7 vss vdd vss sg13g2_buf_2

*-----------------------------------------------------------------------
* Device under test
*-----------------------------------------------------------------------

XDUT wclk wen waddr3 waddr2 waddr1 waddr0
+ wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0
+ rclk raddr3 raddr2 raddr1 raddr0
+ so7 so6 so5 so4 so3 so2 so1 so0
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0
+ wa3 wa2 wa1 wa0
+ wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0
+ we ra3 ra2 ra1 ra0 re pre_n vdd vss rf_ctrl

*-----------------------------------------------------------------------
* Loads: decoders, write drivers, precharge gates, output flops
*-----------------------------------------------------------------------

XWDEC wa3 wa2 wa1 wa0 we
+ ww15 ww14 ww13 ww12 ww11 ww10 ww9 ww8 ww7 ww6 ww5 ww4 ww3 ww2 ww1 ww0
+ wb15 wb14 wb13 wb12 wb11 wb10 wb9 wb8 wb7 wb6 wb5 wb4 wb3 wb2 wb1 wb0
+ vdd vss wl_decoder
XRDEC ra3 ra2 ra1 ra0 re
+ rw15 rw14 rw13 rw12 rw11 rw10 rw9 rw8 rw7 rw6 rw5 rw4 rw3 rw2 rw1 rw0
+ vdd vss read_decoder

* Wordline load lumped on every row: gates and 24 fF of wire
XCW0  ww0  0 cparasitic c=110f
XCW1  ww1  0 cparasitic c=110f
XCW2  ww2  0 cparasitic c=110f
XCW3  ww3  0 cparasitic c=110f
XCW4  ww4  0 cparasitic c=110f
XCW5  ww5  0 cparasitic c=110f
XCW6  ww6  0 cparasitic c=110f
XCW7  ww7  0 cparasitic c=110f
XCW8  ww8  0 cparasitic c=110f
XCW9  ww9  0 cparasitic c=110f
XCW10 ww10 0 cparasitic c=110f
XCW11 ww11 0 cparasitic c=110f
XCW12 ww12 0 cparasitic c=110f
XCW13 ww13 0 cparasitic c=110f
XCW14 ww14 0 cparasitic c=110f
XCW15 ww15 0 cparasitic c=110f
XCR0  rw0  0 cparasitic c=60f
XCR1  rw1  0 cparasitic c=60f
XCR2  rw2  0 cparasitic c=60f
XCR3  rw3  0 cparasitic c=60f
XCR4  rw4  0 cparasitic c=60f
XCR5  rw5  0 cparasitic c=60f
XCR6  rw6  0 cparasitic c=60f
XCR7  rw7  0 cparasitic c=60f
XCR8  rw8  0 cparasitic c=60f
XCR9  rw9  0 cparasitic c=60f
XCR10 rw10 0 cparasitic c=60f
XCR11 rw11 0 cparasitic c=60f
XCR12 rw12 0 cparasitic c=60f
XCR13 rw13 0 cparasitic c=60f
XCR14 rw14 0 cparasitic c=60f
XCR15 rw15 0 cparasitic c=60f

XWDRV0 wd0 wbl0 wblb0 vdd vss write_driver
XCBL0  wbl0 0 cparasitic c=40f
XCBLB0 wblb0 0 cparasitic c=45f
XWDRV1 wd1 wbl1 wblb1 vdd vss write_driver
XCBL1  wbl1 0 cparasitic c=40f
XCBLB1 wblb1 0 cparasitic c=45f
XWDRV2 wd2 wbl2 wblb2 vdd vss write_driver
XCBL2  wbl2 0 cparasitic c=40f
XCBLB2 wblb2 0 cparasitic c=45f
XWDRV3 wd3 wbl3 wblb3 vdd vss write_driver
XCBL3  wbl3 0 cparasitic c=40f
XCBLB3 wblb3 0 cparasitic c=45f
XWDRV4 wd4 wbl4 wblb4 vdd vss write_driver
XCBL4  wbl4 0 cparasitic c=40f
XCBLB4 wblb4 0 cparasitic c=45f
XWDRV5 wd5 wbl5 wblb5 vdd vss write_driver
XCBL5  wbl5 0 cparasitic c=40f
XCBLB5 wblb5 0 cparasitic c=45f
XWDRV6 wd6 wbl6 wblb6 vdd vss write_driver
XCBL6  wbl6 0 cparasitic c=40f
XCBLB6 wblb6 0 cparasitic c=45f
XWDRV7 wd7 wbl7 wblb7 vdd vss write_driver
XCBL7  wbl7 0 cparasitic c=40f
XCBLB7 wblb7 0 cparasitic c=45f

* Eight precharge PMOS gates; rf_ctrl carries the wire estimate of PRE_N
XPRE0 vdd pre_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPRE1 vdd pre_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPRE2 vdd pre_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPRE3 vdd pre_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPRE4 vdd pre_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPRE5 vdd pre_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPRE6 vdd pre_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPRE7 vdd pre_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* RDATA into kit flip-flops and 10 fF
XOFF0 oq0 oqn0 vss rdata0 vdd vdd vss sg13g2_dfrbp_1
XCRD0 rdata0 0 cparasitic c=10f
XOFF1 oq1 oqn1 vss rdata1 vdd vdd vss sg13g2_dfrbp_1
XCRD1 rdata1 0 cparasitic c=10f
XOFF2 oq2 oqn2 vss rdata2 vdd vdd vss sg13g2_dfrbp_1
XCRD2 rdata2 0 cparasitic c=10f
XOFF3 oq3 oqn3 vss rdata3 vdd vdd vss sg13g2_dfrbp_1
XCRD3 rdata3 0 cparasitic c=10f
XOFF4 oq4 oqn4 vss rdata4 vdd vdd vss sg13g2_dfrbp_1
XCRD4 rdata4 0 cparasitic c=10f
XOFF5 oq5 oqn5 vss rdata5 vdd vdd vss sg13g2_dfrbp_1
XCRD5 rdata5 0 cparasitic c=10f
XOFF6 oq6 oqn6 vss rdata6 vdd vdd vss sg13g2_dfrbp_1
XCRD6 rdata6 0 cparasitic c=10f
XOFF7 oq7 oqn7 vss rdata7 vdd vdd vss sg13g2_dfrbp_1
XCRD7 rdata7 0 cparasitic c=10f

*-----------------------------------------------------------------------
* Measurements
*-----------------------------------------------------------------------

.control
set num_threads=1
tran 2p 24n

let supply = v(vdd)[0]
let half   = 0.5*supply
let lo     = 0.1*supply
let hi     = 0.9*supply
let fails  = 0

let wclk_to_wa = -1
meas tran wclk_to_wa trig v(wclk) val=$&half rise=1 td=6.5n targ v(wa3) val=$&hi rise=1 td=6.5n
let wclk_to_wd = -1
meas tran wclk_to_wd trig v(wclk) val=$&half rise=1 td=6.5n targ v(wd7) val=$&hi rise=1 td=6.5n
let wclk_to_we = -1
meas tran wclk_to_we trig v(wclk) val=$&half rise=1 td=6.5n targ v(we) val=$&half rise=1 td=6.5n
let wclk_to_wwl = -1
meas tran wclk_to_wwl trig v(wclk) val=$&half rise=1 td=6.5n targ v(ww15) val=$&half rise=1 td=6.5n
let wclk_to_wwl_start = -1
meas tran wclk_to_wwl_start trig v(wclk) val=$&half rise=1 td=6.5n targ v(ww15) val=$&lo rise=1 td=6.5n
let we_fall = -1
meas tran we_fall trig v(wclk) val=$&half fall=1 td=9.5n targ v(we) val=$&half fall=1 td=9.5n
let we_high = -1
meas tran we_high trig v(we) val=$&half rise=1 td=6.5n targ v(we) val=$&half fall=1 td=6.5n
let rclk_to_re = -1
meas tran rclk_to_re trig v(rclk) val=$&half rise=1 td=17.5n targ v(re) val=$&half rise=1 td=17.5n
let rclk_to_rwl = -1
meas tran rclk_to_rwl trig v(rclk) val=$&half rise=1 td=17.5n targ v(rw5) val=$&half rise=1 td=17.5n
let rclk_to_ra = -1
meas tran rclk_to_ra trig v(rclk) val=$&half rise=1 td=17.5n targ v(ra2) val=$&hi rise=1 td=17.5n
let so_to_rdata = -1
meas tran so_to_rdata trig v(so0) val=$&half rise=1 targ v(rdata0) val=$&half fall=1 td=18.5n
let rclk_to_pre_off = -1
meas tran rclk_to_pre_off trig v(rclk) val=$&half rise=1 td=17.5n targ v(pre_n) val=$&half rise=1 td=17.5n
let rclk_to_pre_on = -1
meas tran rclk_to_pre_on trig v(rclk) val=$&half fall=1 td=21.5n targ v(pre_n) val=$&half fall=1 td=21.5n
let rclk_to_rwl_off = -1
meas tran rclk_to_rwl_off trig v(rclk) val=$&half fall=1 td=21.5n targ v(rw5) val=$&lo fall=1 td=21.5n

* Other rows while the new address settles and the enables are high
let glitch = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  meas tran g max v(ww$r) from=6.5n to=10n
  if g > glitch
    let glitch = g
  end
end
foreach r 0 1 2 3 4 6 7 8 9 10 11 12 13 14 15
  meas tran g max v(rw$r) from=17.5n to=22n
  if g > glitch
    let glitch = g
  end
end

* Check every measure
foreach m wclk_to_wa wclk_to_wd wclk_to_we wclk_to_wwl wclk_to_wwl_start we_fall we_high rclk_to_re rclk_to_rwl rclk_to_ra so_to_rdata rclk_to_pre_off rclk_to_pre_on rclk_to_rwl_off
  if $m <= 0
    echo "measure $m found nothing"
    let fails = fails + 1
  end
end

* Margins: wordline start after flop outputs settle; precharge after wordline off
let wa_settle = wclk_to_wa
if wclk_to_wd > wa_settle
  let wa_settle = wclk_to_wd
end
let wwl_margin = wclk_to_wwl_start - wa_settle
let pre_margin = rclk_to_pre_on - rclk_to_rwl_off

* Report
foreach m wclk_to_wa wclk_to_wd wclk_to_we wclk_to_wwl wclk_to_wwl_start we_fall we_high rclk_to_re rclk_to_rwl rclk_to_ra so_to_rdata rclk_to_pre_off rclk_to_pre_on rclk_to_rwl_off wwl_margin pre_margin
  let ps = floor(10e12*$m + 0.5)/10
  echo "rf_ctrl.{$m}_ps = $&ps"
end
let mv = floor(1e3*glitch + 0.5)
echo "rf_ctrl.glitch_mv = $&mv"

if fails > 0
  echo "rf_ctrl: $&fails measures failed"
  quit 1
end
quit 0
.endc

.end
