*-----------------------------------------------------------------------
* harness.sp : macro with its bench drivers and output loads
*-----------------------------------------------------------------------
* The macro runs from vddm, the drivers and loads from vddb, so that a
* bench can take the macro's own supply current.

.subckt harness wclk_in wen_in waddr3_in waddr2_in waddr1_in waddr0_in
+ wdata7_in wdata6_in wdata5_in wdata4_in wdata3_in wdata2_in wdata1_in wdata0_in
+ rclk_in raddr3_in raddr2_in raddr1_in raddr0_in
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 vddm vddb vss

* input drivers
xdrive_wclk   wclk   wclk_in   vddb vss sg13g2_buf_4
xdrive_rclk   rclk   rclk_in   vddb vss sg13g2_buf_4
xdrive_wen    wen    wen_in    vddb vss sg13g2_buf_2
xdrive_waddr3 waddr3 waddr3_in vddb vss sg13g2_buf_2
xdrive_waddr2 waddr2 waddr2_in vddb vss sg13g2_buf_2
xdrive_waddr1 waddr1 waddr1_in vddb vss sg13g2_buf_2
xdrive_waddr0 waddr0 waddr0_in vddb vss sg13g2_buf_2
xdrive_wdata7 wdata7 wdata7_in vddb vss sg13g2_buf_2
xdrive_wdata6 wdata6 wdata6_in vddb vss sg13g2_buf_2
xdrive_wdata5 wdata5 wdata5_in vddb vss sg13g2_buf_2
xdrive_wdata4 wdata4 wdata4_in vddb vss sg13g2_buf_2
xdrive_wdata3 wdata3 wdata3_in vddb vss sg13g2_buf_2
xdrive_wdata2 wdata2 wdata2_in vddb vss sg13g2_buf_2
xdrive_wdata1 wdata1 wdata1_in vddb vss sg13g2_buf_2
xdrive_wdata0 wdata0 wdata0_in vddb vss sg13g2_buf_2
xdrive_raddr3 raddr3 raddr3_in vddb vss sg13g2_buf_2
xdrive_raddr2 raddr2 raddr2_in vddb vss sg13g2_buf_2
xdrive_raddr1 raddr1 raddr1_in vddb vss sg13g2_buf_2
xdrive_raddr0 raddr0 raddr0_in vddb vss sg13g2_buf_2

* macro
xmacro wclk wen waddr3 waddr2 waddr1 waddr0
+ wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0
+ rclk raddr3 raddr2 raddr1 raddr0
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0
+ vddm vss vescar_rf16x8

* output loads: a kit flip-flop and 10 fF on each bit
xcapture7 capture7 rclk rdata7 vddb vddb vss sg13g2_dfrbpq_1
xcapture6 capture6 rclk rdata6 vddb vddb vss sg13g2_dfrbpq_1
xcapture5 capture5 rclk rdata5 vddb vddb vss sg13g2_dfrbpq_1
xcapture4 capture4 rclk rdata4 vddb vddb vss sg13g2_dfrbpq_1
xcapture3 capture3 rclk rdata3 vddb vddb vss sg13g2_dfrbpq_1
xcapture2 capture2 rclk rdata2 vddb vddb vss sg13g2_dfrbpq_1
xcapture1 capture1 rclk rdata1 vddb vddb vss sg13g2_dfrbpq_1
xcapture0 capture0 rclk rdata0 vddb vddb vss sg13g2_dfrbpq_1
xload7 rdata7 vss cparasitic c=10f
xload6 rdata6 vss cparasitic c=10f
xload5 rdata5 vss cparasitic c=10f
xload4 rdata4 vss cparasitic c=10f
xload3 rdata3 vss cparasitic c=10f
xload2 rdata2 vss cparasitic c=10f
xload1 rdata1 vss cparasitic c=10f
xload0 rdata0 vss cparasitic c=10f

.ends harness
