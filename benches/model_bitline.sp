Lazel bitline capacitance of the far-end column, seen from the sense amplifier input
.include ../spice/nwise_cell.sp
.include ../spice/precharge.sp
.include ../spice/column_mux.sp
.include ../spice/write_driver.sp
.include ../spice/backup_assist.sp
.include ../spice/sense_amp.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* CONTROLS AS IN A READ OF COLUMN 15
vhigh high_s 0 {vdd}
vlow low_s 0 0
xbpc pc_n high_s vdrv 0 sg13g2_buf_2
xbrs0 rs0_n high_s vdrv 0 sg13g2_buf_2
xbrs1 rs1_n low_s vdrv 0 sg13g2_buf_2
xbws ws low_s vdrv 0 sg13g2_buf_2
xbwl wl low_s vdrv 0 sg13g2_buf_2
xbrel rel low_s vdrv 0 sg13g2_buf_2
xbsae sae low_s vdrv 0 sg13g2_buf_2
xbwen wen low_s vdrv 0 sg13g2_buf_2

* COLUMN PERIPHERY OF BIT 7
xpre7 bl14 blb14 bl15 blb15 pc_n vdd 0 precharge
xmux7 bl14 blb14 bl15 blb15 rs0_n rs1_n ws ws dl7 dlb7 wd7 wdb7 vdd 0 column_mux
xwd7 low_s high_s wen wd7 wdb7 dl7 dlb7 vdd 0 write_driver
xsa7 dl7 dlb7 sae so7 sob7 vdd 0 sense_amp
cbl14 bl14 0 30f
cblb14 blb14 0 30f

* COLUMN 15
* The column's 16 cells hold alternate data with their wordlines low, each on its own row's odd line,
* and the wire load is the estimate of the array benches.
xc bl15 blb15 wl vsb1_15 vdd 0 nwise_cell
xr0 bl15 blb15 wl vsb1_0 vdd 0 nwise_cell
xr1 bl15 blb15 wl vsb1_1 vdd 0 nwise_cell
xr2 bl15 blb15 wl vsb1_2 vdd 0 nwise_cell
xr3 bl15 blb15 wl vsb1_3 vdd 0 nwise_cell
xr4 bl15 blb15 wl vsb1_4 vdd 0 nwise_cell
xr5 bl15 blb15 wl vsb1_5 vdd 0 nwise_cell
xr6 bl15 blb15 wl vsb1_6 vdd 0 nwise_cell
xr7 bl15 blb15 wl vsb1_7 vdd 0 nwise_cell
xr8 bl15 blb15 wl vsb1_8 vdd 0 nwise_cell
xr9 bl15 blb15 wl vsb1_9 vdd 0 nwise_cell
xr10 bl15 blb15 wl vsb1_10 vdd 0 nwise_cell
xr11 bl15 blb15 wl vsb1_11 vdd 0 nwise_cell
xr12 bl15 blb15 wl vsb1_12 vdd 0 nwise_cell
xr13 bl15 blb15 wl vsb1_13 vdd 0 nwise_cell
xr14 bl15 blb15 wl vsb1_14 vdd 0 nwise_cell
cbl15 bl15 0 15f
cblb15 blb15 0 15f

* BACKUP ASSISTS AND ROW LINES
* One assist a row, all on the one low wordline net. Each line carries 61.5 fF of wire and
* risers and about 4 fF for each of its cells that is not a transistor here (the drawn tile's extraction).
xba0 vsb0_0 vsb1_0 wl rel rel vdd 0 backup_assist
xba1 vsb0_1 vsb1_1 wl rel rel vdd 0 backup_assist
xba2 vsb0_2 vsb1_2 wl rel rel vdd 0 backup_assist
xba3 vsb0_3 vsb1_3 wl rel rel vdd 0 backup_assist
xba4 vsb0_4 vsb1_4 wl rel rel vdd 0 backup_assist
xba5 vsb0_5 vsb1_5 wl rel rel vdd 0 backup_assist
xba6 vsb0_6 vsb1_6 wl rel rel vdd 0 backup_assist
xba7 vsb0_7 vsb1_7 wl rel rel vdd 0 backup_assist
xba8 vsb0_8 vsb1_8 wl rel rel vdd 0 backup_assist
xba9 vsb0_9 vsb1_9 wl rel rel vdd 0 backup_assist
xba10 vsb0_10 vsb1_10 wl rel rel vdd 0 backup_assist
xba11 vsb0_11 vsb1_11 wl rel rel vdd 0 backup_assist
xba12 vsb0_12 vsb1_12 wl rel rel vdd 0 backup_assist
xba13 vsb0_13 vsb1_13 wl rel rel vdd 0 backup_assist
xba14 vsb0_14 vsb1_14 wl rel rel vdd 0 backup_assist
xba15 vsb0_15 vsb1_15 wl rel rel vdd 0 backup_assist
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

* TEST CURRENT
* A 20 uA sink, near the cell's read current, is switched onto bl15 at 1 ns. The capacitance is the
* current over the slope of dl7 between 50 and 150 mV below vdd, past the mux's first lag.
isink bl15 0 pulse(0 20u 1n 10p 10p 20n 40n)

* STATES
.ic v(bl15)={vdd} v(blb15)={vdd} v(dl7)={vdd} v(dlb7)={vdd}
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

.save v(bl15) v(dl7)
.tran 10p 6n

.meas tran first when v(dl7)='vdd-0.05' fall=1 td=1n
.meas tran second when v(dl7)='vdd-0.15' fall=1 td=1n
.meas tran c_bl_ff param='1e15*20e-6*(second-first)/0.1'
.end
