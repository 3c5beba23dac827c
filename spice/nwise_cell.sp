* Nwise 10T cell adapted to bulk SG13G2: PMOS P3 and P4 pull PB and P up in place of the published
* NMOS followers, and the backup pair's sources sit on the column line vsb, released during a write

.subckt nwise_half q p qb pb bl wl vsb vdd vss
xn1 q qb vss vss sg13_lv_nmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u   $ twice the access width for read stability
xp1 q pb vdd vdd sg13_lv_pmos w=0.15u l=0.30u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak load with a long gate so that the access device wins a write
xn7 bl wl q vss sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u    $ access
xp4 p qb vdd vdd sg13_lv_pmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u   $ weak against N5, so a strike that pulls QB below ground cannot lift P
xn5 p pb vsb vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u   $ backup pull-down, wide for restoring current and to cut its mismatch
.ends

.subckt nwise_cell bl blb wl vsb vdd vss
xa q p qb pb bl wl vsb vdd vss nwise_half
xb qb pb q p blb wl vsb vdd vss nwise_half
.ends
