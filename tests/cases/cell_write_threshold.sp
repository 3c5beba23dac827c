* Cell stand-in with a known write margin: while the wordline is high, BL below bl_trip writes 0 and BLB
* below blb_trip writes 1, and otherwise the latch keeps its value. All four storage nodes follow it.
* The deck sets bl_trip and blb_trip.

.subckt nwise_cell bl blb wl vsb vdd vss
cq q vss 10f
cp p vss 10f
cqb qb vss 10f
cpb pb vss 10f
bq vss q i = 1e-4 * ((v(wl) > v(vdd) / 2 && v(bl) < {bl_trip}) ? -v(q)
+ : (v(wl) > v(vdd) / 2 && v(blb) < {blb_trip}) ? v(vdd) - v(q)
+ : (v(q) > v(vdd) / 2 ? v(vdd) - v(q) : -v(q)))
bp vss p i = 1e-4 * (v(q) - v(p))
bqb vss qb i = 1e-4 * (v(vdd) - v(q) - v(qb))
bpb vss pb i = 1e-4 * (v(vdd) - v(q) - v(pb))
.ends
