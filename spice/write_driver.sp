* Write driver, pulls one line of the selected pair to ground while wen is high

* dl and dlb only pass through, on their way from the mux to the sense amplifier.
.subckt write_driver din dinb wen wd wdb dl dlb vdd vss
xn0 wd dinb s0 vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u  $ stack of two, each twice the mux width
xn1 s0 wen vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xn2 wdb din s1 vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xn3 s1 wen vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
.ends
