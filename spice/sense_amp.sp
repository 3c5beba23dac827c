* Latch-type sense amplifier with a gate-input pair, precharged while sae is low

.subckt sense_amp dl dlb sae so sob vdd vss
* INPUT PAIR AND TAIL
xn0 tail sae vss vss sg13_lv_nmos w=5.0u l=0.13u as=1.50p ad=1.50p ps=10.6u pd=10.6u    $ sets resolution within 0.3 ns at ss with the drawn wiring
xn1 x dl tail vss sg13_lv_nmos w=3.0u l=0.20u as=0.90p ad=0.90p ps=6.6u pd=6.6u       $ 7 mV sigma of threshold difference, 4 fF on dl while precharged
xn2 xb dlb tail vss sg13_lv_nmos w=3.0u l=0.20u as=0.90p ad=0.90p ps=6.6u pd=6.6u     $ matches xn1

* CROSS-COUPLED LATCH
* The input pair gives little gain before the latch fires, so the latch NMOS are as large as the inputs.
xn3 outa outb x vss sg13_lv_nmos w=3.0u l=0.30u as=0.90p ad=0.90p ps=6.6u pd=6.6u     $ its offset reaches the input about doubled
xn4 outb outa xb vss sg13_lv_nmos w=3.0u l=0.30u as=0.90p ad=0.90p ps=6.6u pd=6.6u    $ matches xn3
xp3 outa outb vdd vdd sg13_lv_pmos w=2.0u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u   $ catches the losing side early, so its output peaks below 0.25 V at ff
xp4 outb outa vdd vdd sg13_lv_pmos w=2.0u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u   $ matches xp3

* DUMMY FINGERS
* The drawn core row ends each of its diffusions on the tail side with a finger held off, so that every
* finger of the two pairs sees the same neighbours.
xd0 tail vss tail vss sg13_lv_nmos w=1.5u l=0.30u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xd1 tail vss tail vss sg13_lv_nmos w=1.5u l=0.30u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xd2 tail vss tail vss sg13_lv_nmos w=1.5u l=0.30u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xd3 tail vss tail vss sg13_lv_nmos w=1.5u l=0.30u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* PRECHARGE
xp5 outa sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u    $ resets outa well within the low phase
xp6 outb sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u    $ matches xp5
xp7 x sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u       $ clears the last decision from x
xp8 xb sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u      $ matches xp7

* OUTPUT INVERTERS
xn5 so outa vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u     $ holds so low during precharge
xp9 so outa vdd vdd sg13_lv_pmos w=2.0u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u     $ drives the output latch set input and the drawn wire down to it fast
xn6 sob outb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u    $ matches xn5
xp10 sob outb vdd vdd sg13_lv_pmos w=2.0u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u   $ matches xp9
.ends
