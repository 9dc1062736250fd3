* start-up bench of the bias reference alone: supply ramp and release
* ---------------------------------------------------------------------------
* bias_startup.sp    bias_n after a supply ramp and after a release of the core
* ---------------------------------------------------------------------------
* The start-up bench's two cases on the reference alone, as drawn and
* extracted, so that a reference that cannot start is caught in seconds. The
* start-up bench still judges the whole amplifier.

.include $ROOT/circuits/bias.spice
.option method=gear reltol=1e-4 noopiter

* ---------------------------------------------------------------------------
* cases
* ---------------------------------------------------------------------------
* Case 0 ramps the supply from 0 V in 1 us. Case 1 holds the core at its
* zero-current state (ng at vss, pg at vdd) with the supply up, and lets go
* at 100 ns, so the core can start only through its start-up devices. Both
* start every other node at 0 V.
.param release_case = 0

vsupply vdd     0 dc {vdd} pwl(0 {release_case ? vdd : 0} 1u {vdd})
vhold   hold    0 pwl(0 {release_case ? vdd : 0} 100n {release_case ? vdd : 0} 102n 0)
vlet    release 0 pwl(0 {release_case ? 0 : vdd} 100n {release_case ? 0 : vdd} 102n {vdd})

* block under test, bias_n loaded with the amplifier's 150 um wire estimate
xbias   bias_n vdd 0 bias
cwire   bias_n 0 30f

* bench hold devices on the core nodes, off in case 0, as in startup.sp
XMholdn xbias.ng hold    0   0   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMholdp xbias.pg release vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
set wr_vecnames
save vdd bias_n release vsupply#branch
echo "state_tolerance = 0.01"

* operating point at full supply, the state both cases must reach
op
let op_bias_n    = v(bias_n)
let op_supply_ma = -1e3*i(vsupply)
echo "op_bias_n = $&op_bias_n"
echo "op_supply_ma = $&op_supply_ma"

tran 2n 3u 0 2n uic
let supply_ma = -1e3*vsupply#branch
wrdata bias_startup.txt vdd bias_n supply_ma

alterparam release_case = 1
reset
tran 2n 2.1u 0 2n uic
let supply_ma = -1e3*vsupply#branch
wrdata bias_release.txt release bias_n supply_ma
rusage time
.endc
.end
