Lazel precharge restoring a fully written bitline pair, bl low then blb low
.include ../spice/nwise_cell.sp
.include ../spice/precharge.sp
.include ../spice/column_mux.sp
.include ../spice/write_driver.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param swap=0

vdd vdd 0 {vdd}

* BITLINE PAIR OF ONE COLUMN
* Sixteen cells, lumped a quad to a node, with the far quad (rows 12 to 15) at the far end. Each quad
* carries 4 fF of wire and 10 ohm: Metal2 0.20 um wide over a 4.87 um cell at 0.103 ohm/sq, the
* high-resistance corner of the kit's extraction rules. Every backup source line is held at vss.
.subckt bitline_column bl blb blf blbf wl wl15 vdd vss
rl0 bl l0 10
rl1 l0 l1 10
rl2 l1 l2 10
rl3 l2 blf 10
rr0 blb r0 10
rr1 r0 r1 10
rr2 r1 r2 10
rr3 r2 blbf 10
cl0 l0 vss 4f
cr0 r0 vss 4f
cl1 l1 vss 4f
cr1 r1 vss 4f
cl2 l2 vss 4f
cr2 r2 vss 4f
cl3 blf vss 4f
cr3 blbf vss 4f
xr0 l0 r0 wl vss vdd vss nwise_cell
xr1 l0 r0 wl vss vdd vss nwise_cell
xr2 l0 r0 wl vss vdd vss nwise_cell
xr3 l0 r0 wl vss vdd vss nwise_cell
xr4 l1 r1 wl vss vdd vss nwise_cell
xr5 l1 r1 wl vss vdd vss nwise_cell
xr6 l1 r1 wl vss vdd vss nwise_cell
xr7 l1 r1 wl vss vdd vss nwise_cell
xr8 l2 r2 wl vss vdd vss nwise_cell
xr9 l2 r2 wl vss vdd vss nwise_cell
xr10 l2 r2 wl vss vdd vss nwise_cell
xr11 l2 r2 wl vss vdd vss nwise_cell
xr12 blf blbf wl vss vdd vss nwise_cell
xr13 blf blbf wl vss vdd vss nwise_cell
xr14 blf blbf wl vss vdd vss nwise_cell
xr15 blf blbf wl15 vss vdd vss nwise_cell
.ends

* CONTROLS, EACH THROUGH A KIT BUFFER
* Precharge is off from the start and pc_n falls at 0.5 ns. No wordline, column select or write enable
* is raised.
vpc pc_s 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
vhigh high_s 0 {vdd}
vlow low_s 0 0
xbpc pc_n pc_s vdd 0 sg13g2_buf_2
xbidle idle low_s vdd 0 sg13g2_buf_2
xbwen wen low_s vdd 0 sg13g2_buf_2
xbws0 ws0 low_s vdd 0 sg13g2_buf_2
xbws1 ws1 low_s vdd 0 sg13g2_buf_2
xbrs0 rs0_n high_s vdd 0 sg13g2_buf_2
xbrs1 rs1_n high_s vdd 0 sg13g2_buf_2
xbdin din low_s vdd 0 sg13g2_buf_2
xbdinb dinb high_s vdd 0 sg13g2_buf_2

* CONTROL LINES
* Each line's wire and gates in the other seven slices of the macro, lumped.
cw_pc_n pc_n 0 26f
cw_wen wen 0 26f
cw_ws0 ws0 0 26f
cw_ws1 ws1 0 26f
cw_rs0_n rs0_n 0 26f
cw_rs1_n rs1_n 0 26f

* COLUMN PERIPHERY
* The mux and write driver are off and stay on the lines as junction load.
xpre bl0 blb0 bl1 blb1 pc_n vdd 0 precharge
xmux bl0 blb0 bl1 blb1 rs0_n rs1_n ws0 ws1 dl dlb wd wdb vdd 0 column_mux
xwd din dinb wen wd wdb dl dlb vdd 0 write_driver
cdl dl 0 5f          $ sense amplifier input
cdlb dlb 0 5f

* BITLINES
xcol0 bl0 blb0 bl0f blb0f idle idle vdd 0 bitline_column
xcol1 bl1 blb1 bl1f blb1f idle idle vdd 0 bitline_column

* STATES
* Column 0 starts from a full swing, set on every node of its lines, and column 1 at vdd. The swing is
* set rather than written so that the row judges the precharge alone, whatever the write path leaves.
.ic v(bl0)={swap*vdd} v(xcol0.l0)={swap*vdd} v(xcol0.l1)={swap*vdd} v(xcol0.l2)={swap*vdd} v(bl0f)={swap*vdd}
.ic v(blb0)={(1-swap)*vdd} v(xcol0.r0)={(1-swap)*vdd} v(xcol0.r1)={(1-swap)*vdd} v(xcol0.r2)={(1-swap)*vdd} v(blb0f)={(1-swap)*vdd}
.ic v(bl1)={vdd} v(xcol1.l0)={vdd} v(xcol1.l1)={vdd} v(xcol1.l2)={vdd} v(bl1f)={vdd}
.ic v(blb1)={vdd} v(xcol1.r0)={vdd} v(xcol1.r1)={vdd} v(xcol1.r2)={vdd} v(blb1f)={vdd}
.ic v(dl)={vdd} v(dlb)={vdd}
.ic v(xcol0.xr0.q)={vdd} v(xcol0.xr0.p)={vdd} v(xcol0.xr0.qb)=0 v(xcol0.xr0.pb)=0
.ic v(xcol0.xr1.q)=0 v(xcol0.xr1.p)=0 v(xcol0.xr1.qb)={vdd} v(xcol0.xr1.pb)={vdd}
.ic v(xcol0.xr2.q)={vdd} v(xcol0.xr2.p)={vdd} v(xcol0.xr2.qb)=0 v(xcol0.xr2.pb)=0
.ic v(xcol0.xr3.q)=0 v(xcol0.xr3.p)=0 v(xcol0.xr3.qb)={vdd} v(xcol0.xr3.pb)={vdd}
.ic v(xcol0.xr4.q)={vdd} v(xcol0.xr4.p)={vdd} v(xcol0.xr4.qb)=0 v(xcol0.xr4.pb)=0
.ic v(xcol0.xr5.q)=0 v(xcol0.xr5.p)=0 v(xcol0.xr5.qb)={vdd} v(xcol0.xr5.pb)={vdd}
.ic v(xcol0.xr6.q)={vdd} v(xcol0.xr6.p)={vdd} v(xcol0.xr6.qb)=0 v(xcol0.xr6.pb)=0
.ic v(xcol0.xr7.q)=0 v(xcol0.xr7.p)=0 v(xcol0.xr7.qb)={vdd} v(xcol0.xr7.pb)={vdd}
.ic v(xcol0.xr8.q)={vdd} v(xcol0.xr8.p)={vdd} v(xcol0.xr8.qb)=0 v(xcol0.xr8.pb)=0
.ic v(xcol0.xr9.q)=0 v(xcol0.xr9.p)=0 v(xcol0.xr9.qb)={vdd} v(xcol0.xr9.pb)={vdd}
.ic v(xcol0.xr10.q)={vdd} v(xcol0.xr10.p)={vdd} v(xcol0.xr10.qb)=0 v(xcol0.xr10.pb)=0
.ic v(xcol0.xr11.q)=0 v(xcol0.xr11.p)=0 v(xcol0.xr11.qb)={vdd} v(xcol0.xr11.pb)={vdd}
.ic v(xcol0.xr12.q)={vdd} v(xcol0.xr12.p)={vdd} v(xcol0.xr12.qb)=0 v(xcol0.xr12.pb)=0
.ic v(xcol0.xr13.q)=0 v(xcol0.xr13.p)=0 v(xcol0.xr13.qb)={vdd} v(xcol0.xr13.pb)={vdd}
.ic v(xcol0.xr14.q)={vdd} v(xcol0.xr14.p)={vdd} v(xcol0.xr14.qb)=0 v(xcol0.xr14.pb)=0
.ic v(xcol0.xr15.q)=0 v(xcol0.xr15.p)=0 v(xcol0.xr15.qb)={vdd} v(xcol0.xr15.pb)={vdd}
.ic v(xcol1.xr0.q)={vdd} v(xcol1.xr0.p)={vdd} v(xcol1.xr0.qb)=0 v(xcol1.xr0.pb)=0
.ic v(xcol1.xr1.q)=0 v(xcol1.xr1.p)=0 v(xcol1.xr1.qb)={vdd} v(xcol1.xr1.pb)={vdd}
.ic v(xcol1.xr2.q)={vdd} v(xcol1.xr2.p)={vdd} v(xcol1.xr2.qb)=0 v(xcol1.xr2.pb)=0
.ic v(xcol1.xr3.q)=0 v(xcol1.xr3.p)=0 v(xcol1.xr3.qb)={vdd} v(xcol1.xr3.pb)={vdd}
.ic v(xcol1.xr4.q)={vdd} v(xcol1.xr4.p)={vdd} v(xcol1.xr4.qb)=0 v(xcol1.xr4.pb)=0
.ic v(xcol1.xr5.q)=0 v(xcol1.xr5.p)=0 v(xcol1.xr5.qb)={vdd} v(xcol1.xr5.pb)={vdd}
.ic v(xcol1.xr6.q)={vdd} v(xcol1.xr6.p)={vdd} v(xcol1.xr6.qb)=0 v(xcol1.xr6.pb)=0
.ic v(xcol1.xr7.q)=0 v(xcol1.xr7.p)=0 v(xcol1.xr7.qb)={vdd} v(xcol1.xr7.pb)={vdd}
.ic v(xcol1.xr8.q)={vdd} v(xcol1.xr8.p)={vdd} v(xcol1.xr8.qb)=0 v(xcol1.xr8.pb)=0
.ic v(xcol1.xr9.q)=0 v(xcol1.xr9.p)=0 v(xcol1.xr9.qb)={vdd} v(xcol1.xr9.pb)={vdd}
.ic v(xcol1.xr10.q)={vdd} v(xcol1.xr10.p)={vdd} v(xcol1.xr10.qb)=0 v(xcol1.xr10.pb)=0
.ic v(xcol1.xr11.q)=0 v(xcol1.xr11.p)=0 v(xcol1.xr11.qb)={vdd} v(xcol1.xr11.pb)={vdd}
.ic v(xcol1.xr12.q)={vdd} v(xcol1.xr12.p)={vdd} v(xcol1.xr12.qb)=0 v(xcol1.xr12.pb)=0
.ic v(xcol1.xr13.q)=0 v(xcol1.xr13.p)=0 v(xcol1.xr13.qb)={vdd} v(xcol1.xr13.pb)={vdd}
.ic v(xcol1.xr14.q)={vdd} v(xcol1.xr14.p)={vdd} v(xcol1.xr14.qb)=0 v(xcol1.xr14.pb)=0
.ic v(xcol1.xr15.q)=0 v(xcol1.xr15.p)=0 v(xcol1.xr15.qb)={vdd} v(xcol1.xr15.pb)={vdd}

.control
save v(vdd) v(pc_n) v(bl0f) v(blb0f)

* EQUALISE
* equalise_ns runs from pc_n falling through 50% to the last instant at which the far ends of bl0 and
* blb0 come within 1% of vdd of each other or the lower of them rises through 90% of vdd, whichever is
* later. Both conditions must still hold at the end of the run, and the swing must be full (each far end
* within 2% of its rail) as pc_n starts to fall, at 95% of vdd. Its edge couples about 20 mV into both
* lines by its 50% point.

* BL LOW
tran 10p 6.5n
let supply = v(vdd)[0]
let half = supply / 2
let close = 0.01 * supply
let high = 0.9 * supply
let top = 0.95 * supply
let gap = abs(v(bl0f) - v(blb0f))
let lower = v(bl0f) - (v(bl0f) - v(blb0f)) * (v(bl0f) gt v(blb0f))
meas tran pc_bl when v(pc_n)=$&half fall=1
meas tran edge_bl when v(pc_n)=$&top fall=1
meas tran bl_bl find v(bl0f) at=$&edge_bl
meas tran blb_bl find v(blb0f) at=$&edge_bl
meas tran gap_bl when gap=$&close fall=last
meas tran high_bl when lower=$&high rise=last
let n = length(time)
let settled_bl = (gap[n-1] lt close) * (lower[n-1] gt high)
let swing_bl = (abs(bl_bl) lt 0.02 * supply) * (abs(blb_bl - supply) lt 0.02 * supply)
let equalise_bl_ns = 1e9 * (max(gap_bl, high_bl) - pc_bl)
set equalise_bl = "$&equalise_bl_ns"
set ok_bl = "$&settled_bl"
set swing_bl = "$&swing_bl"

* BLB LOW
alterparam swap=1
reset
tran 10p 6.5n
let supply = v(vdd)[0]
let half = supply / 2
let close = 0.01 * supply
let high = 0.9 * supply
let top = 0.95 * supply
let gap = abs(v(bl0f) - v(blb0f))
let lower = v(bl0f) - (v(bl0f) - v(blb0f)) * (v(bl0f) gt v(blb0f))
meas tran pc_blb when v(pc_n)=$&half fall=1
meas tran edge_blb when v(pc_n)=$&top fall=1
meas tran bl_blb find v(bl0f) at=$&edge_blb
meas tran blb_blb find v(blb0f) at=$&edge_blb
meas tran gap_blb when gap=$&close fall=last
meas tran high_blb when lower=$&high rise=last
let n = length(time)
let settled_blb = (gap[n-1] lt close) * (lower[n-1] gt high)
let swing_blb = (abs(bl_blb - supply) lt 0.02 * supply) * (abs(blb_blb) lt 0.02 * supply)
let equalise_blb_ns = 1e9 * (max(gap_blb, high_blb) - pc_blb)

* Figures of the first start are carried across the reset as variables.
let equalise_bl_ns = $equalise_bl
let settled_bl = $ok_bl
let swing_bl = $swing_bl
let swing_ok = swing_bl * swing_blb
let settled_ok = settled_bl * settled_blb
print swing_ok settled_ok
if swing_ok * settled_ok
  let equalise_ns = max(equalise_bl_ns, equalise_blb_ns)
  print equalise_bl_ns equalise_blb_ns equalise_ns
else
  echo "precharge_eq: a start was not a full swing or its pair had not settled by the end, no equalise time"
end
.endc
.end
