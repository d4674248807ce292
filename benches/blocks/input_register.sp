*-----------------------------------------------------------------------
* input_register.sp : register setup, hold and falling-edge race
*-----------------------------------------------------------------------
* The twelve write registers of rf_ctrl each see their input move at a
* different offset from the WCLK edge, 25 ps apart, so one transient
* gives the setup and hold times at the macro pins with the control
* block's own clock path. Corner: edit the .lib line, vdd and .temp.

.param vdd=1.2
.temp 27
.options method=gear reltol=1e-4

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/netlist/input_register.spice
.include build/netlist/output_latch.spice
.include build/netlist/rf_ctrl.spice

*-----------------------------------------------------------------------
* Supplies and stimulus
*-----------------------------------------------------------------------

VDD  vdd 0 {vdd}
VSS  vss 0 0

* WCLK rises at 3, 9 and 15 ns and is high for 3 ns.
*   cycle 1 (hold):  inputs 1, each falls at 9 ns + offset; Q must stay 1
*   cycle 2 (setup): inputs 0, each rises at 15 ns - offset; Q must take 1
*   cycle 3 (race):  each input falls at WCLK fall (18 ns) + offset - 100 ps;
*                    Q must hold 1 until the next rise
VWCLK wclk_in 0 pwl(0 0  3n 0  3.1n {vdd}  6n {vdd}  6.1n 0  9n 0  9.1n {vdd}  12n {vdd}  12.1n 0
+ 15n 0  15.1n {vdd}  18n {vdd}  18.1n 0)

.param step=25p
.subckt stimulus out vdd vss offset=0
VD in 0 pwl(0 {vdd}  {9n+offset} {vdd}  {9.1n+offset} 0
+ {15n-offset} 0  {15.1n-offset} {vdd}
+ {17.9n+offset} {vdd}  {18n+offset} 0)
XB out in vdd vss sg13g2_buf_2
.ends

XS0  d0  vdd vss stimulus offset={0*step}
XS1  d1  vdd vss stimulus offset={1*step}
XS2  d2  vdd vss stimulus offset={2*step}
XS3  d3  vdd vss stimulus offset={3*step}
XS4  d4  vdd vss stimulus offset={4*step}
XS5  d5  vdd vss stimulus offset={5*step}
XS6  d6  vdd vss stimulus offset={6*step}
XS7  d7  vdd vss stimulus offset={7*step}
XS8  d8  vdd vss stimulus offset={8*step}
XS9  d9  vdd vss stimulus offset={9*step}
XS10 d10 vdd vss stimulus offset={10*step}
XS11 d11 vdd vss stimulus offset={11*step}

XBWCLK wclk wclk_in vdd vss sg13g2_buf_4
* WEN moves well away from the edges and times the clock to output
VWEN   wen_in 0 pwl(0 {vdd}  5n {vdd}  5.1n 0  12n 0  12.1n {vdd})
XBWEN  wen  wen_in  vdd vss sg13g2_buf_2

* Read side held idle
XBRCLK rclk vss vdd vss sg13g2_buf_2

*-----------------------------------------------------------------------
* Device under test and output loads
*-----------------------------------------------------------------------

XDUT wclk wen d11 d10 d9 d8
+ d7 d6 d5 d4 d3 d2 d1 d0
+ rclk vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0
+ q11 q10 q9 q8
+ q7 q6 q5 q4 q3 q2 q1 q0
+ we ra3 ra2 ra1 ra0 re pre_n vdd vss rf_ctrl

* Decoder or write driver input on every output
XL0  q0  0 cparasitic c=6f
XL1  q1  0 cparasitic c=6f
XL2  q2  0 cparasitic c=6f
XL3  q3  0 cparasitic c=6f
XL4  q4  0 cparasitic c=6f
XL5  q5  0 cparasitic c=6f
XL6  q6  0 cparasitic c=6f
XL7  q7  0 cparasitic c=6f
XL8  q8  0 cparasitic c=6f
XL9  q9  0 cparasitic c=6f
XL10 q10 0 cparasitic c=6f
XL11 q11 0 cparasitic c=6f

*-----------------------------------------------------------------------
* Measurements
*-----------------------------------------------------------------------

.control
set num_threads=1
tran 2p 21n

let supply = v(vdd)[0]
let half   = 0.5*supply
let fails  = 0

* Hold: the smallest offset from which every later input change keeps 1.
* Setup: the smallest offset from which every earlier input change gives 1.
* Race: outputs that leave 1 while WCLK is low after the third cycle.
let hold_ps  = -1
let setup_ps = -1
let race_errors = 0
foreach n 11 10 9 8 7 6 5 4 3 2 1 0
  let offset = $n*25
  meas tran held find v(q$n) at=11n
  meas tran taken find v(q$n) at=17n
  meas tran low min v(q$n) from=18n to=21n
  if held > half
    if hold_ps < 0 | hold_ps = offset + 25
      let hold_ps = offset
    end
  end
  if taken > half
    if setup_ps < 0 | setup_ps = offset + 25
      let setup_ps = offset
    end
    if low < half
      let race_errors = race_errors + 1
    end
  end
end

* A register that fails at the largest offset gives no figure
if hold_ps < 0
  echo "hold: no offset up to 275 ps keeps the old value"
  let fails = fails + 1
end
if setup_ps < 0
  echo "setup: no offset up to 275 ps takes the new value"
  let fails = fails + 1
end

let clock_to_q_fall = -1
meas tran clock_to_q_fall trig v(wclk) val=$&half rise=2 targ v(xdut.wen_q) val=$&half fall=1 td=8n
let clock_to_q_rise = -1
meas tran clock_to_q_rise trig v(wclk) val=$&half rise=3 targ v(xdut.wen_q) val=$&half rise=1 td=14n
foreach m clock_to_q_fall clock_to_q_rise
  if $m <= 0
    echo "measure $m found nothing"
    let fails = fails + 1
  end
end
let clock_to_q = clock_to_q_fall
if clock_to_q_rise > clock_to_q
  let clock_to_q = clock_to_q_rise
end

let ps = floor(1e13*clock_to_q + 0.5)/10
echo "input_register.hold_ps = $&hold_ps"
echo "input_register.setup_ps = $&setup_ps"
echo "input_register.clock_to_q_ps = $&ps"
echo "input_register.race_errors = $&race_errors"

if fails > 0
  echo "input_register: $&fails measures failed"
  quit 1
end
quit 0
.endc

.end
