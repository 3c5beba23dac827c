* The cells of bench qcrit
.subckt cell_6t bl blb wl vdd vss
xn1 q qb vss vss sg13_lv_nmos w=0.60u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xp1 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xn7 bl wl q vss sg13_lv_nmos w=0.30u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xn2 qb q vss sg13_lv_nmos w=0.60u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xp2 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xn8 blb wl qb vss sg13_lv_nmos w=0.30u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends cell_6t
