* Lazel 32-word by 8-bit radiation-hardened SRAM macro
.include input_latch.sp
.include timing_control.sp
.include row_decoder.sp
.include lazel_array.sp
.include precharge.sp
.include column_mux.sp
.include backup_assist.sp
.include sense_amp.sp
.include write_driver.sp
.include output_latch.sp

.subckt lazel_sram32x8 clk cs we addr0 addr1 addr2 addr3 addr4
+ din0 din1 din2 din3 din4 din5 din6 din7 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vss

* INPUT LATCHES
xlcs cs hold holdb csq csqb vdd vss input_latch
xlwe we hold holdb weq weqb vdd vss input_latch
xla0 addr0 hold holdb a0 a0b vdd vss input_latch
xla1 addr1 hold holdb a1 a1b vdd vss input_latch
xla2 addr2 hold holdb a2 a2b vdd vss input_latch
xla3 addr3 hold holdb a3 a3b vdd vss input_latch
xla4 addr4 hold holdb a4 a4b vdd vss input_latch
xld0 din0 hold holdb d0 d0b vdd vss input_latch
xld1 din1 hold holdb d1 d1b vdd vss input_latch
xld2 din2 hold holdb d2 d2b vdd vss input_latch
xld3 din3 hold holdb d3 d3b vdd vss input_latch
xld4 din4 hold holdb d4 d4b vdd vss input_latch
xld5 din5 hold holdb d5 d5b vdd vss input_latch
xld6 din6 hold holdb d6 d6b vdd vss input_latch
xld7 din7 hold holdb d7 d7b vdd vss input_latch

* CONTROL AND DECODE
xtiming clk csq weq weqb a0 a0b hold holdb pc_n wlen sae wen rs0_n rs1_n ws0 ws1 rel0 rel1 vdd vss timing_control
xrows a1 a1b a2 a2b a3 a3b a4 a4b wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder

* ARRAY
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ vsb0_0 vsb1_0 vsb0_1 vsb1_1 vsb0_2 vsb1_2 vsb0_3 vsb1_3 vsb0_4 vsb1_4 vsb0_5 vsb1_5 vsb0_6 vsb1_6 vsb0_7 vsb1_7
+ vsb0_8 vsb1_8 vsb0_9 vsb1_9 vsb0_10 vsb1_10 vsb0_11 vsb1_11 vsb0_12 vsb1_12 vsb0_13 vsb1_13 vsb0_14 vsb1_14 vsb0_15 vsb1_15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss lazel_array

* BACKUP ASSISTS, ONE A ROW BESIDE ITS WORDLINE DRIVER
xba0 vsb0_0 vsb1_0 wl0 rel0 rel1 vdd vss backup_assist
xba1 vsb0_1 vsb1_1 wl1 rel0 rel1 vdd vss backup_assist
xba2 vsb0_2 vsb1_2 wl2 rel0 rel1 vdd vss backup_assist
xba3 vsb0_3 vsb1_3 wl3 rel0 rel1 vdd vss backup_assist
xba4 vsb0_4 vsb1_4 wl4 rel0 rel1 vdd vss backup_assist
xba5 vsb0_5 vsb1_5 wl5 rel0 rel1 vdd vss backup_assist
xba6 vsb0_6 vsb1_6 wl6 rel0 rel1 vdd vss backup_assist
xba7 vsb0_7 vsb1_7 wl7 rel0 rel1 vdd vss backup_assist
xba8 vsb0_8 vsb1_8 wl8 rel0 rel1 vdd vss backup_assist
xba9 vsb0_9 vsb1_9 wl9 rel0 rel1 vdd vss backup_assist
xba10 vsb0_10 vsb1_10 wl10 rel0 rel1 vdd vss backup_assist
xba11 vsb0_11 vsb1_11 wl11 rel0 rel1 vdd vss backup_assist
xba12 vsb0_12 vsb1_12 wl12 rel0 rel1 vdd vss backup_assist
xba13 vsb0_13 vsb1_13 wl13 rel0 rel1 vdd vss backup_assist
xba14 vsb0_14 vsb1_14 wl14 rel0 rel1 vdd vss backup_assist
xba15 vsb0_15 vsb1_15 wl15 rel0 rel1 vdd vss backup_assist

* COLUMN PERIPHERY, BIT B ON COLUMNS 2B AND 2B+1
xpre0 bl0 blb0 bl1 blb1 pc_n vdd vss precharge
xmux0 bl0 blb0 bl1 blb1 rs0_n rs1_n ws0 ws1 dl0 dlb0 wd0 wdb0 vdd vss column_mux
xsa0 dl0 dlb0 sae so0 sob0 vdd vss sense_amp
xwd0 d0 d0b wen wd0 wdb0 dl0 dlb0 vdd vss write_driver
xout0 so0 sob0 dout0 vdd vss output_latch
xpre1 bl2 blb2 bl3 blb3 pc_n vdd vss precharge
xmux1 bl2 blb2 bl3 blb3 rs0_n rs1_n ws0 ws1 dl1 dlb1 wd1 wdb1 vdd vss column_mux
xsa1 dl1 dlb1 sae so1 sob1 vdd vss sense_amp
xwd1 d1 d1b wen wd1 wdb1 dl1 dlb1 vdd vss write_driver
xout1 so1 sob1 dout1 vdd vss output_latch
xpre2 bl4 blb4 bl5 blb5 pc_n vdd vss precharge
xmux2 bl4 blb4 bl5 blb5 rs0_n rs1_n ws0 ws1 dl2 dlb2 wd2 wdb2 vdd vss column_mux
xsa2 dl2 dlb2 sae so2 sob2 vdd vss sense_amp
xwd2 d2 d2b wen wd2 wdb2 dl2 dlb2 vdd vss write_driver
xout2 so2 sob2 dout2 vdd vss output_latch
xpre3 bl6 blb6 bl7 blb7 pc_n vdd vss precharge
xmux3 bl6 blb6 bl7 blb7 rs0_n rs1_n ws0 ws1 dl3 dlb3 wd3 wdb3 vdd vss column_mux
xsa3 dl3 dlb3 sae so3 sob3 vdd vss sense_amp
xwd3 d3 d3b wen wd3 wdb3 dl3 dlb3 vdd vss write_driver
xout3 so3 sob3 dout3 vdd vss output_latch
xpre4 bl8 blb8 bl9 blb9 pc_n vdd vss precharge
xmux4 bl8 blb8 bl9 blb9 rs0_n rs1_n ws0 ws1 dl4 dlb4 wd4 wdb4 vdd vss column_mux
xsa4 dl4 dlb4 sae so4 sob4 vdd vss sense_amp
xwd4 d4 d4b wen wd4 wdb4 dl4 dlb4 vdd vss write_driver
xout4 so4 sob4 dout4 vdd vss output_latch
xpre5 bl10 blb10 bl11 blb11 pc_n vdd vss precharge
xmux5 bl10 blb10 bl11 blb11 rs0_n rs1_n ws0 ws1 dl5 dlb5 wd5 wdb5 vdd vss column_mux
xsa5 dl5 dlb5 sae so5 sob5 vdd vss sense_amp
xwd5 d5 d5b wen wd5 wdb5 dl5 dlb5 vdd vss write_driver
xout5 so5 sob5 dout5 vdd vss output_latch
xpre6 bl12 blb12 bl13 blb13 pc_n vdd vss precharge
xmux6 bl12 blb12 bl13 blb13 rs0_n rs1_n ws0 ws1 dl6 dlb6 wd6 wdb6 vdd vss column_mux
xsa6 dl6 dlb6 sae so6 sob6 vdd vss sense_amp
xwd6 d6 d6b wen wd6 wdb6 dl6 dlb6 vdd vss write_driver
xout6 so6 sob6 dout6 vdd vss output_latch
xpre7 bl14 blb14 bl15 blb15 pc_n vdd vss precharge
xmux7 bl14 blb14 bl15 blb15 rs0_n rs1_n ws0 ws1 dl7 dlb7 wd7 wdb7 vdd vss column_mux
xsa7 dl7 dlb7 sae so7 sob7 vdd vss sense_amp
xwd7 d7 d7b wen wd7 wdb7 dl7 dlb7 vdd vss write_driver
xout7 so7 sob7 dout7 vdd vss output_latch

* CONTROL LINE WIRE ESTIMATES
* Each line spans the eight column pairs or the sixteen rows, about 131 um at 0.2 fF/um. The lines
* across the column periphery are drawn in its leaves and come with their extraction.
cw_rel0 rel0 vss 26f
cw_rel1 rel1 vss 26f
cw_hold hold vss 26f
cw_holdb holdb vss 26f
cw_wlen wlen vss 26f
.ends
