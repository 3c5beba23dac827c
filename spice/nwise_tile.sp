* Corner tile: 4 by 4 Nwise cells inside a ring of dummy cells, the drawn block
.include nwise_cell.sp

* Each cell is written as its two half-cells so that its storage nets are the tile's own nets, named as the
* layout labels them (xr3c3_q), and a bench reaches them by one name in the schematic and the extraction.
.subckt nwise_tile bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vsb0_0 vsb1_0 vsb0_1 vsb1_1 vsb0_2 vsb1_2 vsb0_3 vsb1_3 wl0 wl1 wl2 wl3 vdd vss
xr0c0a xr0c0_q xr0c0_p xr0c0_qb xr0c0_pb bl0 wl0 vsb0_0 vdd vss nwise_half
xr0c0b xr0c0_qb xr0c0_pb xr0c0_q xr0c0_p blb0 wl0 vsb0_0 vdd vss nwise_half
xr0c1a xr0c1_q xr0c1_p xr0c1_qb xr0c1_pb bl1 wl0 vsb1_0 vdd vss nwise_half
xr0c1b xr0c1_qb xr0c1_pb xr0c1_q xr0c1_p blb1 wl0 vsb1_0 vdd vss nwise_half
xr0c2a xr0c2_q xr0c2_p xr0c2_qb xr0c2_pb bl2 wl0 vsb0_0 vdd vss nwise_half
xr0c2b xr0c2_qb xr0c2_pb xr0c2_q xr0c2_p blb2 wl0 vsb0_0 vdd vss nwise_half
xr0c3a xr0c3_q xr0c3_p xr0c3_qb xr0c3_pb bl3 wl0 vsb1_0 vdd vss nwise_half
xr0c3b xr0c3_qb xr0c3_pb xr0c3_q xr0c3_p blb3 wl0 vsb1_0 vdd vss nwise_half
xr1c0a xr1c0_q xr1c0_p xr1c0_qb xr1c0_pb bl0 wl1 vsb0_1 vdd vss nwise_half
xr1c0b xr1c0_qb xr1c0_pb xr1c0_q xr1c0_p blb0 wl1 vsb0_1 vdd vss nwise_half
xr1c1a xr1c1_q xr1c1_p xr1c1_qb xr1c1_pb bl1 wl1 vsb1_1 vdd vss nwise_half
xr1c1b xr1c1_qb xr1c1_pb xr1c1_q xr1c1_p blb1 wl1 vsb1_1 vdd vss nwise_half
xr1c2a xr1c2_q xr1c2_p xr1c2_qb xr1c2_pb bl2 wl1 vsb0_1 vdd vss nwise_half
xr1c2b xr1c2_qb xr1c2_pb xr1c2_q xr1c2_p blb2 wl1 vsb0_1 vdd vss nwise_half
xr1c3a xr1c3_q xr1c3_p xr1c3_qb xr1c3_pb bl3 wl1 vsb1_1 vdd vss nwise_half
xr1c3b xr1c3_qb xr1c3_pb xr1c3_q xr1c3_p blb3 wl1 vsb1_1 vdd vss nwise_half
xr2c0a xr2c0_q xr2c0_p xr2c0_qb xr2c0_pb bl0 wl2 vsb0_2 vdd vss nwise_half
xr2c0b xr2c0_qb xr2c0_pb xr2c0_q xr2c0_p blb0 wl2 vsb0_2 vdd vss nwise_half
xr2c1a xr2c1_q xr2c1_p xr2c1_qb xr2c1_pb bl1 wl2 vsb1_2 vdd vss nwise_half
xr2c1b xr2c1_qb xr2c1_pb xr2c1_q xr2c1_p blb1 wl2 vsb1_2 vdd vss nwise_half
xr2c2a xr2c2_q xr2c2_p xr2c2_qb xr2c2_pb bl2 wl2 vsb0_2 vdd vss nwise_half
xr2c2b xr2c2_qb xr2c2_pb xr2c2_q xr2c2_p blb2 wl2 vsb0_2 vdd vss nwise_half
xr2c3a xr2c3_q xr2c3_p xr2c3_qb xr2c3_pb bl3 wl2 vsb1_2 vdd vss nwise_half
xr2c3b xr2c3_qb xr2c3_pb xr2c3_q xr2c3_p blb3 wl2 vsb1_2 vdd vss nwise_half
xr3c0a xr3c0_q xr3c0_p xr3c0_qb xr3c0_pb bl0 wl3 vsb0_3 vdd vss nwise_half
xr3c0b xr3c0_qb xr3c0_pb xr3c0_q xr3c0_p blb0 wl3 vsb0_3 vdd vss nwise_half
xr3c1a xr3c1_q xr3c1_p xr3c1_qb xr3c1_pb bl1 wl3 vsb1_3 vdd vss nwise_half
xr3c1b xr3c1_qb xr3c1_pb xr3c1_q xr3c1_p blb1 wl3 vsb1_3 vdd vss nwise_half
xr3c2a xr3c2_q xr3c2_p xr3c2_qb xr3c2_pb bl2 wl3 vsb0_3 vdd vss nwise_half
xr3c2b xr3c2_qb xr3c2_pb xr3c2_q xr3c2_p blb2 wl3 vsb0_3 vdd vss nwise_half
xr3c3a xr3c3_q xr3c3_p xr3c3_qb xr3c3_pb bl3 wl3 vsb1_3 vdd vss nwise_half
xr3c3b xr3c3_qb xr3c3_pb xr3c3_q xr3c3_p blb3 wl3 vsb1_3 vdd vss nwise_half

* DUMMY RING
* Each dummy is an Nwise cell with its wordline at vss, Q tied to vss and P tied to its own vsb, which is
* vss, so it holds 0 (QB and PB high) whatever the power-up state and draws nothing through its backup
* pair. The dummies in the tile's columns share their bit line contacts with the real cells next to them,
* so their access devices sit on bl and blb. The tile rows' vsb lines pass the dummy columns to the ports.
xdb0a vss vss xdb0_qb xdb0_pb vss vss vss vdd vss nwise_half
xdb0b xdb0_qb xdb0_pb vss vss vdd vss vss vdd vss nwise_half
xdt0a vss vss xdt0_qb xdt0_pb vss vss vss vdd vss nwise_half
xdt0b xdt0_qb xdt0_pb vss vss vdd vss vss vdd vss nwise_half
xdb1a vss vss xdb1_qb xdb1_pb bl0 vss vss vdd vss nwise_half
xdb1b xdb1_qb xdb1_pb vss vss blb0 vss vss vdd vss nwise_half
xdt1a vss vss xdt1_qb xdt1_pb bl0 vss vss vdd vss nwise_half
xdt1b xdt1_qb xdt1_pb vss vss blb0 vss vss vdd vss nwise_half
xdb2a vss vss xdb2_qb xdb2_pb bl1 vss vss vdd vss nwise_half
xdb2b xdb2_qb xdb2_pb vss vss blb1 vss vss vdd vss nwise_half
xdt2a vss vss xdt2_qb xdt2_pb bl1 vss vss vdd vss nwise_half
xdt2b xdt2_qb xdt2_pb vss vss blb1 vss vss vdd vss nwise_half
xdb3a vss vss xdb3_qb xdb3_pb bl2 vss vss vdd vss nwise_half
xdb3b xdb3_qb xdb3_pb vss vss blb2 vss vss vdd vss nwise_half
xdt3a vss vss xdt3_qb xdt3_pb bl2 vss vss vdd vss nwise_half
xdt3b xdt3_qb xdt3_pb vss vss blb2 vss vss vdd vss nwise_half
xdb4a vss vss xdb4_qb xdb4_pb bl3 vss vss vdd vss nwise_half
xdb4b xdb4_qb xdb4_pb vss vss blb3 vss vss vdd vss nwise_half
xdt4a vss vss xdt4_qb xdt4_pb bl3 vss vss vdd vss nwise_half
xdt4b xdt4_qb xdt4_pb vss vss blb3 vss vss vdd vss nwise_half
xdb5a vss vss xdb5_qb xdb5_pb vss vss vss vdd vss nwise_half
xdb5b xdb5_qb xdb5_pb vss vss vdd vss vss vdd vss nwise_half
xdt5a vss vss xdt5_qb xdt5_pb vss vss vss vdd vss nwise_half
xdt5b xdt5_qb xdt5_pb vss vss vdd vss vss vdd vss nwise_half
xdl1a vss vss xdl1_qb xdl1_pb vss vss vss vdd vss nwise_half
xdl1b xdl1_qb xdl1_pb vss vss vdd vss vss vdd vss nwise_half
xdr1a vss vss xdr1_qb xdr1_pb vss vss vss vdd vss nwise_half
xdr1b xdr1_qb xdr1_pb vss vss vdd vss vss vdd vss nwise_half
xdl2a vss vss xdl2_qb xdl2_pb vss vss vss vdd vss nwise_half
xdl2b xdl2_qb xdl2_pb vss vss vdd vss vss vdd vss nwise_half
xdr2a vss vss xdr2_qb xdr2_pb vss vss vss vdd vss nwise_half
xdr2b xdr2_qb xdr2_pb vss vss vdd vss vss vdd vss nwise_half
xdl3a vss vss xdl3_qb xdl3_pb vss vss vss vdd vss nwise_half
xdl3b xdl3_qb xdl3_pb vss vss vdd vss vss vdd vss nwise_half
xdr3a vss vss xdr3_qb xdr3_pb vss vss vss vdd vss nwise_half
xdr3b xdr3_qb xdr3_pb vss vss vdd vss vss vdd vss nwise_half
xdl4a vss vss xdl4_qb xdl4_pb vss vss vss vdd vss nwise_half
xdl4b xdl4_qb xdl4_pb vss vss vdd vss vss vdd vss nwise_half
xdr4a vss vss xdr4_qb xdr4_pb vss vss vss vdd vss nwise_half
xdr4b xdr4_qb xdr4_pb vss vss vdd vss vss vdd vss nwise_half
.ends
