* channel bench: calibration, then a tone at the top code
* ---------------------------------------------------------------------------
* channel.sp    whole channel with its logic, gain and power
* ---------------------------------------------------------------------------

.include $ROOT/circuits/channel.spice
.include $ROOT/circuits/calibration_logic.spice
.include $ROOT/benches/fixture.spice
.option method=gear reltol=1e-3 xtrtol=7 klu

* supply and 100 Ohm source, 5 mV tone from 700 ns
vsupply vdd 0 {vdd}
vemfp emfp 0 dc 0 sin(0  2.5m 100e6 700n)
vemfn emfn 0 dc 0 sin(0 -2.5m 100e6 700n)
Xsource emfp emfn inp inn source_100ohm
Xloadp outp 0 sampling_load
Xloadn outn 0 sampling_load
Xprobe outp ron 0 switch_probe

* clock, enable just after the edge at 150 ns, gain 15 throughout
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
venable enable_source 0 pulse(0 {vdd} 151n 100p 100p 10u 20u)
vgain gain_source 0 {vdd}
Rclock clock_source clock 100
Renable enable_source enable 100
Rgain3 gain_source gain3 100
Rgain2 gain_source gain2 100
Rgain1 gain_source gain1 100
Rgain0 gain_source gain0 100

Xdut inp inn outp outn gain3 gain2 gain1 gain0 enable clock done vdd 0 channel

.control
set num_threads=1
save vdd outp outn emfp emfn done vsupply#branch ron xdut.trim5 xdut.trim4 xdut.trim3 xdut.trim2 xdut.trim1 xdut.trim0
* The record ends with the power window at 1.0 us. It ran to 1.25 us for a
* tone at code 0 after a change of the gain pins at 1.0 us, which no row
* read: the ac bench judges code 0 on the amplifier.
tran 50p 1.0u 0 0.5n
rusage time

set supply = "$&v(vdd)[0]"
let half = v(vdd)[0] / 2
meas tran switch_ron_ohm find v(ron) at=120n
meas tran done_at when v(done)=$&half rise=1
let done_ns = (done_at - 151n) * 1e9
meas tran supply_current avg i(vsupply) from=800n to=1.0u
let power_mw = -supply_current * v(vdd)[0] * 1e3
meas tran trim5 find v(xdut.trim5) at=950n
meas tran trim4 find v(xdut.trim4) at=950n
meas tran trim3 find v(xdut.trim3) at=950n
meas tran trim2 find v(xdut.trim2) at=950n
meas tran trim1 find v(xdut.trim1) at=950n
meas tran trim0 find v(xdut.trim0) at=950n
let trim_code = 32*(trim5 gt half) + 16*(trim4 gt half) + 8*(trim3 gt half) + 4*(trim2 gt half) + 2*(trim1 gt half) + (trim0 gt half)
echo "done_ns = $&done_ns"
echo "power_mw = $&power_mw"
echo "trim_code = $&trim_code"
wrdata tone_top.txt v(outp, outn) v(emfp, emfn)
.endc
.end
