* 4 by 4 Nwise cells with estimated wire loads
.include nwise_cell.sp

.subckt nwise_quad bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vsb0_0 vsb1_0 vsb0_1 vsb1_1 vsb0_2 vsb1_2 vsb0_3 vsb1_3 wl0 wl1 wl2 wl3 vdd vss
xr0c0 bl0 blb0 wl0 vsb0_0 vdd vss nwise_cell
xr0c1 bl1 blb1 wl0 vsb1_0 vdd vss nwise_cell
xr0c2 bl2 blb2 wl0 vsb0_0 vdd vss nwise_cell
xr0c3 bl3 blb3 wl0 vsb1_0 vdd vss nwise_cell
xr1c0 bl0 blb0 wl1 vsb0_1 vdd vss nwise_cell
xr1c1 bl1 blb1 wl1 vsb1_1 vdd vss nwise_cell
xr1c2 bl2 blb2 wl1 vsb0_1 vdd vss nwise_cell
xr1c3 bl3 blb3 wl1 vsb1_1 vdd vss nwise_cell
xr2c0 bl0 blb0 wl2 vsb0_2 vdd vss nwise_cell
xr2c1 bl1 blb1 wl2 vsb1_2 vdd vss nwise_cell
xr2c2 bl2 blb2 wl2 vsb0_2 vdd vss nwise_cell
xr2c3 bl3 blb3 wl2 vsb1_2 vdd vss nwise_cell
xr3c0 bl0 blb0 wl3 vsb0_3 vdd vss nwise_cell
xr3c1 bl1 blb1 wl3 vsb1_3 vdd vss nwise_cell
xr3c2 bl2 blb2 wl3 vsb0_3 vdd vss nwise_cell
xr3c3 bl3 blb3 wl3 vsb1_3 vdd vss nwise_cell

* WIRE ESTIMATES
* Four cells' share of the wire on each line, from the extracted corner tile: 3.05 fF of wordline, 1.0 fF
* of bitline and 3.84 fF of each row line a cell, risers included.
cwl0 wl0 vss 12.2f
cwl1 wl1 vss 12.2f
cwl2 wl2 vss 12.2f
cwl3 wl3 vss 12.2f
cbl0 bl0 vss 4.0f
cblb0 blb0 vss 4.0f
cbl1 bl1 vss 4.0f
cblb1 blb1 vss 4.0f
cbl2 bl2 vss 4.0f
cblb2 blb2 vss 4.0f
cbl3 bl3 vss 4.0f
cblb3 blb3 vss 4.0f
cvsb0_0 vsb0_0 vss 15.4f
cvsb1_0 vsb1_0 vss 15.4f
cvsb0_1 vsb0_1 vss 15.4f
cvsb1_1 vsb1_1 vss 15.4f
cvsb0_2 vsb0_2 vss 15.4f
cvsb1_2 vsb1_2 vss 15.4f
cvsb0_3 vsb0_3 vss 15.4f
cvsb1_3 vsb1_3 vss 15.4f
.ends
