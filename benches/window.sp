Lazel input window, one address bit pair and one data bit moved against the clock edge
.include ../spice/input_latch.sp
.include ../spice/timing_control.sp
.include ../spice/row_decoder.sp
.include ../spice/write_driver.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* TRIAL
* Mode 0 moves an input from 0 to 1 (setup), mode 1 from 1 to 0 (hold). The other address bits stay
* high, so the access is a write of 1 to word 31 in both modes.
.param address_mode=0 address_move=0.5n data_mode=0 data_move=0.5n edge=1.5n ramp=0.1n
* The search alters the points of vaddress and vdata between runs, in the same shape.

* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* CLOCK AND INPUTS, EACH THROUGH A KIT BUFFER INTO ITS INPUT LATCH
vclk clk_s 0 pwl(0 0 {edge - ramp / 2} 0 {edge + ramp / 2} {vdd})
xbclk clk clk_s vdrv 0 sg13g2_buf_2
vaddress address_s 0 pwl(0 {address_mode * vdd} {address_move - ramp / 2} {address_mode * vdd} {address_move + ramp / 2}
+ {(1 - address_mode) * vdd})
xba0 addr0 address_s vdrv 0 sg13g2_buf_2
xba1 addr1 address_s vdrv 0 sg13g2_buf_2
vdata data_s 0 pwl(0 {data_mode * vdd} {data_move - ramp / 2} {data_mode * vdd} {data_move + ramp / 2}
+ {(1 - data_mode) * vdd})
xbd7 din7 data_s vdrv 0 sg13g2_buf_2
vhigh high_s 0 {vdd}
xbhigh high high_s vdrv 0 sg13g2_buf_2  $ cs, we and addr4 to addr2
vlow low_s 0 0
xblow low low_s vdrv 0 sg13g2_buf_2  $ din6 to din0

xlcs high hold holdb csq csqb vdd 0 input_latch
xlwe high hold holdb weq weqb vdd 0 input_latch
xla0 addr0 hold holdb a0 a0b vdd 0 input_latch
xla1 addr1 hold holdb a1 a1b vdd 0 input_latch
xla2 high hold holdb a2 a2b vdd 0 input_latch
xla3 high hold holdb a3 a3b vdd 0 input_latch
xla4 high hold holdb a4 a4b vdd 0 input_latch
xld0 low hold holdb d0 d0b vdd 0 input_latch
xld1 low hold holdb d1 d1b vdd 0 input_latch
xld2 low hold holdb d2 d2b vdd 0 input_latch
xld3 low hold holdb d3 d3b vdd 0 input_latch
xld4 low hold holdb d4 d4b vdd 0 input_latch
xld5 low hold holdb d5 d5b vdd 0 input_latch
xld6 low hold holdb d6 d6b vdd 0 input_latch
xld7 din7 hold holdb d7 d7b vdd 0 input_latch

* CONTROL AND DECODE
xtiming clk csq weq weqb a0 a0b hold holdb pc_n wlen sae wen rs0_n rs1_n ws0 ws1 rel0 rel1 vdd 0 timing_control
xrows a1 a1b a2 a2b a3 a3b a4 a4b wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder

* CONTROL LINE WIRE ESTIMATES, AS IN THE MACRO
cw_pc_n pc_n 0 26f
cw_sae sae 0 26f
cw_wen wen 0 26f
cw_rs0_n rs0_n 0 26f
cw_rs1_n rs1_n 0 26f
cw_ws0 ws0 0 26f
cw_ws1 ws1 0 26f
cw_rel0 rel0 0 26f
cw_rel1 rel1 0 26f
cw_hold hold 0 26f
cw_holdb holdb 0 26f
cw_wlen wlen 0 26f

* GATE LOADS OF THE COLUMN PERIPHERY
* One device a line, as wide as the gates that the line drives in the macro, in place of the blocks.
xgpc vdd pc_n vdd vdd sg13_lv_pmos w=40u l=0.13u as=0 ad=0 ps=0 pd=0  $ eight precharge blocks
xgsan 0 sae 0 0 sg13_lv_nmos w=32u l=0.13u as=0 ad=0 ps=0 pd=0  $ eight amplifier tails
xgsap vdd sae vdd vdd sg13_lv_pmos w=12.8u l=0.13u as=0 ad=0 ps=0 pd=0  $ and their precharge devices
xgrs0 vdd rs0_n vdd vdd sg13_lv_pmos w=16u l=0.13u as=0 ad=0 ps=0 pd=0  $ sixteen read mux gates
xgrs1 vdd rs1_n vdd vdd sg13_lv_pmos w=16u l=0.13u as=0 ad=0 ps=0 pd=0
xgws0 0 ws0 0 0 sg13_lv_nmos w=24u l=0.13u as=0 ad=0 ps=0 pd=0  $ sixteen write mux gates
xgws1 0 ws1 0 0 sg13_lv_nmos w=24u l=0.13u as=0 ad=0 ps=0 pd=0
xgwen 0 wen 0 0 sg13_lv_nmos w=28u l=0.13u as=0 ad=0 ps=0 pd=0  $ seven drivers; bit 7's is below
xgrl0n 0 rel0 0 0 sg13_lv_nmos w=16u l=0.13u as=0 ad=0 ps=0 pd=0  $ sixteen assists' NAND gates
xgrl0p vdd rel0 vdd vdd sg13_lv_pmos w=32u l=0.13u as=0 ad=0 ps=0 pd=0
xgrl1n 0 rel1 0 0 sg13_lv_nmos w=16u l=0.13u as=0 ad=0 ps=0 pd=0
xgrl1p vdd rel1 vdd vdd sg13_lv_pmos w=32u l=0.13u as=0 ad=0 ps=0 pd=0

* WRITE DRIVER OF BIT 7
xwd7 d7 d7b wen wd7 wdb7 vdd vdd vdd 0 write_driver  $ dl and dlb held where the precharge leaves them
cwd7 wd7 0 20f
cwdb7 wdb7 0 20f

* WORDLINES
* Each carries 49 fF of wire and the access gates of its 16 cells.
cwl15 wl15 0 58f
cwl0 wl0 0 58f
cwl1 wl1 0 58f
cwl2 wl2 0 58f
cwl3 wl3 0 58f
cwl4 wl4 0 58f
cwl5 wl5 0 58f
cwl6 wl6 0 58f
cwl7 wl7 0 58f
cwl8 wl8 0 58f
cwl9 wl9 0 58f
cwl10 wl10 0 58f
cwl11 wl11 0 58f
cwl12 wl12 0 58f
cwl13 wl13 0 58f
cwl14 wl14 0 58f

* STATES BEFORE THE EDGE
* Hints for the operating point, which failed its gmin stepping at sf, -40 C without them. The moved
* inputs are left out, because they start low or high by the trial.
.nodeset v(clk)=0 v(hold)=0 v(holdb)={vdd} v(pc_n)=0 v(csq)={vdd} v(csqb)=0 v(weq)={vdd} v(weqb)=0 v(wlen)=0
.nodeset v(a2)={vdd} v(a2b)=0 v(a3)={vdd} v(a3b)=0 v(a4)={vdd} v(a4b)=0 v(d0)=0 v(d0b)={vdd} v(d6)=0 v(d6b)={vdd}
.nodeset v(xtiming.ci)=0 v(xtiming.clkn)={vdd} v(xtiming.cd)=0 v(xtiming.holdn)={vdd} v(sae)=0 v(wen)=0
.nodeset v(rel0)=0 v(rel1)=0

.options reltol=1e-3

.save v(clk) v(addr1) v(din7) v(hold) v(holdb) v(wlen) v(wl14) v(wl15) v(ws0) v(ws1) v(wen) v(d7) v(d7b)
.tran 20p 3.3n
.end
