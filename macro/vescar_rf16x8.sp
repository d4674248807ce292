*-----------------------------------------------------------------------
* vescar_rf16x8.sp : 16x8 two-port DSRL register file, top level
*-----------------------------------------------------------------------
* The array subcircuit vescar_array comes from macro/vescar_array.sp, or
* from benches/array_critical.sp in the macro benches.

.subckt vescar_rf16x8 WCLK WEN WADDR3 WADDR2 WADDR1 WADDR0
+ WDATA7 WDATA6 WDATA5 WDATA4 WDATA3 WDATA2 WDATA1 WDATA0
+ RCLK RADDR3 RADDR2 RADDR1 RADDR0
+ RDATA7 RDATA6 RDATA5 RDATA4 RDATA3 RDATA2 RDATA1 RDATA0
+ VDD VSS

*-----------------------------------------------------------------------
* Control: input registers, enables, precharge, output latches
*-----------------------------------------------------------------------

xcontrol WCLK WEN WADDR3 WADDR2 WADDR1 WADDR0
+ WDATA7 WDATA6 WDATA5 WDATA4 WDATA3 WDATA2 WDATA1 WDATA0
+ RCLK RADDR3 RADDR2 RADDR1 RADDR0
+ SO7 SO6 SO5 SO4 SO3 SO2 SO1 SO0
+ RDATA7 RDATA6 RDATA5 RDATA4 RDATA3 RDATA2 RDATA1 RDATA0
+ WA3 WA2 WA1 WA0
+ WD7 WD6 WD5 WD4 WD3 WD2 WD1 WD0
+ WE RA3 RA2 RA1 RA0 RE PRE_N VDD VSS rf_ctrl

*-----------------------------------------------------------------------
* Wordline decoders
*-----------------------------------------------------------------------

xwrite_decoder WA3 WA2 WA1 WA0 WE
+ WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8
+ WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0
+ WWLB15 WWLB14 WWLB13 WWLB12 WWLB11 WWLB10 WWLB9 WWLB8
+ WWLB7 WWLB6 WWLB5 WWLB4 WWLB3 WWLB2 WWLB1 WWLB0
+ VDD VSS wl_decoder

xread_decoder RA3 RA2 RA1 RA0 RE
+ RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8
+ RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0
+ VDD VSS read_decoder

*-----------------------------------------------------------------------
* Column periphery
*-----------------------------------------------------------------------

xwrite_driver0 WD0 WBL0 WBLB0 VDD VSS write_driver
xwrite_driver1 WD1 WBL1 WBLB1 VDD VSS write_driver
xwrite_driver2 WD2 WBL2 WBLB2 VDD VSS write_driver
xwrite_driver3 WD3 WBL3 WBLB3 VDD VSS write_driver
xwrite_driver4 WD4 WBL4 WBLB4 VDD VSS write_driver
xwrite_driver5 WD5 WBL5 WBLB5 VDD VSS write_driver
xwrite_driver6 WD6 WBL6 WBLB6 VDD VSS write_driver
xwrite_driver7 WD7 WBL7 WBLB7 VDD VSS write_driver

xread_sense0   RBL0 PRE_N SO0 VDD VSS read_sense
xread_sense1   RBL1 PRE_N SO1 VDD VSS read_sense
xread_sense2   RBL2 PRE_N SO2 VDD VSS read_sense
xread_sense3   RBL3 PRE_N SO3 VDD VSS read_sense
xread_sense4   RBL4 PRE_N SO4 VDD VSS read_sense
xread_sense5   RBL5 PRE_N SO5 VDD VSS read_sense
xread_sense6   RBL6 PRE_N SO6 VDD VSS read_sense
xread_sense7   RBL7 PRE_N SO7 VDD VSS read_sense

*-----------------------------------------------------------------------
* Array
*-----------------------------------------------------------------------

xarray
+ WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8
+ WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0
+ WWLB15 WWLB14 WWLB13 WWLB12 WWLB11 WWLB10 WWLB9 WWLB8
+ WWLB7 WWLB6 WWLB5 WWLB4 WWLB3 WWLB2 WWLB1 WWLB0
+ RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8
+ RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0
+ WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1 WBL0
+ WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2 WBLB1 WBLB0
+ RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0
+ VDD VSS vescar_array

.ends vescar_rf16x8
