* 2:1 column mux, PMOS read path to the sense amplifier and NMOS write path from the write driver

.subckt column_mux bl0 blb0 bl1 blb1 rs0_n rs1_n ws0 ws1 dl dlb wd wdb vdd vss
* read path
xp0 bl0 rs0_n dl vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u  $ passes the small split near vdd with little loss
xp1 blb0 rs0_n dlb vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xp2 bl1 rs1_n dl vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xp3 blb1 rs1_n dlb vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u

* write path
xn0 bl0 ws0 wd vss sg13_lv_nmos w=1.50u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u  $ in series with the driver, pulls a bitline well below the cell's trip point
xn1 blb0 ws0 wdb vss sg13_lv_nmos w=1.50u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xn2 bl1 ws1 wd vss sg13_lv_nmos w=1.50u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xn3 blb1 ws1 wdb vss sg13_lv_nmos w=1.50u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
.ends
