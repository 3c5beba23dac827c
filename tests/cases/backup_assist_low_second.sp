* Assist stand-in, blind to the wordline: foot1 is rel1 inverted, and vsb1 follows rel1 at half its
* level 0.3 ns late in the first write and at 0.4 of its level 0.5 ns late in the second, so the bench
* must report 480 mV and about 0.5 ns

.subckt backup_assist vsb0 vsb1 wl rel0 rel1 vdd vss
rground vsb0 vss 1
bfoot foot1 vss v = v(vdd) - v(rel1)
erel start vss rel1 vss 1
tshort start vss short vss z0=50 td=0.3n
rshort short vss 50
tlong start vss long vss z0=50 td=0.5n
rlong long vss 50
bvsb vsb1 vss v = time < 24n ? 0.5 * v(short) : 0.4 * v(long)
.ends
