* The cells of bench qcrit
.subckt nwise_half q p qb pb bl wl vdd vss
.ends nwise_half

.subckt nwise_cell bl blb wl vdd vss
xa q p qb pb bl wl vdd vss nwise_half
xb qb pb q p blb wl vdd vss nwise_half
.ends nwise_cell
