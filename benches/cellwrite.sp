Lazel one-cell write of the far-end Nwise cell through its column's periphery and assist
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
* to word 31, whose bit 7 is the cell at row 15, column 15.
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
csae sae 0 40f        $ eight sense amplifiers

* COLUMN PERIPHERY OF BIT 7, COLUMNS 14 AND 15
xpre7 bl14 blb14 bl15 blb15 pc_n vdd 0 precharge
xmux7 bl14 blb14 bl15 blb15 rs0_n rs1_n ws0 ws1 dl7 dlb7 wd7 wdb7 vdd 0 column_mux
xwd7 din dinb wen wd7 wdb7 vdd 0 write_driver
xba7 vsb14 vsb15 rel0 rel1 vdd 0 backup_assist
cdl7 dl7 0 5f          $ sense amplifier input
cdlb7 dlb7 0 5f

* COLUMN PERIPHERY OF BITS 0 TO 6, AS LOADS ON THE ENABLES
* Their columns are lumped: 15 fF of wire and 16 access junctions on each bitline, and 42 fF of
* wire and 15 cells' backup nodes and sources on each vsb line (wire per cell from the extracted tile).
xpre0 bl0 blb0 bl1 blb1 pc_n vdd 0 precharge
xmux0 bl0 blb0 bl1 blb1 rs0_n rs1_n ws0 ws1 dl0 dlb0 wd0 wdb0 vdd 0 column_mux
xwd0 din dinb wen wd0 wdb0 vdd 0 write_driver
xba0 vsb0 vsb1 rel0 rel1 vdd 0 backup_assist
xpre1 bl2 blb2 bl3 blb3 pc_n vdd 0 precharge
xmux1 bl2 blb2 bl3 blb3 rs0_n rs1_n ws0 ws1 dl1 dlb1 wd1 wdb1 vdd 0 column_mux
xwd1 din dinb wen wd1 wdb1 vdd 0 write_driver
xba1 vsb2 vsb3 rel0 rel1 vdd 0 backup_assist
xpre2 bl4 blb4 bl5 blb5 pc_n vdd 0 precharge
xmux2 bl4 blb4 bl5 blb5 rs0_n rs1_n ws0 ws1 dl2 dlb2 wd2 wdb2 vdd 0 column_mux
xwd2 din dinb wen wd2 wdb2 vdd 0 write_driver
xba2 vsb4 vsb5 rel0 rel1 vdd 0 backup_assist
xpre3 bl6 blb6 bl7 blb7 pc_n vdd 0 precharge
xmux3 bl6 blb6 bl7 blb7 rs0_n rs1_n ws0 ws1 dl3 dlb3 wd3 wdb3 vdd 0 column_mux
xwd3 din dinb wen wd3 wdb3 vdd 0 write_driver
xba3 vsb6 vsb7 rel0 rel1 vdd 0 backup_assist
xpre4 bl8 blb8 bl9 blb9 pc_n vdd 0 precharge
xmux4 bl8 blb8 bl9 blb9 rs0_n rs1_n ws0 ws1 dl4 dlb4 wd4 wdb4 vdd 0 column_mux
xwd4 din dinb wen wd4 wdb4 vdd 0 write_driver
xba4 vsb8 vsb9 rel0 rel1 vdd 0 backup_assist
xpre5 bl10 blb10 bl11 blb11 pc_n vdd 0 precharge
xmux5 bl10 blb10 bl11 blb11 rs0_n rs1_n ws0 ws1 dl5 dlb5 wd5 wdb5 vdd 0 column_mux
xwd5 din dinb wen wd5 wdb5 vdd 0 write_driver
xba5 vsb10 vsb11 rel0 rel1 vdd 0 backup_assist
xpre6 bl12 blb12 bl13 blb13 pc_n vdd 0 precharge
xmux6 bl12 blb12 bl13 blb13 rs0_n rs1_n ws0 ws1 dl6 dlb6 wd6 wdb6 vdd 0 column_mux
xwd6 din dinb wen wd6 wdb6 vdd 0 write_driver
xba6 vsb12 vsb13 rel0 rel1 vdd 0 backup_assist
cbl0 bl0 0 30f
cblb0 blb0 0 30f
cvsb0 vsb0 0 65f
cbl1 bl1 0 30f
cblb1 blb1 0 30f
cvsb1 vsb1 0 65f
cbl2 bl2 0 30f
cblb2 blb2 0 30f
cvsb2 vsb2 0 65f
cbl3 bl3 0 30f
cblb3 blb3 0 30f
cvsb3 vsb3 0 65f
cbl4 bl4 0 30f
cblb4 blb4 0 30f
cvsb4 vsb4 0 65f
cbl5 bl5 0 30f
cblb5 blb5 0 30f
cvsb5 vsb5 0 65f
cbl6 bl6 0 30f
cblb6 blb6 0 30f
cvsb6 vsb6 0 65f
cbl7 bl7 0 30f
cblb7 blb7 0 30f
cvsb7 vsb7 0 65f
cbl8 bl8 0 30f
cblb8 blb8 0 30f
cvsb8 vsb8 0 65f
cbl9 bl9 0 30f
cblb9 blb9 0 30f
cvsb9 vsb9 0 65f
cbl10 bl10 0 30f
cblb10 blb10 0 30f
cvsb10 vsb10 0 65f
cbl11 bl11 0 30f
cblb11 blb11 0 30f
cvsb11 vsb11 0 65f
cbl12 bl12 0 30f
cblb12 blb12 0 30f
cvsb12 vsb12 0 65f
cbl13 bl13 0 30f
cblb13 blb13 0 30f
cvsb13 vsb13 0 65f
cbl14 bl14 0 30f
cblb14 blb14 0 30f
cvsb14 vsb14 0 65f
cdl0 dl0 0 5f
cdlb0 dlb0 0 5f
cdl1 dl1 0 5f
cdlb1 dlb1 0 5f
cdl2 dl2 0 5f
cdlb2 dlb2 0 5f
cdl3 dl3 0 5f
cdlb3 dlb3 0 5f
cdl4 dl4 0 5f
cdlb4 dlb4 0 5f
cdl5 dl5 0 5f
cdlb5 dlb5 0 5f
cdl6 dl6 0 5f
cdlb6 dlb6 0 5f

* COLUMN 15
* The far-end cell xc and the column's other 15 cells, as transistors on the same bl15, blb15 and
* vsb15 and on their own wordlines. Wire loads are 0.2 fF/um over 16 cells of 3.0 um.
xc bl15 blb15 wl15 vsb15 vdd 0 nwise_cell
xr0 bl15 blb15 wl0 vsb15 vdd 0 nwise_cell
xr1 bl15 blb15 wl1 vsb15 vdd 0 nwise_cell
xr2 bl15 blb15 wl2 vsb15 vdd 0 nwise_cell
xr3 bl15 blb15 wl3 vsb15 vdd 0 nwise_cell
xr4 bl15 blb15 wl4 vsb15 vdd 0 nwise_cell
xr5 bl15 blb15 wl5 vsb15 vdd 0 nwise_cell
xr6 bl15 blb15 wl6 vsb15 vdd 0 nwise_cell
xr7 bl15 blb15 wl7 vsb15 vdd 0 nwise_cell
xr8 bl15 blb15 wl8 vsb15 vdd 0 nwise_cell
xr9 bl15 blb15 wl9 vsb15 vdd 0 nwise_cell
xr10 bl15 blb15 wl10 vsb15 vdd 0 nwise_cell
xr11 bl15 blb15 wl11 vsb15 vdd 0 nwise_cell
xr12 bl15 blb15 wl12 vsb15 vdd 0 nwise_cell
xr13 bl15 blb15 wl13 vsb15 vdd 0 nwise_cell
xr14 bl15 blb15 wl14 vsb15 vdd 0 nwise_cell
cbl15 bl15 0 15f
cblb15 blb15 0 15f
cvsb15 vsb15 0 42f

* WORDLINES
* Row 15 carries 30 fF of wire and the access gates of the row's other 15 cells, about 0.6 fF each.
cwl15 wl15 0 48f
cwl0 wl0 0 30f
cwl1 wl1 0 30f
cwl2 wl2 0 30f
cwl3 wl3 0 30f
cwl4 wl4 0 30f
cwl5 wl5 0 30f
cwl6 wl6 0 30f
cwl7 wl7 0 30f
cwl8 wl8 0 30f
cwl9 wl9 0 30f
cwl10 wl10 0 30f
cwl11 wl11 0 30f
cwl12 wl12 0 30f
cwl13 wl13 0 30f
cwl14 wl14 0 30f

* STATES
* The inputs are set as well, because the operating point fails at ss, -40 C without them.
.nodeset v(clk)=0 v(csq)=0 v(weq)=0 v(weqb)={vdd} v(din)=0 v(dinb)={vdd} v(a0)={vdd} v(a0b)=0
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

save clk wl15 rel1 vsb15 xc.q xc.p xc.qb xc.pb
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
* one into the positive side within the write's cycle, and a missing one reads as -1.
let margin_q = v(xc.q) - half
let margin_p = v(xc.p) - half
let margin_qb = half - v(xc.qb)
let margin_pb = half - v(xc.pb)
let margin_clk = v(clk) - half
let margin_wl = v(wl15) - half
let margin_rise = v(rel1) - half
let margin_fall = half - v(rel1)
let vsb = v(vsb15)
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

  * Level of vsb15 just before the release ends, and its 90% time from the release edge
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

  let written = (wordline_at gt 0) * (clock_at gt 0)
  let last = 0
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
  end
  if written eq 1
    let write_ok = write_ok + 1
    if last - wordline_at gt slowest
      let slowest = last - wordline_at
    end
    if last - clock_at gt slowest_clk
      let slowest_clk = last - clock_at
    end
  end
  let w = w + 1
end

print hold_ok write_ok
if write_ok eq 2
  let write_cell_ns = slowest * 1e9
  let write_clk_ns = slowest_clk * 1e9
  print write_cell_ns write_clk_ns
else
  echo "cellwrite: $&write_ok of 2 values written, no write time"
end
if released eq 2
  let vsb_mv = lowest * 1000
  let vsb_rise_ns = slowest_vsb * 1e9
  print vsb_mv vsb_rise_ns
else
  echo "cellwrite: vsb15 released in $&released of 2 writes, no level or rise time"
end
.endc
.end
