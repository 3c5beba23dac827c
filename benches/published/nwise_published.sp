* N3 and N4 take the geometry of P3 and P4 in spice/nwise_cell.sp so that only the pull-up device type differs.

.subckt nwise_published bl blb wl vdd vss
xn1 q qb vss vss sg13_lv_nmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u   $ as N1 of the product cell
xn2 qb q vss vss sg13_lv_nmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u   $ as N2
xp1 q pb vdd vdd sg13_lv_pmos w=0.15u l=0.30u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ as P1
xp2 qb p vdd vdd sg13_lv_pmos w=0.15u l=0.30u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ as P2
xn4 vdd q p vss sg13_lv_nmos w=2.00u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u     $ follower pull-up of P, geometry of P4
xn3 vdd qb pb vss sg13_lv_nmos w=2.00u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u    $ follower pull-up of PB, geometry of P3
xn5 p pb vss vss sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u   $ as N5
xn6 pb p vss vss sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u   $ as N6
xn7 bl wl q vss sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u    $ as N7
xn8 blb wl qb vss sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u  $ as N8
.ends
