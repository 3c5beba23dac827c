Lazel one-cell write and hold of the published Nwise cell with NMOS pull-ups
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/published/nwise_published.sp

* SUPPLY
vsupply vdd 0 {vdd}

* CONTROLS
* Each write opens with precharge off, its write pull-down on and the wordline rising at the
* same edge. The pull-down and precharge change back 0.5 ns after the wordline edge falls so that
* precharge never overlaps the wordline.
vprecharge precharge_in 0 pwl(0 0 2n 0 2.1n {vdd} 7.5n {vdd} 7.6n 0 12n 0 12.1n {vdd} 17.5n {vdd} 17.6n 0)
vwordline wordline_in 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0)
vwrite0 write0_in 0 pwl(0 0 2n 0 2.1n {vdd} 7.5n {vdd} 7.6n 0)
vwrite1 write1_in 0 pwl(0 0 12n 0 12.1n {vdd} 17.5n {vdd} 17.6n 0)

* DRIVERS
xprecharge precharge_b precharge_in vdd 0 sg13g2_buf_2
xwordline wl wordline_in vdd 0 sg13g2_buf_2
xwrite0 write0 write0_in vdd 0 sg13g2_buf_2
xwrite1 write1 write1_in vdd 0 sg13g2_buf_2
cwordline wl 0 13f

* BITLINES
xpbl bl precharge_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ precharge, holds the bitline at vdd
xpblb blb precharge_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ precharge, holds the bitline at vdd
xwbl bl write0 0 0 sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ write pull-down, empties the bitline within 0.1 ns
xwblb blb write1 0 0 sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ write pull-down, empties the bitline within 0.1 ns
cbl bl 0 10f
cblb blb 0 10f

* CELL
xc bl blb wl vdd 0 nwise_published
.nodeset v(xc.q)={vdd} v(xc.p)={vdd} v(xc.qb)=0 v(xc.pb)=0

.control
tran 20p 22n
let supply = @vsupply[dc]
let half = supply / 2
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]

* HOLD
* The cell stores 1 from the operating point. Every node must stay within 10% of its rail.
let window = time le 1.9n
let outside = supply * (1 - window)
let hold_ok = (vecmin((v(xc.q) - half) * window + outside) gt 0.4 * supply)
let hold_ok = hold_ok * (vecmin((v(xc.p) - half) * window + outside) gt 0.4 * supply)
let hold_ok = hold_ok * (vecmin((half - v(xc.qb)) * window + outside) gt 0.4 * supply)
let hold_ok = hold_ok * (vecmin((half - v(xc.pb)) * window + outside) gt 0.4 * supply)

* WRITES
* Margins are positive on the side that stores 1. Write 0 flips their sign.
let margin_q = v(xc.q) - half
let margin_p = v(xc.p) - half
let margin_qb = half - v(xc.qb)
let margin_pb = half - v(xc.pb)
let margin_wl = v(wl) - half
let start = vector(2)
let start[0] = 2n
let start[1] = 12n
let sign = vector(2)
let sign[0] = -1
let sign[1] = 1
let write_ok = 0
let slowest = 0
let w = 0
while w lt 2
  let begin = start[w]
  let finish = begin + 10n
  let span = (t1 gt begin) * (t1 le finish)
  let judged = (time ge finish - 0.5n) * (time le finish)

  let m0 = margin_wl[0,n-2]
  let m1 = margin_wl[1,n-1]
  let into = (m0 lt 0) * (m1 ge 0) * span
  let crossing = t0 - m0 * (t1 - t0) / (m1 - m0 + (m1 eq m0))
  let wordline_at = vecmax(into * (crossing - begin + 1)) - 1

  let written = wordline_at gt 0
  let last = 0
  foreach node margin_q margin_p margin_qb margin_pb
    let m = sign[w] * $node
    let m0 = m[0,n-2]
    let m1 = m[1,n-1]
    let into = (m0 lt 0) * (m1 ge 0) * span
    let crossing = t0 - m0 * (t1 - t0) / (m1 - m0 + (m1 eq m0))
    let node_at = vecmax(into * (crossing - begin + 1)) - 1
    let settled = vecmin(m * judged + supply * (1 - judged)) gt 0
    let written = written * settled * (node_at gt 0)
    if node_at gt last
      let last = node_at
    end
  end
  if written eq 1
    let write_ok = write_ok + 1
    let took = last - wordline_at
    if took gt slowest
      let slowest = took
    end
  end
  let w = w + 1
end

* NODE LEVELS
* Before the first write, and 5 ns after each wordline pulse
let moment = vector(3)
let moment[0] = 1.9n
let moment[1] = 12n
let moment[2] = 22n
let i = 0
foreach label hold write0 write1
  let at = moment[i]
  meas tran q_$label find v(xc.q) at=$&at
  meas tran qb_$label find v(xc.qb) at=$&at
  meas tran p_$label find v(xc.p) at=$&at
  meas tran pb_$label find v(xc.pb) at=$&at
  let i = i + 1
end

print hold_ok write_ok
if write_ok eq 2
  let write_cell_ns = slowest * 1e9
  print write_cell_ns
else
  echo "cellwrite: $&write_ok of 2 values written, no write time"
end
.endc
.end
