* Backup write assist of one row: holds the row's two vsb lines at ground, and lifts one of them to vdd while
* the row's wordline and that line's release are both high

.subckt backup_assist vsb0 vsb1 wl rel0 rel1 vdd vss

* LINE 0, EVEN COLUMNS
xg0a foot0 wl g0 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u        $ NAND of wl and rel0; the line is released only while both are high
xg0b g0 rel0 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xg0c foot0 wl vdd vdd sg13_lv_pmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u       $ small, the wordline's load
xg0d foot0 rel0 vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u     $ turns about 18 fF of footer and pull-up gate on quickly at the end of the release
xf0 vsb0 foot0 vss vss sg13_lv_nmos w=9.00u l=0.13u as=2.70p ad=2.70p ps=18.6u pd=18.6u     $ footer, 0.3 mA of strike current lifts the line by less than 50 mV
xu0 vsb0 foot0 vdd vdd sg13_lv_pmos w=6.00u l=0.13u as=1.80p ad=1.80p ps=12.6u pd=12.6u     $ pull-up to vdd, so that the written cell's N6 is off; lifts about 90 fF

* LINE 1, ODD COLUMNS
xg1a foot1 wl g1 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u        $ as line 0
xg1b g1 rel1 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xg1c foot1 wl vdd vdd sg13_lv_pmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xg1d foot1 rel1 vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xf1 vsb1 foot1 vss vss sg13_lv_nmos w=9.00u l=0.13u as=2.70p ad=2.70p ps=18.6u pd=18.6u
xu1 vsb1 foot1 vdd vdd sg13_lv_pmos w=6.00u l=0.13u as=1.80p ad=1.80p ps=12.6u pd=12.6u
.ends
