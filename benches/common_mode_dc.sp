* operating point of the X and OUT common modes
* ---------------------------------------------------------------------------
* common_mode_dc.sp    X and OUT common modes at the top code
* ---------------------------------------------------------------------------

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/fixture.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
Xsource 0 0 inp inn source_100ohm
Xloadp outp 0 sampling_load
Xloadn outn 0 sampling_load

Xamp inp inn outp outn short segment segment segment segment segment segment segment
+ segment segment segment segment segment segment segment segment trim5 trim trim trim
+ trim trim comparator_clock decision vdd 0 amplifier
vshort short 0 0
vclock comparator_clock 0 0
vsegment segment 0 {vdd}
vtrim5 trim5 0 {vdd}
vtrim trim 0 0

.control
set num_threads=1
op
let x_cm = (v(xamp.xcore.xp) + v(xamp.xcore.xn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
let out_diff_mv = (v(outp) - v(outn)) * 1e3
echo "x_cm = $&x_cm"
echo "out_cm = $&out_cm"
echo "out_diff_mv = $&out_diff_mv"
.endc
.end
