* Set-reset output latch, holds dout while so and sob are both low

.subckt output_latch so sob dout vdd vss
* SET INVERTER
xn1 son so vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u      $ fast fall of son starts the set
xp1 son so vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u      $ son only needs to return high before the next read

* SET AND RESET DRIVERS
xp2 dout son vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.48p ad=0.48p ps=3.8u pd=3.8u    $ charges 5 fF and a buffer input within 0.2 ns at ss
xn2 dout sob vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u    $ discharges the same load as fast as xp2 charges it

* KEEPER
* Each keeper branch is turned off by the input that opposes it, so a set or a reset never fights it.
xn3 doutb dout vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ feedback inverter, small load on dout
xp3 doutb dout vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ feedback inverter, small load on dout
xp4 hold doutb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ holds a 1, only leakage to supply
xp5 dout sob hold vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u   $ off during a reset
xn4 dout son keep vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u   $ off during a set
xn5 keep doutb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ holds a 0, only leakage to ground
.ends
