* Assist stand-in whose footers never let go: both lines stay at ground whatever wl, rel0 and rel1 do,
* so a write bench must report that the written word's line was never released

.subckt backup_assist vsb0 vsb1 wl rel0 rel1 vdd vss
xf0 vsb0 vdd vss vss sg13_lv_nmos w=9.00u l=0.13u as=2.70p ad=2.70p ps=18.6u pd=18.6u
xf1 vsb1 vdd vss vss sg13_lv_nmos w=9.00u l=0.13u as=2.70p ad=2.70p ps=18.6u pd=18.6u
.ends
