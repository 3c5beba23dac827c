Lazel data retention of the Nwise cell at a reduced supply
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param retention_supply=0.7

* SUPPLY
* The whole column runs from the retention supply in place of the corner's vdd.
vsupply vdd 0 {retention_supply}

* WORDLINE, HELD LOW BY ITS DRIVER
vwordline wordline_in 0 0
xwordline wl wordline_in vdd 0 sg13g2_buf_2
cwordline wl 0 13f

* BITLINES, PRECHARGED
vprecharge precharge_in 0 0
xprecharge precharge_b precharge_in vdd 0 sg13g2_buf_2
xpbl bl precharge_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ precharge, holds the bitline at vdd
xpblb blb precharge_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ precharge, holds the bitline at vdd
cbl bl 0 20f
cblb blb 0 20f

* CELLS
* x1 stores 1 and x0 stores 0, on the same column.
x1 bl blb wl 0 vdd 0 nwise_cell
x0 bl blb wl 0 vdd 0 nwise_cell
.ic v(x1.q)={retention_supply} v(x1.p)={retention_supply} v(x1.qb)=0 v(x1.pb)=0
.ic v(x0.q)=0 v(x0.p)=0 v(x0.qb)={retention_supply} v(x0.pb)={retention_supply}
.ic v(wl)=0 v(xwordline.net1)={retention_supply} v(bl)={retention_supply} v(blb)={retention_supply}
.ic v(precharge_b)=0 v(xprecharge.net1)={retention_supply}

.control
tran 10n 10u uic
let supply = @vsupply[dc]
let half = supply / 2
let e = length(time) - 1

* SETTLING
* The last microsecond must move no node by more than 1 mV, or the count is not trusted.
let late = time ge 9u
let drift = 0
foreach node x1.q x1.p x1.qb x1.pb x0.q x0.p x0.qb x0.pb
  let level = v($node)
  let spread = vecmax(level * late - 10 * (1 - late)) - vecmin(level * late + 10 * (1 - late))
  if spread gt drift
    let drift = spread
  end
end
if drift gt 1m
  echo "retention: nodes still move by $&drift V at the end of the run"
  quit 1
end

* STATES
let one = (v(x1.q)[e] gt half) * (v(x1.p)[e] gt half) * (v(x1.qb)[e] lt half) * (v(x1.pb)[e] lt half)
let zero = (v(x0.q)[e] lt half) * (v(x0.p)[e] lt half) * (v(x0.qb)[e] gt half) * (v(x0.pb)[e] gt half)
let states_retained = one + zero
print states_retained
.endc
.end
