* Extracted-style netlist for the slice capacitance tests, with round values
.subckt column_mux bl0 blb0 bl1 blb1 rs0_n rs1_n ws0 ws1 dl dlb wd wdb vdd vss
Cw0 dl vss 2e-15
Cw1 dlb vss 1.5f
Cw2 dl dlb 0.5e-15
.ends
.subckt write_driver din dinb wen wd wdb dl dlb vdd vss
Cw0 dl vss 1e-15
Cw1 dlb vss 1e-15
.ends
.subckt sense_amp dl dlb sae so sob vdd vss
Cw0 dl outa 0.25f
Cw1 outa outb 2e-15
Cw2 outa vss 4e-15
Cw3 outb vss 6e-15
Cw4 x vss 3e-15
Cw5 xb vss 3e-15
.ends
