* Cell stand-in in state 1 whose read path is 12 kohm from blb to qb, 100 uA at 1.2 V

.subckt nwise_cell bl blb wl vsb vdd vss
rq q vdd 1
rp p vdd 1
rqb qb vss 1
rpb pb vss 1
rread blb qb 12k
.ends
