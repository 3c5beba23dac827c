Lazel read path of the far-end column, block delays for the real-number model
.include ../spice/nwise_cell.sp
.include ../spice/input_latch.sp
.include ../spice/timing_control.sp
.include ../spice/row_decoder.sp
.include ../spice/precharge.sp
.include ../spice/column_mux.sp
.include ../spice/write_driver.sp
.include ../spice/backup_assist.sp
.include ../spice/sense_amp.sp
.include ../spice/output_latch.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice


* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* CLOCK AND INPUTS, EACH THROUGH A KIT BUFFER INTO ITS INPUT LATCH
* The edge at 5 ns reads the far-end cell, which stores 1, the edge at 15 ns writes 0 into it, and
* the edge at 25 ns reads it again. Inputs move at the falling clock edge.
vclk clk_s 0 pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd} 19.95n {vdd}
+ 20.05n 0 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0)
xbclk clk clk_s vdrv 0 sg13g2_buf_2
vhigh high_s 0 {vdd}
vlow low_s 0 0
vwe we_s 0 pwl(0 0 10.5n 0 10.6n {vdd} 20.5n {vdd} 20.6n 0)
xbwe we we_s vdrv 0 sg13g2_buf_2
xbhigh high high_s vdrv 0 sg13g2_buf_2  $ word 31: every address bit high
xblow low low_s vdrv 0 sg13g2_buf_2  $ data 0 on every bit
xlcs high hold holdb csq csqb vdd 0 input_latch
xlwe we hold holdb weq weqb vdd 0 input_latch
xla0 high hold holdb a0 a0b vdd 0 input_latch
xla1 high hold holdb arow1 arow1b vdd 0 input_latch
xla2 high hold holdb arow2 arow2b vdd 0 input_latch
xla3 high hold holdb arow3 arow3b vdd 0 input_latch
xla4 high hold holdb arow4 arow4b vdd 0 input_latch
xld0 low hold holdb d0 d0b vdd 0 input_latch
xld1 low hold holdb d1 d1b vdd 0 input_latch
xld2 low hold holdb d2 d2b vdd 0 input_latch
xld3 low hold holdb d3 d3b vdd 0 input_latch
xld4 low hold holdb d4 d4b vdd 0 input_latch
xld5 low hold holdb d5 d5b vdd 0 input_latch
xld6 low hold holdb d6 d6b vdd 0 input_latch
xld7 low hold holdb din dinb vdd 0 input_latch

* CONTROL AND DECODE
xtiming clk csq weq weqb a0 a0b hold holdb pc_n wlen sae wen rs0_n rs1_n ws0 ws1 rel0 rel1 vdd 0 timing_control
xrows arow1 arow1b arow2 arow2b arow3 arow3b arow4 arow4b wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder

* CONTROL LINE WIRE ESTIMATES, AS IN THE MACRO
* The drawn leaves of all eight slices carry their share of pc_n, sae, wen and the selects.
cw_rel0 rel0 0 26f
cw_rel1 rel1 0 26f
cw_hold hold 0 26f
cw_holdb holdb 0 26f
cw_wlen wlen 0 26f

* COLUMN PERIPHERY OF BIT 7, COLUMNS 14 AND 15
xpre7 bl14 blb14 bl15 blb15 pc_n vdd 0 precharge
xmux7 bl14 blb14 bl15 blb15 rs0_n rs1_n ws0 ws1 dl7 dlb7 wd7 wdb7 vdd 0 column_mux
xwd7 din dinb wen wd7 wdb7 dl7 dlb7 vdd 0 write_driver
xsa7 dl7 dlb7 sae so7 sob7 vdd 0 sense_amp
xout7 so7 sob7 dout7 vdd 0 output_latch
xload7 sink7 dout7 vdrv 0 sg13g2_buf_1
cload7 dout7 0 5f

* COLUMN PERIPHERY OF BITS 0 TO 6, AS LOADS ON THE ENABLES
* Their columns are lumped: 15 fF of wire and 16 access junctions on each bitline.
xpre0 bl0 blb0 bl1 blb1 pc_n vdd 0 precharge
xmux0 bl0 blb0 bl1 blb1 rs0_n rs1_n ws0 ws1 dl0 dlb0 wd0 wdb0 vdd 0 column_mux
xwd0 din dinb wen wd0 wdb0 dl0 dlb0 vdd 0 write_driver
xpre1 bl2 blb2 bl3 blb3 pc_n vdd 0 precharge
xmux1 bl2 blb2 bl3 blb3 rs0_n rs1_n ws0 ws1 dl1 dlb1 wd1 wdb1 vdd 0 column_mux
xwd1 din dinb wen wd1 wdb1 dl1 dlb1 vdd 0 write_driver
xpre2 bl4 blb4 bl5 blb5 pc_n vdd 0 precharge
xmux2 bl4 blb4 bl5 blb5 rs0_n rs1_n ws0 ws1 dl2 dlb2 wd2 wdb2 vdd 0 column_mux
xwd2 din dinb wen wd2 wdb2 dl2 dlb2 vdd 0 write_driver
xpre3 bl6 blb6 bl7 blb7 pc_n vdd 0 precharge
xmux3 bl6 blb6 bl7 blb7 rs0_n rs1_n ws0 ws1 dl3 dlb3 wd3 wdb3 vdd 0 column_mux
xwd3 din dinb wen wd3 wdb3 dl3 dlb3 vdd 0 write_driver
xpre4 bl8 blb8 bl9 blb9 pc_n vdd 0 precharge
xmux4 bl8 blb8 bl9 blb9 rs0_n rs1_n ws0 ws1 dl4 dlb4 wd4 wdb4 vdd 0 column_mux
xwd4 din dinb wen wd4 wdb4 dl4 dlb4 vdd 0 write_driver
xpre5 bl10 blb10 bl11 blb11 pc_n vdd 0 precharge
xmux5 bl10 blb10 bl11 blb11 rs0_n rs1_n ws0 ws1 dl5 dlb5 wd5 wdb5 vdd 0 column_mux
xwd5 din dinb wen wd5 wdb5 dl5 dlb5 vdd 0 write_driver
xpre6 bl12 blb12 bl13 blb13 pc_n vdd 0 precharge
xmux6 bl12 blb12 bl13 blb13 rs0_n rs1_n ws0 ws1 dl6 dlb6 wd6 wdb6 vdd 0 column_mux
xwd6 din dinb wen wd6 wdb6 dl6 dlb6 vdd 0 write_driver
cbl0 bl0 0 30f
cblb0 blb0 0 30f
cbl1 bl1 0 30f
cblb1 blb1 0 30f
cbl2 bl2 0 30f
cblb2 blb2 0 30f
cbl3 bl3 0 30f
cblb3 blb3 0 30f
cbl4 bl4 0 30f
cblb4 blb4 0 30f
cbl5 bl5 0 30f
cblb5 blb5 0 30f
cbl6 bl6 0 30f
cblb6 blb6 0 30f
cbl7 bl7 0 30f
cblb7 blb7 0 30f
cbl8 bl8 0 30f
cblb8 blb8 0 30f
cbl9 bl9 0 30f
cblb9 blb9 0 30f
cbl10 bl10 0 30f
cblb10 blb10 0 30f
cbl11 bl11 0 30f
cblb11 blb11 0 30f
cbl12 bl12 0 30f
cblb12 blb12 0 30f
cbl13 bl13 0 30f
cblb13 blb13 0 30f
cbl14 bl14 0 30f
cblb14 blb14 0 30f
xsa0 dl0 dlb0 sae so0 sob0 vdd 0 sense_amp
xsa1 dl1 dlb1 sae so1 sob1 vdd 0 sense_amp
xsa2 dl2 dlb2 sae so2 sob2 vdd 0 sense_amp
xsa3 dl3 dlb3 sae so3 sob3 vdd 0 sense_amp
xsa4 dl4 dlb4 sae so4 sob4 vdd 0 sense_amp
xsa5 dl5 dlb5 sae so5 sob5 vdd 0 sense_amp
xsa6 dl6 dlb6 sae so6 sob6 vdd 0 sense_amp

* COLUMN 15
* The far-end cell xc and the column's other 15 cells, as transistors on the same bl15 and blb15,
* each on its own wordline and its own row's odd line. Wire loads are 0.2 fF/um over 16 cells of 3.0 um.
xc bl15 blb15 wl15 vsb1_15 vdd 0 nwise_cell
xr0 bl15 blb15 wl0 vsb1_0 vdd 0 nwise_cell
xr1 bl15 blb15 wl1 vsb1_1 vdd 0 nwise_cell
xr2 bl15 blb15 wl2 vsb1_2 vdd 0 nwise_cell
xr3 bl15 blb15 wl3 vsb1_3 vdd 0 nwise_cell
xr4 bl15 blb15 wl4 vsb1_4 vdd 0 nwise_cell
xr5 bl15 blb15 wl5 vsb1_5 vdd 0 nwise_cell
xr6 bl15 blb15 wl6 vsb1_6 vdd 0 nwise_cell
xr7 bl15 blb15 wl7 vsb1_7 vdd 0 nwise_cell
xr8 bl15 blb15 wl8 vsb1_8 vdd 0 nwise_cell
xr9 bl15 blb15 wl9 vsb1_9 vdd 0 nwise_cell
xr10 bl15 blb15 wl10 vsb1_10 vdd 0 nwise_cell
xr11 bl15 blb15 wl11 vsb1_11 vdd 0 nwise_cell
xr12 bl15 blb15 wl12 vsb1_12 vdd 0 nwise_cell
xr13 bl15 blb15 wl13 vsb1_13 vdd 0 nwise_cell
xr14 bl15 blb15 wl14 vsb1_14 vdd 0 nwise_cell
cbl15 bl15 0 15f
cblb15 blb15 0 15f

* BACKUP ASSISTS AND ROW LINES
* Every row has its own assist on its wordline. Each line carries 61.5 fF of wire and
* risers and about 4 fF for each of its cells that is not a transistor here (the drawn tile's extraction).
xba0 vsb0_0 vsb1_0 wl0 rel0 rel1 vdd 0 backup_assist
xba1 vsb0_1 vsb1_1 wl1 rel0 rel1 vdd 0 backup_assist
xba2 vsb0_2 vsb1_2 wl2 rel0 rel1 vdd 0 backup_assist
xba3 vsb0_3 vsb1_3 wl3 rel0 rel1 vdd 0 backup_assist
xba4 vsb0_4 vsb1_4 wl4 rel0 rel1 vdd 0 backup_assist
xba5 vsb0_5 vsb1_5 wl5 rel0 rel1 vdd 0 backup_assist
xba6 vsb0_6 vsb1_6 wl6 rel0 rel1 vdd 0 backup_assist
xba7 vsb0_7 vsb1_7 wl7 rel0 rel1 vdd 0 backup_assist
xba8 vsb0_8 vsb1_8 wl8 rel0 rel1 vdd 0 backup_assist
xba9 vsb0_9 vsb1_9 wl9 rel0 rel1 vdd 0 backup_assist
xba10 vsb0_10 vsb1_10 wl10 rel0 rel1 vdd 0 backup_assist
xba11 vsb0_11 vsb1_11 wl11 rel0 rel1 vdd 0 backup_assist
xba12 vsb0_12 vsb1_12 wl12 rel0 rel1 vdd 0 backup_assist
xba13 vsb0_13 vsb1_13 wl13 rel0 rel1 vdd 0 backup_assist
xba14 vsb0_14 vsb1_14 wl14 rel0 rel1 vdd 0 backup_assist
xba15 vsb0_15 vsb1_15 wl15 rel0 rel1 vdd 0 backup_assist
cvsb0_0 vsb0_0 0 93f
cvsb1_0 vsb1_0 0 89f
cvsb0_1 vsb0_1 0 93f
cvsb1_1 vsb1_1 0 89f
cvsb0_2 vsb0_2 0 93f
cvsb1_2 vsb1_2 0 89f
cvsb0_3 vsb0_3 0 93f
cvsb1_3 vsb1_3 0 89f
cvsb0_4 vsb0_4 0 93f
cvsb1_4 vsb1_4 0 89f
cvsb0_5 vsb0_5 0 93f
cvsb1_5 vsb1_5 0 89f
cvsb0_6 vsb0_6 0 93f
cvsb1_6 vsb1_6 0 89f
cvsb0_7 vsb0_7 0 93f
cvsb1_7 vsb1_7 0 89f
cvsb0_8 vsb0_8 0 93f
cvsb1_8 vsb1_8 0 89f
cvsb0_9 vsb0_9 0 93f
cvsb1_9 vsb1_9 0 89f
cvsb0_10 vsb0_10 0 93f
cvsb1_10 vsb1_10 0 89f
cvsb0_11 vsb0_11 0 93f
cvsb1_11 vsb1_11 0 89f
cvsb0_12 vsb0_12 0 93f
cvsb1_12 vsb1_12 0 89f
cvsb0_13 vsb0_13 0 93f
cvsb1_13 vsb1_13 0 89f
cvsb0_14 vsb0_14 0 93f
cvsb1_14 vsb1_14 0 89f
cvsb0_15 vsb0_15 0 93f
cvsb1_15 vsb1_15 0 89f

* WORDLINES
* Row 15 carries 49 fF of wire and the access gates of the row's other 15 cells, about 0.6 fF each.
cwl15 wl15 0 58f
cwl0 wl0 0 49f
cwl1 wl1 0 49f
cwl2 wl2 0 49f
cwl3 wl3 0 49f
cwl4 wl4 0 49f
cwl5 wl5 0 49f
cwl6 wl6 0 49f
cwl7 wl7 0 49f
cwl8 wl8 0 49f
cwl9 wl9 0 49f
cwl10 wl10 0 49f
cwl11 wl11 0 49f
cwl12 wl12 0 49f
cwl13 wl13 0 49f
cwl14 wl14 0 49f

* STATES
* The inputs are set as well, because the operating point fails at ss, -40 C without them.
.nodeset v(clk)=0 v(csq)={vdd} v(weq)=0 v(weqb)={vdd} v(din)=0 v(dinb)={vdd} v(a0)={vdd} v(a0b)=0
.nodeset v(arow1)={vdd} v(arow1b)=0 v(arow2)={vdd} v(arow2b)=0 v(arow3)={vdd} v(arow3b)=0 v(arow4)={vdd} v(arow4b)=0
* The far-end cell stores 1. The other cells of the column alternate, so that both backup nodes
* load vsb15.
.ic v(xc.q)={vdd} v(xc.p)={vdd} v(xc.qb)=0 v(xc.pb)=0
.ic v(xr0.q)=0 v(xr0.p)=0 v(xr0.qb)={vdd} v(xr0.pb)={vdd}
.ic v(xr1.q)={vdd} v(xr1.p)={vdd} v(xr1.qb)=0 v(xr1.pb)=0
.ic v(xr2.q)=0 v(xr2.p)=0 v(xr2.qb)={vdd} v(xr2.pb)={vdd}
.ic v(xr3.q)={vdd} v(xr3.p)={vdd} v(xr3.qb)=0 v(xr3.pb)=0
.ic v(xr4.q)=0 v(xr4.p)=0 v(xr4.qb)={vdd} v(xr4.pb)={vdd}
.ic v(xr5.q)={vdd} v(xr5.p)={vdd} v(xr5.qb)=0 v(xr5.pb)=0
.ic v(xr6.q)=0 v(xr6.p)=0 v(xr6.qb)={vdd} v(xr6.pb)={vdd}
.ic v(xr7.q)={vdd} v(xr7.p)={vdd} v(xr7.qb)=0 v(xr7.pb)=0
.ic v(xr8.q)=0 v(xr8.p)=0 v(xr8.qb)={vdd} v(xr8.pb)={vdd}
.ic v(xr9.q)={vdd} v(xr9.p)={vdd} v(xr9.qb)=0 v(xr9.pb)=0
.ic v(xr10.q)=0 v(xr10.p)=0 v(xr10.qb)={vdd} v(xr10.pb)={vdd}
.ic v(xr11.q)={vdd} v(xr11.p)={vdd} v(xr11.qb)=0 v(xr11.pb)=0
.ic v(xr12.q)=0 v(xr12.p)=0 v(xr12.qb)={vdd} v(xr12.pb)={vdd}
.ic v(xr13.q)={vdd} v(xr13.p)={vdd} v(xr13.qb)=0 v(xr13.pb)=0
.ic v(xr14.q)=0 v(xr14.p)=0 v(xr14.qb)={vdd} v(xr14.pb)={vdd}
.ic v(dout7)=0

.save v(clk) v(sae) v(wl15) v(dl7) v(dlb7) v(so7) v(sob7) v(dout7)
.tran 50p 30n

* READ OF 1 AT THE FIRST EDGE
.meas tran se1 trig v(clk) val='vdd/2' rise=1 targ v(sae) val='vdd/2' rise=1
.meas tran wl1 trig v(clk) val='vdd/2' rise=1 targ v(wl15) val='vdd/2' rise=1
.meas tran sa1 trig v(sae) val='vdd/2' rise=1 targ v(so7) val='vdd/2' rise=1
.meas tran out1 trig v(so7) val='vdd/2' rise=1 targ v(dout7) val='vdd/2' rise=1
.meas tran read1 trig v(clk) val='vdd/2' rise=1 targ v(dout7) val='vdd/2' rise=1
.meas tran high1 find v(dl7) when v(sae)='vdd/2' rise=1
.meas tran low1 find v(dlb7) when v(sae)='vdd/2' rise=1

* READ OF 0 AT THE THIRD EDGE
.meas tran se0 trig v(clk) val='vdd/2' rise=3 targ v(sae) val='vdd/2' rise=1 td=25n
.meas tran wl0 trig v(clk) val='vdd/2' rise=3 targ v(wl15) val='vdd/2' rise=1 td=25n
.meas tran sa0 trig v(sae) val='vdd/2' rise=1 td=25n targ v(sob7) val='vdd/2' rise=1 td=25n
.meas tran out0 trig v(sob7) val='vdd/2' rise=1 td=25n targ v(dout7) val='vdd/2' fall=1 td=25n
.meas tran read0 trig v(clk) val='vdd/2' rise=3 targ v(dout7) val='vdd/2' fall=1 td=25n
.meas tran high0 find v(dlb7) when v(sae)='vdd/2' rise=1 td=25n
.meas tran low0 find v(dl7) when v(sae)='vdd/2' rise=1 td=25n
.end
