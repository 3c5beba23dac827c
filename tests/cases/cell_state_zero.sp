* Cell stand-in holding state 0, which the read current bench must refuse

.subckt nwise_cell bl blb wl vsb vdd vss
rq q vss 1
rp p vss 1
rqb qb vdd 1
rpb pb vdd 1
rread bl q 12k
.ends
