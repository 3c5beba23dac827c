Lazel sense amplifier and output latch, read 1 then read 0
.include ../spice/sense_amp.sp
.include ../spice/output_latch.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tsae=3n

vdd vdd 0 {vdd}

* CLOCK, SENSE ENABLE AND WORDLINES
* sae is a pulse inside the high phase of clk and falls with it, as the AND of clk and its delayed copy.
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
vsae saesrc 0 pulse(0 {vdd} {1n+tsae} 100p 100p {4.9n-tsae} 10n)
vwl1 wl1src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 20n)
vwl0 wl0src 0 pulse(0 {vdd} 11n 100p 100p 4.9n 20n)
xbclk pc clksrc vdd 0 sg13g2_buf_2
xbsae sae saesrc vdd 0 sg13g2_buf_2
xbwl1 wl1 wl1src vdd 0 sg13g2_buf_2
xbwl0 wl0 wl0src vdd 0 sg13g2_buf_2

* BITLINE MODELS
* Each cell model is an access device over a long pull-down, so that the split grows slowly and the
* amplifier sees close to 120 mV while it resolves, not several times that.
xpcl dl pc vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpcr dlb pc vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xacl dl wl0 cl 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xacr dlb wl1 cr 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xpdl cl vdd 0 0 sg13_lv_nmos w=0.15u l=3u as=0.05p ad=0.05p ps=0.9u pd=0.9u
xpdr cr vdd 0 0 sg13_lv_nmos w=0.15u l=3u as=0.05p ad=0.05p ps=0.9u pd=0.9u

* BITLINE LOAD
* Wire, and the access drains of the 15 idle cells on each line.
cdl dl 0 10f
cdlb dlb 0 10f
xal0 dl 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xal1 dl 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xal2 dl 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xal3 dl 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xal4 dl 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xal5 dl 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xal6 dl 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xal7 dl 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xal8 dl 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xal9 dl 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xal10 dl 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xal11 dl 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xal12 dl 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xal13 dl 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xal14 dl 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xar0 dlb 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xar1 dlb 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xar2 dlb 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xar3 dlb 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xar4 dlb 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xar5 dlb 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xar6 dlb 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xar7 dlb 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xar8 dlb 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xar9 dlb 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xar10 dlb 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xar11 dlb 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xar12 dlb 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xar13 dlb 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xar14 dlb 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u

* DEVICES UNDER TEST
xsa dl dlb sae so sob vdd 0 sense_amp
xol so sob dout vdd 0 output_latch
xload dbuf dout vdd 0 sg13g2_buf_1
cdout dout 0 5f

.ic v(dout)=0

.control
save v(dl) v(dlb) v(sae) v(so) v(sob) v(dout) v(vdd)

* PLACE SAE AT 120 MV
* The first pass fires sae 3 ns after clk and finds when each read reaches 120 mV of split and how
* late the sae driver is. The second pass fires sae at the earlier of the two 120 mV instants.
tran 5p 17n
let half = v(vdd)[0] / 2
let split_one = v(dl) - v(dlb)
let split_zero = v(dlb) - v(dl)
meas tran reach1 when split_one=0.12 rise=1
meas tran reach0 when split_zero=0.12 rise=1
meas tran late when v(sae)=$&half rise=1
let early = reach0 - 10n
if reach1 lt early
  let early = reach1
end
let lag = late - 4n
let place = early - 1n - lag
alterparam tsae = $&place
reset

* READ 1, READ 0
tran 5p 22n
let half = v(vdd)[0] / 2
meas tran start find v(dout) at=1n
meas tran end1 find v(dout) at=10.5n
meas tran end0 find v(dout) at=20.5n
let dout_ok = (start lt half) * (end1 gt half) + (end0 lt half)
print dout_ok

meas tran sae1 when v(sae)=$&half rise=1
meas tran sae0 when v(sae)=$&half rise=2
meas tran high1 find v(dl) at=$&sae1
meas tran low1 find v(dlb) at=$&sae1
meas tran high0 find v(dlb) at=$&sae0
meas tran low0 find v(dl) at=$&sae0
meas tran so1 when v(so)=$&half rise=1 from=$&sae1 to=10n
meas tran sob0 when v(sob)=$&half rise=1 from=$&sae0 to=20n
meas tran dout1 when v(dout)=$&half rise=1 from=$&sae1 to=10n
meas tran dout0 when v(dout)=$&half fall=1 from=$&sae0 to=20n
meas tran loser1 max v(sob) from=$&sae1 to=10n
meas tran loser0 max v(so) from=$&sae0 to=20n
let split_mv = 1000 * min(high1 - low1, high0 - low0)
let resolve_ns = 1e9 * max(so1 - sae1, sob0 - sae0)
let latch_ns = 1e9 * max(dout1 - so1, dout0 - sob0)
let sa1_ns = 1e9 * (dout1 - sae1)
let sa0_ns = 1e9 * (dout0 - sae0)
let sa_ns = max(sa1_ns, sa0_ns)
let loser_mv = 1000 * max(loser1, loser0)
print split_mv resolve_ns latch_ns sa1_ns sa0_ns sa_ns loser_mv
.endc
.end
