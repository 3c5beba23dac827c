Lazel read of the far-end cell with sense enable moved, for the failing point of the read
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

.param sense=1.5n
.param offset=0

* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* CLOCK AND INPUTS, EACH THROUGH A KIT BUFFER INTO ITS INPUT LATCH
* The edge at 0.5 ns reads word 31, whose far-end cell stores 1.
vclk clk_s 0 pwl(0 0 0.45n 0 0.55n {vdd})
xbclk clk clk_s vdrv 0 sg13g2_buf_2
vhigh high_s 0 {vdd}
vlow low_s 0 0
xbhigh high high_s vdrv 0 sg13g2_buf_2  $ word 31: every address bit high
xblow low low_s vdrv 0 sg13g2_buf_2  $ read, and data 0 on every bit
xlcs high hold holdb csq csqb vdd 0 input_latch
xlwe low hold holdb weq weqb vdd 0 input_latch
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

* SENSE ENABLE
* The eight amplifiers take their enable from a kit buffer whose input rises at {sense}, in place of
* timing_control's sae, which keeps its wire load. The buffer matches the drive of sae's own inverter,
* and the drawn amplifiers carry the line's wire.
vsense sense_s 0 pwl(0 0 {sense} 0 {sense + 50p} {vdd})
xbsense sense sense_s vdrv 0 sg13g2_buf_4

* CONTROL AND DECODE
xtiming clk csq weq weqb a0 a0b hold holdb pc_n wlen sae wen rs0_n rs1_n ws0 ws1 rel0 rel1 vdd 0 timing_control
xrows arow1 arow1b arow2 arow2b arow3 arow3b arow4 arow4b wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder

* CONTROL LINE WIRE ESTIMATES, AS IN THE MACRO
* The drawn leaves of all eight slices carry their share of pc_n, wen and the selects; sae, which
* drives no amplifier here, keeps its wire.
cw_sae sae 0 26f
cw_rel0 rel0 0 26f
cw_rel1 rel1 0 26f
cw_hold hold 0 26f
cw_holdb holdb 0 26f
cw_wlen wlen 0 26f

* COLUMN PERIPHERY OF BIT 7, COLUMNS 14 AND 15
* vshift, in series with the amplifier's dl input, lowers it by {offset} against the 1 that the far-end
* cell gives, so the read needs that much more split. The input is a gate, so this is an exact
* input-referred offset.
xpre7 bl14 blb14 bl15 blb15 pc_n vdd 0 precharge
xmux7 bl14 blb14 bl15 blb15 rs0_n rs1_n ws0 ws1 dl7 dlb7 wd7 wdb7 vdd 0 column_mux
xwd7 din dinb wen wd7 wdb7 dl7 dlb7 vdd 0 write_driver
vshift dl7 dl7_in dc {offset}
xsa7 dl7_in dlb7 sense so7 sob7 vdd 0 sense_amp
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
xsa0 dl0 dlb0 sense so0 sob0 vdd 0 sense_amp
xsa1 dl1 dlb1 sense so1 sob1 vdd 0 sense_amp
xsa2 dl2 dlb2 sense so2 sob2 vdd 0 sense_amp
xsa3 dl3 dlb3 sense so3 sob3 vdd 0 sense_amp
xsa4 dl4 dlb4 sense so4 sob4 vdd 0 sense_amp
xsa5 dl5 dlb5 sense so5 sob5 vdd 0 sense_amp
xsa6 dl6 dlb6 sense so6 sob6 vdd 0 sense_amp

* COLUMN 15
* The far-end cell xc and the column's other 15 cells, as transistors on the same bl15 and blb15,
* each on its own wordline. Wire loads are 0.2 fF/um over 16 cells of 3.0 um.
xc bl15 blb15 wl15 vsb1_15 vdd 0 nwise_cell
xr0 bl15 blb15 wl0 0 vdd 0 nwise_cell
xr1 bl15 blb15 wl1 0 vdd 0 nwise_cell
xr2 bl15 blb15 wl2 0 vdd 0 nwise_cell
xr3 bl15 blb15 wl3 0 vdd 0 nwise_cell
xr4 bl15 blb15 wl4 0 vdd 0 nwise_cell
xr5 bl15 blb15 wl5 0 vdd 0 nwise_cell
xr6 bl15 blb15 wl6 0 vdd 0 nwise_cell
xr7 bl15 blb15 wl7 0 vdd 0 nwise_cell
xr8 bl15 blb15 wl8 0 vdd 0 nwise_cell
xr9 bl15 blb15 wl9 0 vdd 0 nwise_cell
xr10 bl15 blb15 wl10 0 vdd 0 nwise_cell
xr11 bl15 blb15 wl11 0 vdd 0 nwise_cell
xr12 bl15 blb15 wl12 0 vdd 0 nwise_cell
xr13 bl15 blb15 wl13 0 vdd 0 nwise_cell
xr14 bl15 blb15 wl14 0 vdd 0 nwise_cell
cbl15 bl15 0 15f
cblb15 blb15 0 15f

* BACKUP ASSIST AND ROW LINES OF ROW 15
* In a read every other row holds both its lines at ground through its footers, so the cells of rows
* 0 to 14 have their lines tied to ground and only row 15 keeps its assist. Each line carries 61.5 fF
* of wire and risers and about 4 fF for each of its cells that is not a transistor here.
xba15 vsb0_15 vsb1_15 wl15 rel0 rel1 vdd 0 backup_assist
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
* The far-end cell stores 1 and dout starts at 0, so only a right read moves dout. The other cells
* of the column alternate.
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
.ic v(dout7)=0 v(xout7.doutb)={vdd}

.save v(clk) v(sense) v(wl15) v(dl7) v(dlb7) v(so7) v(sob7) v(dout7)
.tran 50p 6n
.end
