* Clock buffers, delayed clock, latch and precharge enables, wordline, sense and write enables, column selects
* and release enables

.subckt timing_control clk csq weq weqb a0 a0b hold holdb pc_n wlen sae wen rs0_n rs1_n ws0 ws1 rel0 rel1 vdd vss

* CLOCK BUFFER
xc0n clkn clk vss vss sg13_lv_nmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xc0p clkn clk vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xc1n ci clkn vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xc1p ci clkn vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u

* DELAYED CLOCK
* Three long-channel inverters, each loaded by a gate pair of 0.8 times its own, set 0.50 ns at tt and
* 0.80 ns at ss, 125 C, so that sense enable finds about 400 mV of split at sf, -40 C and no more:
* seven bare stages (0.78 ns at tt) gave 600 to 870 mV and a read 0.2 to 0.5 ns slower, and three bare
* stages (0.35 ns) left 122 mV at sf (doc/design_notes.md). Both edges are delayed.
xd0n d0 ci vss vss sg13_lv_nmos w=0.30u l=0.40u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ long gate for delay
xd0p d0 ci vdd vdd sg13_lv_pmos w=0.60u l=0.40u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xd0cn vss d0 vss vss sg13_lv_nmos w=0.24u l=0.40u as=0.072p ad=0.072p ps=1.08u pd=1.08u  $ gate load, no channel current
xd0cp vdd d0 vdd vdd sg13_lv_pmos w=0.48u l=0.40u as=0.144p ad=0.144p ps=1.56u pd=1.56u
xd1n d1 d0 vss vss sg13_lv_nmos w=0.30u l=0.40u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xd1p d1 d0 vdd vdd sg13_lv_pmos w=0.60u l=0.40u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xd1cn vss d1 vss vss sg13_lv_nmos w=0.24u l=0.40u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xd1cp vdd d1 vdd vdd sg13_lv_pmos w=0.48u l=0.40u as=0.144p ad=0.144p ps=1.56u pd=1.56u
xd2n d2 d1 vss vss sg13_lv_nmos w=0.30u l=0.40u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xd2p d2 d1 vdd vdd sg13_lv_pmos w=0.60u l=0.40u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xd2cn vss d2 vss vss sg13_lv_nmos w=0.24u l=0.40u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xd2cp vdd d2 vdd vdd sg13_lv_pmos w=0.48u l=0.40u as=0.144p ad=0.144p ps=1.56u pd=1.56u
xd3n cd d2 vss vss sg13_lv_nmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ sharp edge into the gates below
xd3p cd d2 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u

* PRECHARGE, OFF FROM THE RISING EDGE UNTIL THE DELAYED FALL
xh0a holdn ci vss vss sg13_lv_nmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xh0b holdn cd vss vss sg13_lv_nmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xh0c holdn ci hs vdd sg13_lv_pmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u  $ NOR stack, doubled
xh0d hs cd vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xh3n pc_n holdn vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u  $ 40 um of precharge gates
xh3p pc_n holdn vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.20p ad=1.20p ps=8.6u pd=8.6u

* LATCH ENABLES, HELD FROM THE RISING EDGE UNTIL PRECHARGE STARTS
* holdb is a NOR of the clock pin itself and pc_n, so the latches close one stage after the edge: taken
* after the clock buffer and two more stages, they held a 0.36 ns hold at tt and about 0.55 ns at ss
* against the 0.3 ns of the datasheet. The delayed clock is left unloaded, since it times sense enable
* (doc/design_notes.md).
xk0a holdb clk vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u  $ 15 latch gates and their wire in one stage; small, the clock pin's load
xk0b holdb pc_n vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xk0c holdb clk ks vdd sg13_lv_pmos w=0.60u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ reopens the latches well within the low phase
xk0d ks pc_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xk1n hold holdb vss vss sg13_lv_nmos w=1.50u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u  $ 15 latch gates
xk1p hold holdb vdd vdd sg13_lv_pmos w=3.00u l=0.13u as=0.90p ad=0.90p ps=6.6u pd=6.6u

* WORDLINE ENABLE
xw0a wlenn ci w0 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xw0b w0 csq vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xw0c wlenn ci vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xw0d wlenn csq vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xw1n wlen wlenn vss vss sg13_lv_nmos w=1.50u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u  $ four predecoder stacks
xw1p wlen wlenn vdd vdd sg13_lv_pmos w=3.00u l=0.13u as=0.90p ad=0.90p ps=6.6u pd=6.6u

* READ AND WRITE CYCLE
xr0a rdn csq r0 vss sg13_lv_nmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xr0b r0 weqb vss vss sg13_lv_nmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xr0c rdn csq vdd vdd sg13_lv_pmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xr0d rdn weqb vdd vdd sg13_lv_pmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xr1n rd rdn vss vss sg13_lv_nmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xr1p rd rdn vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xq0a wrn csq q0 vss sg13_lv_nmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xq0b q0 weq vss vss sg13_lv_nmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xq0c wrn csq vdd vdd sg13_lv_pmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xq0d wrn weq vdd vdd sg13_lv_pmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xq1n wr wrn vss vss sg13_lv_nmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xq1p wr wrn vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u

* SENSE ENABLE, CLK AND ITS DELAYED COPY, SO THAT IT FALLS WITH CLK
xs0a saen ci s0 vss sg13_lv_nmos w=1.20u l=0.13u as=0.36p ad=0.36p ps=3.0u pd=3.0u
xs0b s0 cd s1 vss sg13_lv_nmos w=1.20u l=0.13u as=0.36p ad=0.36p ps=3.0u pd=3.0u
xs0c s1 rd vss vss sg13_lv_nmos w=1.20u l=0.13u as=0.36p ad=0.36p ps=3.0u pd=3.0u
xs0d saen ci vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xs0e saen cd vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xs0f saen rd vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xs1n sae saen vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u  $ eight sense amplifiers
xs1p sae saen vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.20p ad=1.20p ps=8.6u pd=8.6u

* WRITE ENABLE
xe0a wenn ci e0 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xe0b e0 wr vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xe0c wenn ci vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xe0d wenn wr vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xe1n wen wenn vss vss sg13_lv_nmos w=3.00u l=0.13u as=0.90p ad=0.90p ps=6.6u pd=6.6u  $ 32 um of driver gates
xe1p wen wenn vdd vdd sg13_lv_pmos w=6.00u l=0.13u as=1.80p ad=1.80p ps=12.6u pd=12.6u

* READ COLUMN SELECTS, ACTIVE LOW
xt0a rs0_n a0b t0 vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u  $ drives 16 mux gates directly
xt0b t0 rd vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xt0c rs0_n a0b vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xt0d rs0_n rd vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xt1a rs1_n a0 t1 vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xt1b t1 rd vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xt1c rs1_n a0 vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xt1d rs1_n rd vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u

* WRITE COLUMN SELECTS
xu0a ws0n a0b u0 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xu0b u0 wr vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xu0c ws0n a0b vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xu0d ws0n wr vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xu1n ws0 ws0n vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u  $ 24 um of mux gates
xu1p ws0 ws0n vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.20p ad=1.20p ps=8.6u pd=8.6u
xu2a ws1n a0 u2 vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xu2b u2 wr vss vss sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xu2c ws1n a0 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xu2d ws1n wr vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xu3n ws1 ws1n vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.60p ad=0.60p ps=4.6u pd=4.6u
xu3p ws1 ws1n vdd vdd sg13_lv_pmos w=4.00u l=0.13u as=1.20p ad=1.20p ps=8.6u pd=8.6u

* RELEASE WINDOW, OPEN FROM THE RISING EDGE UNTIL A DELAYED COPY OF WLEN RISES
* A row's line is released only once its wordline has risen, so the end is timed from the wordline
* enable and lengthened by the wordline's delay and the line's rise: the release must outlast the far-end
* cell's backup flip at every corner with 4-sigma shifts, and end early enough for P to fall within the
* write budget.
xl0n late0 wlen vss vss sg13_lv_nmos w=0.30u l=0.40u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ long gate for delay
xl0p late0 wlen vdd vdd sg13_lv_pmos w=0.60u l=0.40u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xl1n late1 late0 vss vss sg13_lv_nmos w=0.30u l=0.40u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xl1p late1 late0 vdd vdd sg13_lv_pmos w=0.60u l=0.40u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xl2n late2 late1 vss vss sg13_lv_nmos w=0.30u l=0.40u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xl2p late2 late1 vdd vdd sg13_lv_pmos w=0.60u l=0.40u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xl3n late3 late2 vss vss sg13_lv_nmos w=0.30u l=0.40u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xl3p late3 late2 vdd vdd sg13_lv_pmos w=0.60u l=0.40u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xl4n late4 late3 vss vss sg13_lv_nmos w=0.30u l=0.40u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xl4p late4 late3 vdd vdd sg13_lv_pmos w=0.60u l=0.40u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xl5n late5 late4 vss vss sg13_lv_nmos w=0.30u l=0.40u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xl5p late5 late4 vdd vdd sg13_lv_pmos w=0.60u l=0.40u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xlen window late5 vss vss sg13_lv_nmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xlep window late5 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u

* RELEASE OF THE EVEN COLUMNS' LINES, WS0 WHILE CLK IS HIGH AND THE WINDOW IS OPEN
xv0a rel0n ws0 v0a vss sg13_lv_nmos w=1.50u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u  $ stack of three
xv0b v0a ci v0b vss sg13_lv_nmos w=1.50u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xv0c v0b window vss vss sg13_lv_nmos w=1.50u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xv0d rel0n ws0 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xv0e rel0n ci vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xv0f rel0n window vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xg0n rel0 rel0n vss vss sg13_lv_nmos w=3.00u l=0.13u as=0.90p ad=0.90p ps=6.6u pd=6.6u  $ 16 assists' NAND gates and 26 fF of wire
xg0p rel0 rel0n vdd vdd sg13_lv_pmos w=6.00u l=0.13u as=1.80p ad=1.80p ps=12.6u pd=12.6u

* RELEASE OF THE ODD COLUMNS' LINES
xv1a rel1n ws1 v1a vss sg13_lv_nmos w=1.50u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xv1b v1a ci v1b vss sg13_lv_nmos w=1.50u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xv1c v1b window vss vss sg13_lv_nmos w=1.50u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xv1d rel1n ws1 vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xv1e rel1n ci vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xv1f rel1n window vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.30p ad=0.30p ps=2.6u pd=2.6u
xg1n rel1 rel1n vss vss sg13_lv_nmos w=3.00u l=0.13u as=0.90p ad=0.90p ps=6.6u pd=6.6u
xg1p rel1 rel1n vdd vdd sg13_lv_pmos w=6.00u l=0.13u as=1.80p ad=1.80p ps=12.6u pd=12.6u
.ends
