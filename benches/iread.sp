Lazel Nwise cell read current, state 1, read through blb
.include ../spice/nwise_cell.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* BITLINES HELD AT VDD
* The sources stand where the precharge devices would be, and measure the current that the cell draws.
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* WORDLINE
xwl wl vdd vdd 0 sg13g2_buf_2

xc bl blb wl 0 vdd 0 nwise_cell
.nodeset v(xc.q)={vdd} v(xc.p)={vdd} v(xc.qb)=0 v(xc.pb)=0

.control
op
let half = v(vdd) / 2
let held = (v(xc.q) gt half) * (v(xc.p) gt half) * (v(xc.qb) lt half) * (v(xc.pb) lt half)
if held
  let iread_ua = -1e6 * i(vblb)
  print iread_ua
else
  echo "error: the cell left state 1 with the wordline high"
  print v(xc.q) v(xc.p) v(xc.qb) v(xc.pb)
end
.endc
.end
