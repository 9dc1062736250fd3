* ---------------------------------------------------------------------------
* model_comparator.spice    comparator offset and noise at the output level
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4

* Each input is the amplifier output, about 4 kOhm with its 200 fF sampling
* capacitor, at the channel's output level.
vsupply   vdd      0        {vdd}
vcommon   cm       0        {(op_outp + op_outn) / 2}
voffset_p source_p cm       dc 0 ac 0.5
voffset_n source_n cm       dc 0 ac 0.5 180
rsource_p source_p inp      4k noisy=0
rsource_n source_n inn      4k noisy=0
csample_p inp      0        200f
csample_n inn      0        200f

* clock with a buffer's edge and output resistance, one evaluation from 5 ns
vclock    clk_src  0        pwl(0 0 5n 0 5.1n {vdd})
rclock    clk_src  clk      200
xcomp     inp inn clk decision vdd 0 comparator
cload     decision 0        5f
.ic v(decision)=0 v(xcomp.decision_n)={vdd}

* The latch's balanced point is a solution of its own with the clock high,
* and Newton lands on a latched one from some device orders, so the noise
* analysis starts it from a balanced guess.
.nodeset v(xcomp.outm)={0.45*vdd} v(xcomp.outp)={0.45*vdd} v(xcomp.dinm)={0.05*vdd} v(xcomp.dinp)={0.05*vdd}

.control
set num_threads=1
set numdgt=10
op
set supply_text = "$&v(vdd)"
setplot const
let supply = $supply_text
let half = supply / 2

* ---------------------------------------------------------------------------
* offset by bisection on the input difference
* ---------------------------------------------------------------------------
* A high decision at the end of the evaluation means the input difference
* is above the offset. A largest step of 50 ps, against the 20 ps that
* ngspice takes by default, leaves the settled stretches to the step
* control. The offset found moves by one or two steps of the search (5 uV)
* with the largest step anywhere from 10 to 100 ps.
let low = -40m
let high = 40m
let search = 0
while search lt 14
  let middle = (low + high) / 2
  let half_p = middle / 2
  let half_n = -middle / 2
  alter voffset_p dc = $&half_p
  alter voffset_n dc = $&half_n
  tran 20p 25n 0 50p
  let level = v(decision)[length(v(decision)) - 1]
  if level gt half
    let high[0] = middle
  else
    let low[0] = middle
  end
  destroy
  let search[0] = search + 1
end
let offset_mv = (low + high) / 2 * 1e3
echo "comparator_offset_mv = $&offset_mv"

* ---------------------------------------------------------------------------
* noise at the balanced point of evaluation
* ---------------------------------------------------------------------------
* An estimate only, because ngspice's devices are silent in transient. The
* latch is linearised at its balanced point with the clock high, the input
* difference at the offset just found, and the input-referred noise is
* integrated to 1 GHz, near the channel's bandwidth. The source resistors
* stand for the amplifier, whose noise the channel model adds, so they are
* noiseless here.
let half_p = (low + high) / 4
let half_n = -half_p
alter voffset_p dc = $&half_p
alter voffset_n dc = $&half_n
alter vclock dc = $&supply
noise v(xcomp.dinm, xcomp.dinp) voffset_p dec 10 1e6 1e9
setplot noise2
let noise_mv = inoise_total * 1e3
echo "comparator_noise_mv = $&noise_mv"
.endc
