* Output latch whose set input passes two extra inverters, so that a read of 1 is the slower one

.subckt output_latch so sob dout vdd vss
xi1 son so vdd vss sg13g2_inv_1
xi2 late son vdd vss sg13g2_inv_1
xl late sob dout vdd vss output_latch_real
.ends
