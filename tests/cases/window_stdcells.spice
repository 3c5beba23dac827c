* Stand-in for a kit cell netlist: two buffers in the kit's layout of a cell, with sizes of our own

* Cell name: sg13g2_buf_2
.subckt sg13g2_buf_2 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XN1 X net1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XP1 X net1 VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XP0 net1 A VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends
* End of subcircuit definition.

* Cell name: sg13g2_buf_4
.subckt sg13g2_buf_4 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=0.7u l=0.13u as=0.21p ad=0.21p ps=2.0u pd=2.0u
XN1 X net1 VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XP1 X net1 VDD VDD sg13_lv_pmos w=4.0u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XP0 net1 A VDD VDD sg13_lv_pmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
.ends
