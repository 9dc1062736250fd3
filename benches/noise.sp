* noise bench at the top code
* ---------------------------------------------------------------------------
* noise.sp    input-referred noise at 200 MHz
* ---------------------------------------------------------------------------

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/fixture.spice
.option method=gear reltol=1e-4

* Source stepping with a 1 TOhm shunt on every node, as in the ac bench,
* because gmin stepping took over nine minutes to the operating point at typ.
.option noopiter gminsteps=0 rshunt=1e12

* one source so that .noise refers the output to it
vsupply vdd 0 {vdd}
vemf emfp 0 dc 0 ac 1
Xsource emfp 0 inp inn source_100ohm
Xloadp outp 0 sampling_load
Xloadn outn 0 sampling_load
Xprobe outp ron 0 switch_probe

* top code, trim at mid-scale, comparator idle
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
echo "switch_ron_ohm = $&v(ron)"
noise v(outp, outn) vemf lin 1 200e6 200e6
setplot noise1
let input_nv = inoise_spectrum * 1e9
let output_nv = onoise_spectrum * 1e9
echo "input_nv = $&input_nv"
echo "output_nv = $&output_nv"
rusage time
.endc
.end
