Lazel sense amplifier input-referred offset
.include ../spice/sense_amp.sp
.include ../spice/output_latch.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param split=0

vdd vdd 0 {vdd}

* INPUT SPLIT
* A positive split lowers dlb and a negative one lowers dl, with the other line at vdd as in a read.
* The PMOS pass devices stand for the column mux's read path.
vdl dlsrc 0 {vdd - max(-split, 0)}
vdlb dlbsrc 0 {vdd - max(split, 0)}
xml dl 0 dlsrc vdd sg13_lv_pmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmr dlb 0 dlbsrc vdd sg13_lv_pmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* BITLINE LOAD
* Wire, and the access drains of 16 cells on each line.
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
xal15 dl 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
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
xar15 dlb 0 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u

* SENSE ENABLE
* sae stays high for 6 ns so that a trial within microvolts of the threshold, which holds the latch
* near its balance point for about a nanosecond at ss, still resolves before the decision is read.
vsae saesrc 0 pulse(0 {vdd} 1n 100p 100p 6n 10n)
xbsae sae saesrc vdd 0 sg13g2_buf_2

* DEVICES UNDER TEST
xsa dl dlb sae so sob vdd 0 sense_amp
xol so sob dout vdd 0 output_latch
xload dbuf dout vdd 0 sg13g2_buf_1
cdout dout 0 5f

* STARTING GUESS
* Each trial's operating point starts from the output latch holding 0, the state that it settles to
* anyway. Without the guess, Newton's method failed from zero and gmin stepping took about 276
* iterations an operating point, 45% of a trial; with it, 38 (doc/design_notes.md).
.nodeset v(dout)=0 v(xol.doutb)={vdd}

.control
save v(so) v(sob) v(vdd)
let supply = @vdd[dc]

* BISECTION ON THE SPLIT
* Both ends must read as the sign of the split before the search starts, and every decision must reach
* the rails, otherwise the run stops with an error and prints no offset.
set low = -0.1
set high = 0.1
set steps = 10
set failed = 0
set count = 0
while $count lt $steps + 2
  if $count eq 0
    set trial = $high
  end
  if $count eq 1
    set trial = $low
  end
  if $count gt 1
    let middle = ($low + $high) / 2
    set trial = $&middle
  end
  let split = $trial
  let dl_level = supply + (split lt 0) * split
  let dlb_level = supply - (split gt 0) * split
  alter vdl dc = $&dl_level
  alter vdlb dc = $&dlb_level
  * A 100 ps maximum step gave the same offsets to the last digit as 25 ps on samples at ss, ff and fs
  * in 30% less time; the latch's own edges still set the steps while it resolves.
  tran 10p 5n 0 100p
  let e = length(time) - 1
  let top = 0.8 * v(vdd)[e]
  let bottom = 0.2 * v(vdd)[e]
  let one = (v(so)[e] gt top) * (v(sob)[e] lt bottom)
  let zero = (v(sob)[e] gt top) * (v(so)[e] lt bottom)
  if one + zero ne 1
    echo "error: no clean decision at a split of $trial V"
    set failed = 1
    break
  end
  if $count eq 0
    if zero
      echo "error: a split of $high V reads 0"
      set failed = 1
      break
    end
  end
  if $count eq 1
    if one
      echo "error: a split of $low V reads 1"
      set failed = 1
      break
    end
  end
  if $count gt 1
    if one
      set high = $trial
    else
      set low = $trial
    end
  end
  let count = $count + 1
  set count = $&count
end

if $failed eq 0
  let offset_mv = 1000 * ($low + $high) / 2
  print offset_mv
end
.endc
.end
