Lazel write margin of the Nwise cell, one 5 ns wordline pulse
.include ../spice/nwise_cell.sp
.include ../spice/backup_assist.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param side=1

* SUPPLY
vsupply vdd 0 {vdd}

* WORDLINE PULSE
vwordline wordline_in 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
xwordline wl wordline_in vdd 0 sg13g2_buf_2
cwordline wl 0 49f

* RELEASE OF THE ROW'S LINE
* The assist releases the line while the wordline and rel are both high. In the macro rel rises with the
* clock, ahead of the wordline, and the footer's gate is back at half supply 0.91 ns after the far-end
* wordline at ss, -40 C, the shortest release at ss. Here it is 0.88 ns after the wordline at both
* temperature ends, and the cellwrite bench holds the macro's release to at least 0.89 ns.
vrelease release_in 0 pwl(0 0 0.8n 0 0.9n {vdd} 1.91n {vdd} 2.01n 0)
xrelease release release_in vdd 0 sg13g2_buf_2
xassist vsb_other vsb wl 0 release vdd 0 backup_assist
cvsb vsb 0 89f             $ wire and the line's other seven cells, which hold the written data and so lift the line least
cvsb_other vsb_other 0 89f

* BITLINES
* With side = 1 the cell stores 1 and BL is lowered to the trial level. With side = -1 the
* cell stores 0 and BLB is lowered. The other line stays at vdd.
vbl bl_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n {vdd})
vblb blb_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n {vdd})
rbl bl_source bl 200
rblb blb_source blb 200
cbl bl 0 15f
cblb blb 0 15f

* CELL
xc bl blb wl vsb vdd 0 nwise_cell
.ic v(xc.q)={vdd*(1+side)/2} v(xc.p)={vdd*(1+side)/2} v(xc.qb)={vdd*(1-side)/2} v(xc.pb)={vdd*(1-side)/2}

.control
* one thread a run: signoff runs the samples side by side
set num_threads=1
let supply = @vsupply[dc]
let half = supply / 2
let steps = 10
let margin = vector(2)
let sign = vector(2)
let sign[0] = 1
let sign[1] = -1

* The trial level moves the low-going line's source in place. The ends of the range are tried only
* where the search ran into them, since a cell that is not written at 0 V leaves every trial unwritten
* and one that is written at vdd leaves every trial written.
let k = 0
while k lt 2
  let side = sign[k]
  alterparam side = $&side
  reset
  let stored = (1 + side) / 2
  let low = 0
  let high = supply
  let count = 0
  while count le steps
    if count lt steps
      let trial = (low + high) / 2
    else
      if low eq 0
        let trial = 0
      else
        if high eq supply
          let trial = supply
        else
          break
        end
      end
    end
    if side gt 0
      alter @vbl[pwl] = [ 0 $&supply 0.5n $&supply 0.6n $&trial ]
    else
      alter @vblb[pwl] = [ 0 $&supply 0.5n $&supply 0.6n $&trial ]
    end
    tran 50p 11.2n

    * Hold before the wordline rises, every node within 10% of its rail
    let window = time lt 0.9n
    let outside = supply * (1 - window)
    let worst_q = vecmin(side * (v(xc.q) - half) * window + outside)
    let worst_p = vecmin(side * (v(xc.p) - half) * window + outside)
    let worst_qb = vecmin(side * (half - v(xc.qb)) * window + outside)
    let worst_pb = vecmin(side * (half - v(xc.pb)) * window + outside)
    let hold = (worst_q gt 0.4 * supply) * (worst_p gt 0.4 * supply)
    let hold = hold * (worst_qb gt 0.4 * supply) * (worst_pb gt 0.4 * supply)
    let e = length(time) - 1
    if hold eq 0
      echo "wm: the cell does not hold $&stored before the write"
      quit 1
    end
    let flipped = (side * (v(xc.q)[e] - half) lt 0) * (side * (v(xc.p)[e] - half) lt 0)
    let flipped = flipped * (side * (v(xc.qb)[e] - half) gt 0) * (side * (v(xc.pb)[e] - half) gt 0)
    if count lt steps
      if flipped eq 1
        let low = trial
      else
        let high = trial
      end
    else
      if (trial eq 0) * (flipped eq 0)
        echo "wm: the stored $&stored is not overwritten with its bitline at 0 V"
      end
      if (trial gt 0) * (flipped eq 1)
        echo "wm: the stored $&stored flips with both bitlines at vdd, search range broken"
        quit 1
      end
    end
    let count = count + 1
  end
  let margin[k] = low
  let k = k + 1
end

let wm_bl_mv = 1000 * margin[0]
let wm_blb_mv = 1000 * margin[1]
let wm_mv = 1000 * vecmin(margin)
print wm_bl_mv wm_blb_mv wm_mv
.endc
.end
