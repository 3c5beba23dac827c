* Bitline precharge and equaliser for one column pair

.subckt precharge bl0 blb0 bl1 blb1 pc_n vdd vss
xp0 bl0 pc_n vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u    $ restores a written bitline in well under the low phase
xp1 blb0 pc_n vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xp2 bl0 pc_n blb0 vdd sg13_lv_pmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u   $ equaliser
xp3 bl1 pc_n vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xp4 blb1 pc_n vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xp5 bl1 pc_n blb1 vdd sg13_lv_pmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends
