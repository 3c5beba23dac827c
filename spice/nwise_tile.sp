* Corner tile: 4 by 4 Nwise cells inside a ring of dummy cells, the drawn block
.include nwise_cell.sp

.subckt nwise_tile bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vsb0 vsb1 vsb2 vsb3 wl0 wl1 wl2 wl3 vdd vss
xr0c0 bl0 blb0 wl0 vsb0 vdd vss nwise_cell
xr0c1 bl1 blb1 wl0 vsb1 vdd vss nwise_cell
xr0c2 bl2 blb2 wl0 vsb2 vdd vss nwise_cell
xr0c3 bl3 blb3 wl0 vsb3 vdd vss nwise_cell
xr1c0 bl0 blb0 wl1 vsb0 vdd vss nwise_cell
xr1c1 bl1 blb1 wl1 vsb1 vdd vss nwise_cell
xr1c2 bl2 blb2 wl1 vsb2 vdd vss nwise_cell
xr1c3 bl3 blb3 wl1 vsb3 vdd vss nwise_cell
xr2c0 bl0 blb0 wl2 vsb0 vdd vss nwise_cell
xr2c1 bl1 blb1 wl2 vsb1 vdd vss nwise_cell
xr2c2 bl2 blb2 wl2 vsb2 vdd vss nwise_cell
xr2c3 bl3 blb3 wl2 vsb3 vdd vss nwise_cell
xr3c0 bl0 blb0 wl3 vsb0 vdd vss nwise_cell
xr3c1 bl1 blb1 wl3 vsb1 vdd vss nwise_cell
xr3c2 bl2 blb2 wl3 vsb2 vdd vss nwise_cell
xr3c3 bl3 blb3 wl3 vsb3 vdd vss nwise_cell

* DUMMY RING
* Each dummy is held in state 0 through its own access devices (wordline high, BL at vss, BLB at vdd),
* because an unwritten cell can settle with Q and QB low and P and PB high and draw crowbar current
* through P4 and N5. State 0 keeps P low, so a dummy in a tile column draws nothing from its released
* vsb line. Dummy columns tie their own vsb to vss; the tile columns' lines run on through the dummy rows.
xdb0 vss vdd vdd vss vdd vss nwise_cell
xdt0 vss vdd vdd vss vdd vss nwise_cell
xdb1 vss vdd vdd vsb0 vdd vss nwise_cell
xdt1 vss vdd vdd vsb0 vdd vss nwise_cell
xdb2 vss vdd vdd vsb1 vdd vss nwise_cell
xdt2 vss vdd vdd vsb1 vdd vss nwise_cell
xdb3 vss vdd vdd vsb2 vdd vss nwise_cell
xdt3 vss vdd vdd vsb2 vdd vss nwise_cell
xdb4 vss vdd vdd vsb3 vdd vss nwise_cell
xdt4 vss vdd vdd vsb3 vdd vss nwise_cell
xdb5 vss vdd vdd vss vdd vss nwise_cell
xdt5 vss vdd vdd vss vdd vss nwise_cell
xdl1 vss vdd vdd vss vdd vss nwise_cell
xdr1 vss vdd vdd vss vdd vss nwise_cell
xdl2 vss vdd vdd vss vdd vss nwise_cell
xdr2 vss vdd vdd vss vdd vss nwise_cell
xdl3 vss vdd vdd vss vdd vss nwise_cell
xdr3 vss vdd vdd vss vdd vss nwise_cell
xdl4 vss vdd vdd vss vdd vss nwise_cell
xdr4 vss vdd vdd vss vdd vss nwise_cell
.ends
