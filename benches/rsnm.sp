Lazel read static noise margin, Nwise half-cells with the Q and QB links opened
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vnoise=0 lobe=1

* SUPPLY
vsupply vdd 0 {vdd}

* WORDLINE, HELD HIGH BY ITS DRIVER
vwordline wordline_in 0 {vdd}
xwordline wl wordline_in vdd 0 sg13g2_buf_2
cwordline wl 0 13f

* BITLINES, HELD AT VDD BY THE PRECHARGE DEVICES
vprecharge precharge_in 0 0
xprecharge precharge_b precharge_in vdd 0 sg13g2_buf_2
xpbl bl precharge_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ precharge, holds the bitline at vdd
xpblb blb precharge_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ precharge, holds the bitline at vdd
cbl bl 0 10f
cblb blb 0 10f

* HALF-CELLS
xa q p qb_link pb bl wl 0 vdd 0 nwise_half
xb qb pb q_link p blb wl 0 vdd 0 nwise_half

* NOISE SOURCES
* With lobe = 1 the cell stores 1 and each half sees its input moved towards the other state.
vnoise_q q q_link {lobe*vnoise}
vnoise_qb qb_link qb {lobe*vnoise}

.ic v(q)={vdd*(1+lobe)/2} v(p)={vdd*(1+lobe)/2} v(qb)={vdd*(1-lobe)/2} v(pb)={vdd*(1-lobe)/2}
.ic v(wl)={vdd} v(xwordline.net1)=0 v(bl)={vdd} v(blb)={vdd} v(precharge_b)=0 v(xprecharge.net1)={vdd}

.control
let supply = @vsupply[dc]
let steps = 10
let margin = vector(2)
let sign = vector(2)
let sign[0] = 1
let sign[1] = -1

let k = 0
while k lt 2
  let side = sign[k]
  alterparam lobe = $&side
  let stored = (1 + side) / 2
  let low = 0
  let high = supply / 2
  let count = -2
  while count lt steps
    if count eq -2
      let trial = low
    else
      if count eq -1
        let trial = high
      else
        let trial = (low + high) / 2
      end
    end
    alterparam vnoise = $&trial
    reset
    tran 200p 20n
    let e = length(time) - 1
    let held = (sign[k] * (v(q)[e] - v(qb)[e]) gt 0) * (sign[k] * (v(p)[e] - v(pb)[e]) gt 0)
    if count eq -2
      if held eq 0
        echo "rsnm: the cell does not hold $&stored without noise"
        let high = 0
        let count = steps
      end
    else
      if count eq -1
        if held eq 1
          echo "rsnm: the cell still holds $&stored at half the supply, search range broken"
          quit 1
        end
      else
        if held eq 1
          let low = trial
        else
          let high = trial
        end
      end
    end
    let count = count + 1
  end
  let margin[k] = low
  let k = k + 1
end

let rsnm_state1_mv = 1000 * margin[0]
let rsnm_state0_mv = 1000 * margin[1]
let rsnm_mv = 1000 * vecmin(margin)
print rsnm_state1_mv rsnm_state0_mv rsnm_mv
.endc
.end
