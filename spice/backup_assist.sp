* Backup write assist for one column pair: grounds each vsb line in hold and read, lifts it while rel is high

.subckt backup_assist vsb0 vsb1 rel0 rel1 vdd vss

* COLUMN 0
xi0n foot0 rel0 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u    $ turns the footer off while the follower lifts the line
xi0p foot0 rel0 vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u    $ turns about 14 fF of footer gate on quickly, so that P falls soon after the release
xf0 vsb0 foot0 vss vss sg13_lv_nmos w=9.00u l=0.13u as=2.70p ad=2.70p ps=18.6u pd=18.6u  $ 0.3 mA of strike current lifts vsb by less than 50 mV
xu0 vdd rel0 vsb0 vss sg13_lv_nmos w=6.00u l=0.13u as=1.80p ad=1.80p ps=12.6u pd=12.6u  $ follower, lifts 50 fF to vdd less a threshold in about 0.3 ns

* COLUMN 1
xi1n foot1 rel1 vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u    $ as xi0n
xi1p foot1 rel1 vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u    $ as xi0p
xf1 vsb1 foot1 vss vss sg13_lv_nmos w=9.00u l=0.13u as=2.70p ad=2.70p ps=18.6u pd=18.6u  $ as xf0
xu1 vdd rel1 vsb1 vss sg13_lv_nmos w=6.00u l=0.13u as=1.80p ad=1.80p ps=12.6u pd=12.6u  $ as xu0
.ends
