* start-up bench of the amplifier: supply ramp and reference release
* ---------------------------------------------------------------------------
* startup.sp    self-biased nodes after a supply ramp and a release
* ---------------------------------------------------------------------------

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/fixture.spice
* KLU gives every figure of the default solver to the last digit printed, in
* five-sixths of the time (see the design note on bench CPU time).
.option method=gear reltol=1e-4 noopiter klu
.csparam supply={vdd}

* ---------------------------------------------------------------------------
* cases
* ---------------------------------------------------------------------------
* Case 0 ramps the supply from 0 V in 1 us. Case 1 holds the reference's
* core at its zero-current state (ng at vss, pg at vdd) with the supply up,
* and lets go at 100 ns, so the core can start only through its start-up
* devices. Both start every other node at 0 V.
.param release_case = 0

vsupply vdd     0 dc {vdd} pwl(0 {release_case ? vdd : 0} 1u {vdd})
vhold   hold    0 pwl(0 {release_case ? vdd : 0} 100n {release_case ? vdd : 0} 102n 0)
vlet    release 0 pwl(0 {release_case ? 0 : vdd} 100n {release_case ? 0 : vdd} 102n {vdd})

* bench hold devices on the core nodes, off in case 0
XMholdn xamp.xcore.xbias.ng hold    0   0   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMholdp xamp.xcore.xbias.pg release vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* quiet source and sampling loads
* ---------------------------------------------------------------------------
vemfp   emfp 0 0
vemfn   emfn 0 0
Xsource emfp emfn inp inn source_100ohm
Xloadp  outp 0 sampling_load
Xloadn  outn 0 sampling_load
Xprobe  outp ron 0 switch_probe

* ---------------------------------------------------------------------------
* amplifier, top code, trim at mid-scale
* ---------------------------------------------------------------------------
* The digital pins are tied to the supply, as the logic's outputs would be.
Xamp inp inn outp outn 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+    vdd 0 0 0 0 0 0 decision vdd 0 amplifier

.control
set num_threads=1
set wr_vecnames
save vdd ron outp outn release vsupply#branch xamp.xcore.bias_n xamp.bias_p xamp.cm_bias xamp.xcore.xp xamp.xcore.xn
echo "state_tolerance = 0.01"

* operating point at full supply, the state both cases must reach
op
let op_bias_n         = v(xamp.xcore.bias_n)
let op_bias_p         = v(xamp.bias_p)
let op_cm_bias        = v(xamp.cm_bias)
let op_x_common       = (v(xamp.xcore.xp) + v(xamp.xcore.xn))/2
let op_out_common     = (v(outp) + v(outn))/2
let op_out_difference = v(outp) - v(outn)
let op_supply_ma      = -1e3*i(vsupply)
echo "op_bias_n = $&op_bias_n"
echo "op_bias_p = $&op_bias_p"
echo "op_cm_bias = $&op_cm_bias"
echo "op_x_common = $&op_x_common"
echo "op_out_common = $&op_out_common"
echo "op_out_difference = $&op_out_difference"
echo "op_supply_ma = $&op_supply_ma"

* A largest step of 2 ns gives the settling time of a 1 ns run within
* 0.1 ns, in half the time.
tran 2n 3u 0 2n uic
let last = length(time) - 1
let switch_ron_ohm = v(ron)[last]
echo "switch_ron_ohm = $&switch_ron_ohm"
let bias_n         = xamp.xcore.bias_n
let bias_p         = xamp.bias_p
let cm_bias        = xamp.cm_bias
let x_common       = (xamp.xcore.xp + xamp.xcore.xn)/2
let out_common     = (outp + outn)/2
let out_difference = outp - outn
let supply_ma      = -1e3*vsupply#branch
wrdata startup.txt vdd bias_n bias_p cm_bias x_common out_common out_difference supply_ma

alterparam release_case = 1
reset
tran 2n 2.1u 0 2n uic
let bias_n         = xamp.xcore.bias_n
let bias_p         = xamp.bias_p
let cm_bias        = xamp.cm_bias
let x_common       = (xamp.xcore.xp + xamp.xcore.xn)/2
let out_common     = (outp + outn)/2
let out_difference = outp - outn
let supply_ma      = -1e3*vsupply#branch
wrdata release.txt release bias_n bias_p cm_bias x_common out_common out_difference supply_ma
rusage time
.endc
.end
