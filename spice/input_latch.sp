* Input latch, transparent while hold is low

.subckt input_latch d hold holdb q qb vdd vss
* input gate, open while hold is low
xn0 d holdb x vss sg13_lv_nmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum-style pass pair
xp0 d hold x vdd sg13_lv_pmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* storage inverters
xn1 qb x vss vss sg13_lv_nmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xp1 qb x vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xn2 q qb vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u  $ q drives the predecoder or timing gates
xp2 q qb vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u

* feedback gate, closed while hold is high
xn3 q hold x vss sg13_lv_nmos w=0.30u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ weak so that the input gate overrides it
xp3 q holdb x vdd sg13_lv_pmos w=0.30u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends
