* Corner tile: 4 by 4 Nwise cells inside a ring of inert dummy cells
.include nwise_cell.sp

.subckt nwise_tile bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl0 wl1 wl2 wl3 vdd vss
xr0c0 bl0 blb0 wl0 vdd vss nwise_cell
xr0c1 bl1 blb1 wl0 vdd vss nwise_cell
xr0c2 bl2 blb2 wl0 vdd vss nwise_cell
xr0c3 bl3 blb3 wl0 vdd vss nwise_cell
xr1c0 bl0 blb0 wl1 vdd vss nwise_cell
xr1c1 bl1 blb1 wl1 vdd vss nwise_cell
xr1c2 bl2 blb2 wl1 vdd vss nwise_cell
xr1c3 bl3 blb3 wl1 vdd vss nwise_cell
xr2c0 bl0 blb0 wl2 vdd vss nwise_cell
xr2c1 bl1 blb1 wl2 vdd vss nwise_cell
xr2c2 bl2 blb2 wl2 vdd vss nwise_cell
xr2c3 bl3 blb3 wl2 vdd vss nwise_cell
xr3c0 bl0 blb0 wl3 vdd vss nwise_cell
xr3c1 bl1 blb1 wl3 vdd vss nwise_cell
xr3c2 bl2 blb2 wl3 vdd vss nwise_cell
xr3c3 bl3 blb3 wl3 vdd vss nwise_cell

* DUMMY RING
* Dummies keep the edge cells' surroundings regular. Each is held in state 1 through its own access
* devices (wordline high, BL at vdd, BLB at vss), because an unwritten cell can sit with Q and QB low
* and P and PB high and draw a crowbar current through P4 and N5.
xdb0 vdd vss vdd vdd vss nwise_cell
xdt0 vdd vss vdd vdd vss nwise_cell
xdb1 vdd vss vdd vdd vss nwise_cell
xdt1 vdd vss vdd vdd vss nwise_cell
xdb2 vdd vss vdd vdd vss nwise_cell
xdt2 vdd vss vdd vdd vss nwise_cell
xdb3 vdd vss vdd vdd vss nwise_cell
xdt3 vdd vss vdd vdd vss nwise_cell
xdb4 vdd vss vdd vdd vss nwise_cell
xdt4 vdd vss vdd vdd vss nwise_cell
xdb5 vdd vss vdd vdd vss nwise_cell
xdt5 vdd vss vdd vdd vss nwise_cell
xdl1 vdd vss vdd vdd vss nwise_cell
xdr1 vdd vss vdd vdd vss nwise_cell
xdl2 vdd vss vdd vdd vss nwise_cell
xdr2 vdd vss vdd vdd vss nwise_cell
xdl3 vdd vss vdd vdd vss nwise_cell
xdr3 vdd vss vdd vdd vss nwise_cell
xdl4 vdd vss vdd vdd vss nwise_cell
xdr4 vdd vss vdd vdd vss nwise_cell

* WIRE ESTIMATES, 4.0 UM BY 3.0 UM PITCH AT 0.2 FF/UM
cwl0 wl0 vss 3.2f
cwl1 wl1 vss 3.2f
cwl2 wl2 vss 3.2f
cwl3 wl3 vss 3.2f
cbl0 bl0 vss 2.4f
cblb0 blb0 vss 2.4f
cbl1 bl1 vss 2.4f
cblb1 blb1 vss 2.4f
cbl2 bl2 vss 2.4f
cblb2 blb2 vss 2.4f
cbl3 bl3 vss 2.4f
cblb3 blb3 vss 2.4f
.ends
