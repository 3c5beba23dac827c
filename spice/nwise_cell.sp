* Nwise 10T cell adapted to bulk SG13G2: PMOS P3 and P4 pull PB and P up in place of the published NMOS followers

.subckt nwise_half q p qb pb bl wl vdd vss
xn1 q qb vss vss sg13_lv_nmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u   $ twice the access width for read stability
xp1 q pb vdd vdd sg13_lv_pmos w=0.15u l=0.30u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak load with a long gate so that the access device wins a write
xn7 bl wl q vss sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u    $ access, pulls Q low enough in a write for P3 to beat N6 at ss -40 C
xp4 p qb vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u     $ wide so that P3 lifts PB past the N5 threshold against N6 at ss -40 C, and beats N5 while QB is low
xn5 p pb vss vss sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u   $ backup pull-down, strong for restoring current
.ends

.subckt nwise_cell bl blb wl vdd vss
xa q p qb pb bl wl vdd vss nwise_half
xb qb pb q p blb wl vdd vss nwise_half
.ends
