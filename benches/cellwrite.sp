Lazel write of the far-end Nwise cell through its row's assist and real periphery, with the cells it must not disturb
.include ../spice/nwise_cell.sp
.include ../spice/timing_control.sp
.include ../spice/row_decoder.sp
.include ../spice/precharge.sp
.include ../spice/column_mux.sp
.include ../spice/write_driver.sp
.include ../spice/backup_assist.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param shift=0

* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* CLOCK AND LATCHED INPUTS, EACH THROUGH A KIT BUFFER
* The buffers stand in for the input latches. Cycle 0 is idle, cycle 1 writes 0 and cycle 2 writes 1
* to word 31, whose bit 7 is the cell at row 15, column 15. Every bit of the word takes the same data.
vclk clk_s 0 pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd} 19.95n {vdd}
+ 20.05n 0 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0)
xbclk clk clk_s vdrv 0 sg13g2_buf_2
vcs cs_s 0 pwl(0 0 11.5n 0 11.6n {vdd})
xbcs csq cs_s vdrv 0 sg13g2_buf_2
vwe we_s 0 pwl(0 0 11.5n 0 11.6n {vdd})
xbwe weq we_s vdrv 0 sg13g2_buf_2
vweb web_s 0 pwl(0 {vdd} 11.5n {vdd} 11.6n 0)
xbweb weqb web_s vdrv 0 sg13g2_buf_2
vdin din_s 0 pwl(0 0 21.5n 0 21.6n {vdd})
xbdin din din_s vdrv 0 sg13g2_buf_2
vdinb dinb_s 0 pwl(0 {vdd} 21.5n {vdd} 21.6n 0)
xbdinb dinb dinb_s vdrv 0 sg13g2_buf_2
vhigh high_s 0 {vdd}
vlow low_s 0 0
xba0 a0 high_s vdrv 0 sg13g2_buf_2
xba0b a0b low_s vdrv 0 sg13g2_buf_2
xbrow1 arow1 high_s vdrv 0 sg13g2_buf_2
xbrow1b arow1b low_s vdrv 0 sg13g2_buf_2
xbrow2 arow2 high_s vdrv 0 sg13g2_buf_2
xbrow2b arow2b low_s vdrv 0 sg13g2_buf_2
xbrow3 arow3 high_s vdrv 0 sg13g2_buf_2
xbrow3b arow3b low_s vdrv 0 sg13g2_buf_2
xbrow4 arow4 high_s vdrv 0 sg13g2_buf_2
xbrow4b arow4b low_s vdrv 0 sg13g2_buf_2

* CONTROL AND DECODE
xtiming clk csq weq weqb a0 a0b hold holdb pc_n wlen sae wen rs0_n rs1_n ws0 ws1 rel0 rel1 vdd 0 timing_control
xrows arow1 arow1b arow2 arow2b arow3 arow3b arow4 arow4b wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder
chold hold 0 15f      $ 15 latch gates
cholb holdb 0 15f
csae sae 0 62f        $ eight sense amplifiers
crel0 rel0 0 60f      $ the release gates of the 13 assists not drawn below
crel1 rel1 0 60f

* CONTROL LINE WIRE ESTIMATES, AS IN THE MACRO
* The drawn precharge, mux and driver leaves of all eight slices carry their share of pc_n, wen and the
* selects; sae's wire and gates stand for the amplifiers that are not here.
cw_sae sae 0 26f
cw_rel0 rel0 0 26f
cw_rel1 rel1 0 26f
cw_hold hold 0 26f
cw_holdb holdb 0 26f
cw_wlen wlen 0 26f

* COLUMN PERIPHERY, EVERY BIT
xpre0 bl0 blb0 bl1 blb1 pc_n vdd 0 precharge
xmux0 bl0 blb0 bl1 blb1 rs0_n rs1_n ws0 ws1 dl0 dlb0 wd0 wdb0 vdd 0 column_mux
xwd0 din dinb wen wd0 wdb0 dl0 dlb0 vdd 0 write_driver
cdl0 dl0 0 5f          $ sense amplifier input
cdlb0 dlb0 0 5f
xpre1 bl2 blb2 bl3 blb3 pc_n vdd 0 precharge
xmux1 bl2 blb2 bl3 blb3 rs0_n rs1_n ws0 ws1 dl1 dlb1 wd1 wdb1 vdd 0 column_mux
xwd1 din dinb wen wd1 wdb1 dl1 dlb1 vdd 0 write_driver
cdl1 dl1 0 5f
cdlb1 dlb1 0 5f
xpre2 bl4 blb4 bl5 blb5 pc_n vdd 0 precharge
xmux2 bl4 blb4 bl5 blb5 rs0_n rs1_n ws0 ws1 dl2 dlb2 wd2 wdb2 vdd 0 column_mux
xwd2 din dinb wen wd2 wdb2 dl2 dlb2 vdd 0 write_driver
cdl2 dl2 0 5f
cdlb2 dlb2 0 5f
xpre3 bl6 blb6 bl7 blb7 pc_n vdd 0 precharge
xmux3 bl6 blb6 bl7 blb7 rs0_n rs1_n ws0 ws1 dl3 dlb3 wd3 wdb3 vdd 0 column_mux
xwd3 din dinb wen wd3 wdb3 dl3 dlb3 vdd 0 write_driver
cdl3 dl3 0 5f
cdlb3 dlb3 0 5f
xpre4 bl8 blb8 bl9 blb9 pc_n vdd 0 precharge
xmux4 bl8 blb8 bl9 blb9 rs0_n rs1_n ws0 ws1 dl4 dlb4 wd4 wdb4 vdd 0 column_mux
xwd4 din dinb wen wd4 wdb4 dl4 dlb4 vdd 0 write_driver
cdl4 dl4 0 5f
cdlb4 dlb4 0 5f
xpre5 bl10 blb10 bl11 blb11 pc_n vdd 0 precharge
xmux5 bl10 blb10 bl11 blb11 rs0_n rs1_n ws0 ws1 dl5 dlb5 wd5 wdb5 vdd 0 column_mux
xwd5 din dinb wen wd5 wdb5 dl5 dlb5 vdd 0 write_driver
cdl5 dl5 0 5f
cdlb5 dlb5 0 5f
xpre6 bl12 blb12 bl13 blb13 pc_n vdd 0 precharge
xmux6 bl12 blb12 bl13 blb13 rs0_n rs1_n ws0 ws1 dl6 dlb6 wd6 wdb6 vdd 0 column_mux
xwd6 din dinb wen wd6 wdb6 dl6 dlb6 vdd 0 write_driver
cdl6 dl6 0 5f
cdlb6 dlb6 0 5f
xpre7 bl14 blb14 bl15 blb15 pc_n vdd 0 precharge
xmux7 bl14 blb14 bl15 blb15 rs0_n rs1_n ws0 ws1 dl7 dlb7 wd7 wdb7 vdd 0 column_mux
xwd7 din dinb wen wd7 wdb7 dl7 dlb7 vdd 0 write_driver
cdl7 dl7 0 5f
cdlb7 dlb7 0 5f

* BITLINES
* Wire and the access junctions of the cells that are not drawn: 15 cells on columns 0 to 14, 13 on
* column 15.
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
cbl15 bl15 0 28f
cblb15 blb15 0 28f

* ROW 15
* Both words of the row as transistors on their two lines. Each line runs from the assist at column 0
* past all 16 columns, in segments of one cell of the drawn line: 1.6 ohm (0.196 ohm/um of 0.45 um Metal3)
* and 3.84 fF of wire and risers.
xba15 vsb0_15 vsb1_15 wl15 rel0 rel1 vdd 0 backup_assist
rl0c0 vsb0_15 l0c0 1.6
cl0c0 l0c0 0 3.84f
rl1c0 vsb1_15 l1c0 1.6
cl1c0 l1c0 0 3.84f
rl0c1 l0c0 l0c1 1.6
cl0c1 l0c1 0 3.84f
rl1c1 l1c0 l1c1 1.6
cl1c1 l1c1 0 3.84f
rl0c2 l0c1 l0c2 1.6
cl0c2 l0c2 0 3.84f
rl1c2 l1c1 l1c2 1.6
cl1c2 l1c2 0 3.84f
rl0c3 l0c2 l0c3 1.6
cl0c3 l0c3 0 3.84f
rl1c3 l1c2 l1c3 1.6
cl1c3 l1c3 0 3.84f
rl0c4 l0c3 l0c4 1.6
cl0c4 l0c4 0 3.84f
rl1c4 l1c3 l1c4 1.6
cl1c4 l1c4 0 3.84f
rl0c5 l0c4 l0c5 1.6
cl0c5 l0c5 0 3.84f
rl1c5 l1c4 l1c5 1.6
cl1c5 l1c5 0 3.84f
rl0c6 l0c5 l0c6 1.6
cl0c6 l0c6 0 3.84f
rl1c6 l1c5 l1c6 1.6
cl1c6 l1c6 0 3.84f
rl0c7 l0c6 l0c7 1.6
cl0c7 l0c7 0 3.84f
rl1c7 l1c6 l1c7 1.6
cl1c7 l1c7 0 3.84f
rl0c8 l0c7 l0c8 1.6
cl0c8 l0c8 0 3.84f
rl1c8 l1c7 l1c8 1.6
cl1c8 l1c8 0 3.84f
rl0c9 l0c8 l0c9 1.6
cl0c9 l0c9 0 3.84f
rl1c9 l1c8 l1c9 1.6
cl1c9 l1c9 0 3.84f
rl0c10 l0c9 l0c10 1.6
cl0c10 l0c10 0 3.84f
rl1c10 l1c9 l1c10 1.6
cl1c10 l1c10 0 3.84f
rl0c11 l0c10 l0c11 1.6
cl0c11 l0c11 0 3.84f
rl1c11 l1c10 l1c11 1.6
cl1c11 l1c11 0 3.84f
rl0c12 l0c11 l0c12 1.6
cl0c12 l0c12 0 3.84f
rl1c12 l1c11 l1c12 1.6
cl1c12 l1c12 0 3.84f
rl0c13 l0c12 l0c13 1.6
cl0c13 l0c13 0 3.84f
rl1c13 l1c12 l1c13 1.6
cl1c13 l1c13 0 3.84f
rl0c14 l0c13 l0c14 1.6
cl0c14 l0c14 0 3.84f
rl1c14 l1c13 l1c14 1.6
cl1c14 l1c14 0 3.84f
rl0c15 l0c14 l0c15 1.6
cl0c15 l0c15 0 3.84f
rl1c15 l1c14 l1c15 1.6
cl1c15 l1c15 0 3.84f
xr15c0 bl0 blb0 wl15 l0c0 vdd 0 nwise_cell
xr15c1 bl1 blb1 wl15 l1c1 vdd 0 nwise_cell
xr15c2 bl2 blb2 wl15 l0c2 vdd 0 nwise_cell
xr15c3 bl3 blb3 wl15 l1c3 vdd 0 nwise_cell
xr15c4 bl4 blb4 wl15 l0c4 vdd 0 nwise_cell
xr15c5 bl5 blb5 wl15 l1c5 vdd 0 nwise_cell
xr15c6 bl6 blb6 wl15 l0c6 vdd 0 nwise_cell
xr15c7 bl7 blb7 wl15 l1c7 vdd 0 nwise_cell
xr15c8 bl8 blb8 wl15 l0c8 vdd 0 nwise_cell
xr15c9 bl9 blb9 wl15 l1c9 vdd 0 nwise_cell
xr15c10 bl10 blb10 wl15 l0c10 vdd 0 nwise_cell
xr15c11 bl11 blb11 wl15 l1c11 vdd 0 nwise_cell
xr15c12 bl12 blb12 wl15 l0c12 vdd 0 nwise_cell
xr15c13 bl13 blb13 wl15 l1c13 vdd 0 nwise_cell
xr15c14 bl14 blb14 wl15 l0c14 vdd 0 nwise_cell
xc bl15 blb15 wl15 l1c15 vdd 0 nwise_cell   $ the far-end cell, bit 7 of word 31
cwl15 wl15 0 49f     $ wire

* OTHER ROWS ON COLUMN 15
* Two cells of word 29 and 27 with their rows' assists, in opposite states, each on a lumped line of
* 89 fF: the wire and the line's other seven cells.
xba14 vsb0_14 vsb1_14 wl14 rel0 rel1 vdd 0 backup_assist
xr14 bl15 blb15 wl14 vsb1_14 vdd 0 nwise_cell
cvsb0_14 vsb0_14 0 89f
cvsb1_14 vsb1_14 0 89f
xba13 vsb0_13 vsb1_13 wl13 rel0 rel1 vdd 0 backup_assist
xr13 bl15 blb15 wl13 vsb1_13 vdd 0 nwise_cell
cvsb0_13 vsb0_13 0 89f
cvsb1_13 vsb1_13 0 89f

* WORDLINES
* 49 fF of wire and the access gates of 16 cells, 0.6 fF each, where the row's cells are not drawn.
cwl0 wl0 0 58f
cwl1 wl1 0 58f
cwl2 wl2 0 58f
cwl3 wl3 0 58f
cwl4 wl4 0 58f
cwl5 wl5 0 58f
cwl6 wl6 0 58f
cwl7 wl7 0 58f
cwl8 wl8 0 58f
cwl9 wl9 0 58f
cwl10 wl10 0 58f
cwl11 wl11 0 58f
cwl12 wl12 0 58f
cwl13 wl13 0 58f
cwl14 wl14 0 58f

* STATES
* The inputs are set as well, because the operating point fails at ss, -40 C without them.
.nodeset v(clk)=0 v(csq)=0 v(weq)=0 v(weqb)={vdd} v(din)=0 v(dinb)={vdd} v(a0)={vdd} v(a0b)=0
.nodeset v(arow1)={vdd} v(arow1b)=0 v(arow2)={vdd} v(arow2b)=0 v(arow3)={vdd} v(arow3b)=0 v(arow4)={vdd} v(arow4b)=0
* Word 31 (odd columns of row 15) stores 0xFF. Word 30 (even columns) alternates, and the two cells of
* other rows on column 15 store 1 and 0.
.ic v(xr15c0.q)={vdd} v(xr15c0.p)={vdd} v(xr15c0.qb)=0 v(xr15c0.pb)=0
.ic v(xr15c1.q)={vdd} v(xr15c1.p)={vdd} v(xr15c1.qb)=0 v(xr15c1.pb)=0
.ic v(xr15c2.q)=0 v(xr15c2.p)=0 v(xr15c2.qb)={vdd} v(xr15c2.pb)={vdd}
.ic v(xr15c3.q)={vdd} v(xr15c3.p)={vdd} v(xr15c3.qb)=0 v(xr15c3.pb)=0
.ic v(xr15c4.q)={vdd} v(xr15c4.p)={vdd} v(xr15c4.qb)=0 v(xr15c4.pb)=0
.ic v(xr15c5.q)={vdd} v(xr15c5.p)={vdd} v(xr15c5.qb)=0 v(xr15c5.pb)=0
.ic v(xr15c6.q)=0 v(xr15c6.p)=0 v(xr15c6.qb)={vdd} v(xr15c6.pb)={vdd}
.ic v(xr15c7.q)={vdd} v(xr15c7.p)={vdd} v(xr15c7.qb)=0 v(xr15c7.pb)=0
.ic v(xr15c8.q)={vdd} v(xr15c8.p)={vdd} v(xr15c8.qb)=0 v(xr15c8.pb)=0
.ic v(xr15c9.q)={vdd} v(xr15c9.p)={vdd} v(xr15c9.qb)=0 v(xr15c9.pb)=0
.ic v(xr15c10.q)=0 v(xr15c10.p)=0 v(xr15c10.qb)={vdd} v(xr15c10.pb)={vdd}
.ic v(xr15c11.q)={vdd} v(xr15c11.p)={vdd} v(xr15c11.qb)=0 v(xr15c11.pb)=0
.ic v(xr15c12.q)={vdd} v(xr15c12.p)={vdd} v(xr15c12.qb)=0 v(xr15c12.pb)=0
.ic v(xr15c13.q)={vdd} v(xr15c13.p)={vdd} v(xr15c13.qb)=0 v(xr15c13.pb)=0
.ic v(xr15c14.q)=0 v(xr15c14.p)=0 v(xr15c14.qb)={vdd} v(xr15c14.pb)={vdd}
.ic v(xc.q)={vdd} v(xc.p)={vdd} v(xc.qb)=0 v(xc.pb)=0
.ic v(xr14.q)={vdd} v(xr14.p)={vdd} v(xr14.qb)=0 v(xr14.pb)=0
.ic v(xr13.q)=0 v(xr13.p)=0 v(xr13.qb)={vdd} v(xr13.pb)={vdd}

* THRESHOLD SHIFTS
* With shift = 4 the control block moves N6 down and N5 and P3 up, each by 4 sigma of the kit's
* threshold mismatch for its W and L, against the write of 0.
vshift shift 0 {shift}
rshift shift 0 1k

.control
let shift = @vshift[dc]
if shift ne 0
  * Pelgrom sigma of delvto from sg13g2_moslv_mismatch.lib: 3.9 mV um for NMOS, 2.2 mV um for PMOS
  let sigma_n = 0.0039 / sqrt(1.00 * 0.13)
  let sigma_p = 0.0022 / sqrt(0.40 * 0.13)
  let down_n6 = -shift * sigma_n
  let up_n5 = shift * sigma_n
  let up_p3 = shift * sigma_p
  alter @n.xc.xb.xn5.nsg13_lv_nmos[delvto] = $&down_n6
  alter @n.xc.xa.xn5.nsg13_lv_nmos[delvto] = $&up_n5
  alter @n.xc.xb.xp4.nsg13_lv_pmos[delvto] = $&up_p3
  let shift_n6_mv = 1000 * @n.xc.xb.xn5.nsg13_lv_nmos[delvto]
  let shift_n5_mv = 1000 * @n.xc.xa.xn5.nsg13_lv_nmos[delvto]
  let shift_p3_mv = 1000 * @n.xc.xb.xp4.nsg13_lv_pmos[delvto]
  print shift_n6_mv shift_n5_mv shift_p3_mv
end

save clk wl15 xba15.foot1 l1c15 xc.q xc.p xc.qb xc.pb
save xr15c0.q xr15c0.qb xr15c0.p xr15c0.pb xr15c2.q xr15c2.qb xr15c2.p xr15c2.pb xr15c4.q xr15c4.qb xr15c4.p xr15c4.pb xr15c6.q xr15c6.qb xr15c6.p xr15c6.pb xr15c8.q xr15c8.qb xr15c8.p xr15c8.pb xr15c10.q xr15c10.qb xr15c10.p xr15c10.pb xr15c12.q xr15c12.qb xr15c12.p xr15c12.pb xr15c14.q xr15c14.qb xr15c14.p xr15c14.pb xr14.q xr14.qb xr14.p xr14.pb xr13.q xr13.qb xr13.p xr13.pb
tran 50p 34n
let supply = @vdd[dc]
let half = supply / 2
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]

* HOLD
* The cell stores 1 from the operating point. Every node must stay within 10% of its rail until the
* first write's clock edge.
let window = time le 14.9n
let outside = supply * (1 - window)
let hold_ok = (vecmin((v(xc.q) - half) * window + outside) gt 0.4 * supply)
let hold_ok = hold_ok * (vecmin((v(xc.p) - half) * window + outside) gt 0.4 * supply)
let hold_ok = hold_ok * (vecmin((half - v(xc.qb)) * window + outside) gt 0.4 * supply)
let hold_ok = hold_ok * (vecmin((half - v(xc.pb)) * window + outside) gt 0.4 * supply)

* WRITES
* Margins are positive on the side that stores 1. Write 0 flips their sign. Each crossing is the last
* one into the positive side within the write's cycle, and a missing one reads as -1. The release runs
* from the fall of the row's footer gate to its rise, and the line is probed at the far end.
let margin_q = v(xc.q) - half
let margin_p = v(xc.p) - half
let margin_qb = half - v(xc.qb)
let margin_pb = half - v(xc.pb)
let margin_clk = v(clk) - half
let margin_wl = v(wl15) - half
let margin_rise = half - v(xba15.foot1)
let margin_fall = v(xba15.foot1) - half
let vsb = v(l1c15)
let start = vector(2)
let start[0] = 14n
let start[1] = 24n
let sign = vector(2)
let sign[0] = -1
let sign[1] = 1
let write_ok = 0
let released = 0
let slowest = 0
let slowest_clk = 0
let lowest = supply
let slowest_vsb = 0
let margins = 0
let tightest = 1
let windows = 0
let shortest = 1
let w = 0
while w lt 2
  let begin = start[w]
  let finish = begin + 10n
  let span = (t1 gt begin) * (t1 le finish)
  let judged = (time ge finish - 0.5n) * (time le finish)

  foreach edge margin_clk margin_wl margin_rise margin_fall
    let m = $edge
    let m0 = m[0,n-2]
    let m1 = m[1,n-1]
    let into = (m0 lt 0) * (m1 ge 0) * span
    let crossing = t0 - m0 * (t1 - t0) / (m1 - m0 + (m1 eq m0))
    let found = vecmax(into * (crossing - begin + 1)) - 1
    let at_$edge = found
  end
  let clock_at = at_margin_clk
  let wordline_at = at_margin_wl
  let release_at = at_margin_rise
  let return_at = at_margin_fall

  * Release window, the far-end wordline at 50% to the end of the line's release
  if (wordline_at gt 0) * (return_at gt wordline_at)
    let windows = windows + 1
    if return_at - wordline_at lt shortest
      let shortest = return_at - wordline_at
    end
  end

  * Level of the line's far end just before the release ends, and its 90% time from the release edge
  if (release_at gt 0) * (return_at gt release_at)
    let last_sample = (t0 le return_at + begin) * (t1 gt return_at + begin)
    let level = vecmax(vsb[0,n-2] * last_sample)
    let m = vsb - 0.9 * level
    let m0 = m[0,n-2]
    let m1 = m[1,n-1]
    let into = (m0 lt 0) * (m1 ge 0) * span * (t0 ge release_at + begin)
    let crossing = t0 - m0 * (t1 - t0) / (m1 - m0 + (m1 eq m0))
    let vsb_at = vecmax(into * (crossing - begin + 1)) - 1
    if (level gt 0) * (vsb_at gt release_at)
      let released = released + 1
      if level lt lowest
        let lowest = level
      end
      if vsb_at - release_at gt slowest_vsb
        let slowest_vsb = vsb_at - release_at
      end
    end
  end

  * The backup pair has flipped when its rising node crosses half supply: PB in the write of 0, P in
  * the write of 1.
  let written = (wordline_at gt 0) * (clock_at gt 0)
  let last = 0
  let flip_at = -1
  foreach node margin_q margin_p margin_qb margin_pb
    let m = sign[w] * $node
    let m0 = m[0,n-2]
    let m1 = m[1,n-1]
    let into = (m0 lt 0) * (m1 ge 0) * span
    let crossing = t0 - m0 * (t1 - t0) / (m1 - m0 + (m1 eq m0))
    let node_at = vecmax(into * (crossing - begin + 1)) - 1
    let settled = vecmin(m * judged + supply * (1 - judged)) gt 0
    let written = written * settled * (node_at gt 0)
    if node_at gt last
      let last = node_at
    end
    let at_$node = node_at
  end
  if w eq 0
    let flip_at = at_margin_pb
  else
    let flip_at = at_margin_p
  end
  if written eq 1
    let write_ok = write_ok + 1
    if last - wordline_at gt slowest
      let slowest = last - wordline_at
    end
    if last - clock_at gt slowest_clk
      let slowest_clk = last - clock_at
    end
    if (flip_at gt 0) * (return_at gt 0)
      let margins = margins + 1
      if return_at - flip_at lt tightest
        let tightest = return_at - flip_at
      end
    end
  end
  let w = w + 1
end

* UNWRITTEN CELLS
* The row's other word and the cells of other rows on column 15 must end each write's cycle in the
* state they started with, every node on its own side of half supply.
let unwritten_flips = 0
let keep_q = v(xr15c0.q) - half
let keep_p = v(xr15c0.p) - half
let keep_qb = half - v(xr15c0.qb)
let keep_pb = half - v(xr15c0.pb)
let held = 1
foreach node keep_q keep_p keep_qb keep_pb
  let m = $node
  let at_end = (time ge 23.5n) * (time le 24n) + (time ge 33.5n)
  let held = held * (vecmin(m * at_end + supply * (1 - at_end)) gt 0)
end
if held eq 0
  echo "cellwrite: xr15c0 was not written and changed"
end
let unwritten_flips = unwritten_flips + 1 - held
let keep_q = half - v(xr15c2.q)
let keep_p = half - v(xr15c2.p)
let keep_qb = v(xr15c2.qb) - half
let keep_pb = v(xr15c2.pb) - half
let held = 1
foreach node keep_q keep_p keep_qb keep_pb
  let m = $node
  let at_end = (time ge 23.5n) * (time le 24n) + (time ge 33.5n)
  let held = held * (vecmin(m * at_end + supply * (1 - at_end)) gt 0)
end
if held eq 0
  echo "cellwrite: xr15c2 was not written and changed"
end
let unwritten_flips = unwritten_flips + 1 - held
let keep_q = v(xr15c4.q) - half
let keep_p = v(xr15c4.p) - half
let keep_qb = half - v(xr15c4.qb)
let keep_pb = half - v(xr15c4.pb)
let held = 1
foreach node keep_q keep_p keep_qb keep_pb
  let m = $node
  let at_end = (time ge 23.5n) * (time le 24n) + (time ge 33.5n)
  let held = held * (vecmin(m * at_end + supply * (1 - at_end)) gt 0)
end
if held eq 0
  echo "cellwrite: xr15c4 was not written and changed"
end
let unwritten_flips = unwritten_flips + 1 - held
let keep_q = half - v(xr15c6.q)
let keep_p = half - v(xr15c6.p)
let keep_qb = v(xr15c6.qb) - half
let keep_pb = v(xr15c6.pb) - half
let held = 1
foreach node keep_q keep_p keep_qb keep_pb
  let m = $node
  let at_end = (time ge 23.5n) * (time le 24n) + (time ge 33.5n)
  let held = held * (vecmin(m * at_end + supply * (1 - at_end)) gt 0)
end
if held eq 0
  echo "cellwrite: xr15c6 was not written and changed"
end
let unwritten_flips = unwritten_flips + 1 - held
let keep_q = v(xr15c8.q) - half
let keep_p = v(xr15c8.p) - half
let keep_qb = half - v(xr15c8.qb)
let keep_pb = half - v(xr15c8.pb)
let held = 1
foreach node keep_q keep_p keep_qb keep_pb
  let m = $node
  let at_end = (time ge 23.5n) * (time le 24n) + (time ge 33.5n)
  let held = held * (vecmin(m * at_end + supply * (1 - at_end)) gt 0)
end
if held eq 0
  echo "cellwrite: xr15c8 was not written and changed"
end
let unwritten_flips = unwritten_flips + 1 - held
let keep_q = half - v(xr15c10.q)
let keep_p = half - v(xr15c10.p)
let keep_qb = v(xr15c10.qb) - half
let keep_pb = v(xr15c10.pb) - half
let held = 1
foreach node keep_q keep_p keep_qb keep_pb
  let m = $node
  let at_end = (time ge 23.5n) * (time le 24n) + (time ge 33.5n)
  let held = held * (vecmin(m * at_end + supply * (1 - at_end)) gt 0)
end
if held eq 0
  echo "cellwrite: xr15c10 was not written and changed"
end
let unwritten_flips = unwritten_flips + 1 - held
let keep_q = v(xr15c12.q) - half
let keep_p = v(xr15c12.p) - half
let keep_qb = half - v(xr15c12.qb)
let keep_pb = half - v(xr15c12.pb)
let held = 1
foreach node keep_q keep_p keep_qb keep_pb
  let m = $node
  let at_end = (time ge 23.5n) * (time le 24n) + (time ge 33.5n)
  let held = held * (vecmin(m * at_end + supply * (1 - at_end)) gt 0)
end
if held eq 0
  echo "cellwrite: xr15c12 was not written and changed"
end
let unwritten_flips = unwritten_flips + 1 - held
let keep_q = half - v(xr15c14.q)
let keep_p = half - v(xr15c14.p)
let keep_qb = v(xr15c14.qb) - half
let keep_pb = v(xr15c14.pb) - half
let held = 1
foreach node keep_q keep_p keep_qb keep_pb
  let m = $node
  let at_end = (time ge 23.5n) * (time le 24n) + (time ge 33.5n)
  let held = held * (vecmin(m * at_end + supply * (1 - at_end)) gt 0)
end
if held eq 0
  echo "cellwrite: xr15c14 was not written and changed"
end
let unwritten_flips = unwritten_flips + 1 - held
let keep_q = v(xr14.q) - half
let keep_p = v(xr14.p) - half
let keep_qb = half - v(xr14.qb)
let keep_pb = half - v(xr14.pb)
let held = 1
foreach node keep_q keep_p keep_qb keep_pb
  let m = $node
  let at_end = (time ge 23.5n) * (time le 24n) + (time ge 33.5n)
  let held = held * (vecmin(m * at_end + supply * (1 - at_end)) gt 0)
end
if held eq 0
  echo "cellwrite: xr14 was not written and changed"
end
let unwritten_flips = unwritten_flips + 1 - held
let keep_q = half - v(xr13.q)
let keep_p = half - v(xr13.p)
let keep_qb = v(xr13.qb) - half
let keep_pb = v(xr13.pb) - half
let held = 1
foreach node keep_q keep_p keep_qb keep_pb
  let m = $node
  let at_end = (time ge 23.5n) * (time le 24n) + (time ge 33.5n)
  let held = held * (vecmin(m * at_end + supply * (1 - at_end)) gt 0)
end
if held eq 0
  echo "cellwrite: xr13 was not written and changed"
end
let unwritten_flips = unwritten_flips + 1 - held

print hold_ok write_ok unwritten_flips
if write_ok eq 2
  let write_cell_ns = slowest * 1e9
  let write_clk_ns = slowest_clk * 1e9
  print write_cell_ns write_clk_ns
else
  echo "cellwrite: $&write_ok of 2 values written, no write time"
end
if margins eq 2
  let release_margin_ns = tightest * 1e9
  print release_margin_ns
else
  echo "cellwrite: the backup flip and the release's end found in $&margins of 2 writes, no release margin"
end
if windows eq 2
  let release_window_ns = shortest * 1e9
  print release_window_ns
else
  echo "cellwrite: the wordline and the release's end found in $&windows of 2 writes, no release window"
end
if released eq 2
  let vsb_mv = lowest * 1000
  let vsb_rise_ns = slowest_vsb * 1e9
  print vsb_mv vsb_rise_ns
else
  echo "cellwrite: the line released in $&released of 2 writes, no level or rise time"
end
.endc
.end
