* Output latch whose reset input passes two extra inverters, so that a read of 0 is the slower one

.subckt output_latch so sob dout vdd vss
xi1 sobn sob vdd vss sg13g2_inv_1
xi2 late sobn vdd vss sg13g2_inv_1
xl so late dout vdd vss output_latch_real
.ends
