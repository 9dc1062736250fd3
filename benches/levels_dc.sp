* operating point of the X and OUT nodes
* ---------------------------------------------------------------------------
* levels_dc.sp    X and OUT levels at the top code
* ---------------------------------------------------------------------------

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/fixture.spice
.option method=gear reltol=1e-4 rshunt=1e12

* supply, quiet source and sampling loads
vsupply vdd 0 {vdd}
Xsource 0 0 inp inn source_100ohm
Xloadp outp 0 sampling_load
Xloadn outn 0 sampling_load

* amplifier, top code, trim at mid-scale
Xamp inp inn outp outn short segment segment segment segment segment segment segment
+ segment segment segment segment segment segment segment segment trim5 trim trim trim
+ trim trim comparator_clock decision vdd 0 amplifier
vshort short 0 0
vclock comparator_clock 0 0
vsegment segment 0 {vdd}
vtrim5 trim5 0 {vdd}
vtrim trim 0 0

* idle latch held in one state, as in the loop bench
rdecision decision 0 10meg

.control
set num_threads=1
op
let xp_v = v(xamp.xcore.xp)
let xn_v = v(xamp.xcore.xn)
let outp_v = v(outp)
let outn_v = v(outn)
let supply_v = v(vdd)
echo "xp_v = $&xp_v"
echo "xn_v = $&xn_v"
echo "outp_v = $&outp_v"
echo "outn_v = $&outn_v"
echo "supply_v = $&supply_v"
.endc
.end
