* 16 by 16 array: 15 quads and the tile at rows 12 to 15, columns 12 to 15
.include nwise_quad.sp
.include nwise_tile.sp

.subckt lazel_array bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ vsb0_0 vsb1_0 vsb0_1 vsb1_1 vsb0_2 vsb1_2 vsb0_3 vsb1_3 vsb0_4 vsb1_4 vsb0_5 vsb1_5 vsb0_6 vsb1_6 vsb0_7 vsb1_7
+ vsb0_8 vsb1_8 vsb0_9 vsb1_9 vsb0_10 vsb1_10 vsb0_11 vsb1_11 vsb0_12 vsb1_12 vsb0_13 vsb1_13 vsb0_14 vsb1_14 vsb0_15 vsb1_15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss
xq00 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vsb0_0 vsb1_0 vsb0_1 vsb1_1 vsb0_2 vsb1_2 vsb0_3 vsb1_3 wl0 wl1 wl2 wl3 vdd vss nwise_quad
xq01 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 vsb0_0 vsb1_0 vsb0_1 vsb1_1 vsb0_2 vsb1_2 vsb0_3 vsb1_3 wl0 wl1 wl2 wl3 vdd vss nwise_quad
xq02 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 vsb0_0 vsb1_0 vsb0_1 vsb1_1 vsb0_2 vsb1_2 vsb0_3 vsb1_3 wl0 wl1 wl2 wl3 vdd vss nwise_quad
xq03 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 vsb0_0 vsb1_0 vsb0_1 vsb1_1 vsb0_2 vsb1_2 vsb0_3 vsb1_3 wl0 wl1 wl2 wl3 vdd vss nwise_quad
xq10 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vsb0_4 vsb1_4 vsb0_5 vsb1_5 vsb0_6 vsb1_6 vsb0_7 vsb1_7 wl4 wl5 wl6 wl7 vdd vss nwise_quad
xq11 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 vsb0_4 vsb1_4 vsb0_5 vsb1_5 vsb0_6 vsb1_6 vsb0_7 vsb1_7 wl4 wl5 wl6 wl7 vdd vss nwise_quad
xq12 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 vsb0_4 vsb1_4 vsb0_5 vsb1_5 vsb0_6 vsb1_6 vsb0_7 vsb1_7 wl4 wl5 wl6 wl7 vdd vss nwise_quad
xq13 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 vsb0_4 vsb1_4 vsb0_5 vsb1_5 vsb0_6 vsb1_6 vsb0_7 vsb1_7 wl4 wl5 wl6 wl7 vdd vss nwise_quad
xq20 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vsb0_8 vsb1_8 vsb0_9 vsb1_9 vsb0_10 vsb1_10 vsb0_11 vsb1_11 wl8 wl9 wl10 wl11 vdd vss nwise_quad
xq21 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 vsb0_8 vsb1_8 vsb0_9 vsb1_9 vsb0_10 vsb1_10 vsb0_11 vsb1_11 wl8 wl9 wl10 wl11 vdd vss nwise_quad
xq22 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 vsb0_8 vsb1_8 vsb0_9 vsb1_9 vsb0_10 vsb1_10 vsb0_11 vsb1_11 wl8 wl9 wl10 wl11 vdd vss nwise_quad
xq23 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 vsb0_8 vsb1_8 vsb0_9 vsb1_9 vsb0_10 vsb1_10 vsb0_11 vsb1_11 wl8 wl9 wl10 wl11 vdd vss nwise_quad
xq30 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vsb0_12 vsb1_12 vsb0_13 vsb1_13 vsb0_14 vsb1_14 vsb0_15 vsb1_15 wl12 wl13 wl14 wl15 vdd vss nwise_quad
xq31 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 vsb0_12 vsb1_12 vsb0_13 vsb1_13 vsb0_14 vsb1_14 vsb0_15 vsb1_15 wl12 wl13 wl14 wl15 vdd vss nwise_quad
xq32 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 vsb0_12 vsb1_12 vsb0_13 vsb1_13 vsb0_14 vsb1_14 vsb0_15 vsb1_15 wl12 wl13 wl14 wl15 vdd vss nwise_quad
xtile bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 vsb0_12 vsb1_12 vsb0_13 vsb1_13 vsb0_14 vsb1_14 vsb0_15 vsb1_15 wl12 wl13 wl14 wl15 vdd vss nwise_tile
.ends
