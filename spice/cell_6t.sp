* 6T baseline with the main pair, loads and access devices of the Nwise cell

.subckt cell_6t bl blb wl vdd vss
xn1 q qb vss vss sg13_lv_nmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u   $ as N1 of the Nwise cell
xp1 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.30u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ as P1
xn7 bl wl q vss sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u    $ as N7
xn2 qb q vss vss sg13_lv_nmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u   $ as N2
xp2 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.30u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ as P2
xn8 blb wl qb vss sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u  $ as N8
.ends
