Lazel write driver and column mux pulling the far end of a loaded bitline, write 0 then write 1
.include ../spice/nwise_cell.sp
.include ../spice/precharge.sp
.include ../spice/column_mux.sp
.include ../spice/write_driver.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param data=0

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
* Precharge turns off at 0.5 ns, and the wordline of row 15, the write enable and the column select rise
* together at 1.5 ns. The data are steady from the start. The wordline must not lead, because the cell's
* read then discharges the other line of the pair within about 0.5 ns, while in the macro the write enable
* comes first.
vpc pc_s 0 pwl(0 0 0.5n 0 0.55n {vdd})
ven en_s 0 pwl(0 0 1.5n 0 1.55n {vdd})
vdin din_s 0 {data*vdd}
vdinb dinb_s 0 {(1-data)*vdd}
vhigh high_s 0 {vdd}
vlow low_s 0 0
xbpc pc_n pc_s vdd 0 sg13g2_buf_2
xbwl wl15 en_s vdd 0 sg13g2_buf_2
xbidle idle low_s vdd 0 sg13g2_buf_2
xbwen wen en_s vdd 0 sg13g2_buf_2
xbws0 ws0 low_s vdd 0 sg13g2_buf_2
xbws1 ws1 en_s vdd 0 sg13g2_buf_2
xbrs0 rs0_n high_s vdd 0 sg13g2_buf_2
xbrs1 rs1_n high_s vdd 0 sg13g2_buf_2
xbdin din din_s vdd 0 sg13g2_buf_2
xbdinb dinb dinb_s vdd 0 sg13g2_buf_2

* CONTROL LINES
* Each line's wire and gates in the other seven slices of the macro, lumped.
cw_pc_n pc_n 0 26f
cw_wen wen 0 26f
cw_ws0 ws0 0 26f
cw_ws1 ws1 0 26f
cw_rs0_n rs0_n 0 26f
cw_rs1_n rs1_n 0 26f
cwl15 wl15 0 49f

* COLUMN PERIPHERY
xpre bl0 blb0 bl1 blb1 pc_n vdd 0 precharge
xmux bl0 blb0 bl1 blb1 rs0_n rs1_n ws0 ws1 dl dlb wd wdb vdd 0 column_mux
xwd din dinb wen wd wdb dl dlb vdd 0 write_driver
cdl dl 0 5f          $ sense amplifier input
cdlb dlb 0 5f

* BITLINES
* Column 1, the odd column as the far-end column 15 is, holds the cells. Column 0 is not selected and
* gets its wire and junctions only.
xcol bl1 blb1 bl1f blb1f idle wl15 vdd 0 bitline_column
cbl0 bl0 0 30f
cblb0 blb0 0 30f

* STATES
* Row 15 stores the opposite of the data written, the other rows alternate.
.ic v(xcol.xr0.q)={vdd} v(xcol.xr0.p)={vdd} v(xcol.xr0.qb)=0 v(xcol.xr0.pb)=0
.ic v(xcol.xr1.q)=0 v(xcol.xr1.p)=0 v(xcol.xr1.qb)={vdd} v(xcol.xr1.pb)={vdd}
.ic v(xcol.xr2.q)={vdd} v(xcol.xr2.p)={vdd} v(xcol.xr2.qb)=0 v(xcol.xr2.pb)=0
.ic v(xcol.xr3.q)=0 v(xcol.xr3.p)=0 v(xcol.xr3.qb)={vdd} v(xcol.xr3.pb)={vdd}
.ic v(xcol.xr4.q)={vdd} v(xcol.xr4.p)={vdd} v(xcol.xr4.qb)=0 v(xcol.xr4.pb)=0
.ic v(xcol.xr5.q)=0 v(xcol.xr5.p)=0 v(xcol.xr5.qb)={vdd} v(xcol.xr5.pb)={vdd}
.ic v(xcol.xr6.q)={vdd} v(xcol.xr6.p)={vdd} v(xcol.xr6.qb)=0 v(xcol.xr6.pb)=0
.ic v(xcol.xr7.q)=0 v(xcol.xr7.p)=0 v(xcol.xr7.qb)={vdd} v(xcol.xr7.pb)={vdd}
.ic v(xcol.xr8.q)={vdd} v(xcol.xr8.p)={vdd} v(xcol.xr8.qb)=0 v(xcol.xr8.pb)=0
.ic v(xcol.xr9.q)=0 v(xcol.xr9.p)=0 v(xcol.xr9.qb)={vdd} v(xcol.xr9.pb)={vdd}
.ic v(xcol.xr10.q)={vdd} v(xcol.xr10.p)={vdd} v(xcol.xr10.qb)=0 v(xcol.xr10.pb)=0
.ic v(xcol.xr11.q)=0 v(xcol.xr11.p)=0 v(xcol.xr11.qb)={vdd} v(xcol.xr11.pb)={vdd}
.ic v(xcol.xr12.q)={vdd} v(xcol.xr12.p)={vdd} v(xcol.xr12.qb)=0 v(xcol.xr12.pb)=0
.ic v(xcol.xr13.q)=0 v(xcol.xr13.p)=0 v(xcol.xr13.qb)={vdd} v(xcol.xr13.pb)={vdd}
.ic v(xcol.xr14.q)={vdd} v(xcol.xr14.p)={vdd} v(xcol.xr14.qb)=0 v(xcol.xr14.pb)=0
.ic v(xcol.xr15.q)={(1-data)*vdd} v(xcol.xr15.p)={(1-data)*vdd} v(xcol.xr15.qb)={data*vdd} v(xcol.xr15.pb)={data*vdd}

.control
save v(vdd) v(wen) v(ws1) v(bl1f) v(blb1f)

* WRITE 0
* The write starts at the later of wen and ws1 at 50% and ends when the far end of the line pulled
* falls through 10% of vdd. The other line must still be above 10% of vdd then, or the wrong line
* was pulled. The cell's read current discharges it meanwhile, by about 0.35 V at ss.
tran 10p 4n
let half = v(vdd)[0] / 2
let floor = v(vdd)[0] / 10
meas tran wen0 when v(wen)=$&half rise=1
meas tran ws10 when v(ws1)=$&half rise=1
meas tran far0 when v(bl1f)=$&floor fall=1
meas tran held0 find v(blb1f) at=$&far0
let pull_bl_ns = 1e9 * (far0 - max(wen0, ws10))
let held_bl_mv = 1000 * held0
set pull_bl = "$&pull_bl_ns"
set held_bl = "$&held_bl_mv"

* WRITE 1
alterparam data=1
reset
tran 10p 4n
let half = v(vdd)[0] / 2
let floor = v(vdd)[0] / 10
meas tran wen1 when v(wen)=$&half rise=1
meas tran ws11 when v(ws1)=$&half rise=1
meas tran far1 when v(blb1f)=$&floor fall=1
meas tran held1 find v(bl1f) at=$&far1
let pull_blb_ns = 1e9 * (far1 - max(wen1, ws11))
let held_blb_mv = 1000 * held1

* Figures of the first write are carried across the reset as variables.
let pull_bl_ns = $pull_bl
let held_bl_mv = $held_bl
let held_mv = min(held_bl_mv, held_blb_mv)
print held_mv
if held_mv gt 1000 * floor
  let pull_ns = max(pull_bl_ns, pull_blb_ns)
  print pull_bl_ns pull_blb_ns pull_ns
else
  echo "bitline_pull: the line that should hold reached 10% of vdd first, no pull time"
end
.endc
.end
