* calibration bench: offset before and after the trim search
* ---------------------------------------------------------------------------
* calibration.sp    trim search, offsets and calibration time
* ---------------------------------------------------------------------------

.include $ROOT/circuits/channel.spice
.include $ROOT/circuits/calibration_logic.spice
.include $ROOT/benches/fixture.spice
.option method=gear reltol=1e-3 xtrtol=7 klu

* supply and 100 Ohm source, quiet until a 5 mV tone from 1.0 us
* calibration_tone puts a 100 MHz tone on the input during the search
.param calibration_tone=0
vsupply vdd 0 {vdd}
vemfp emfp tone_p dc 0 sin(0  2.5m 100e6 1.0u)
vemfn emfn tone_n dc 0 sin(0 -2.5m 100e6 1.0u)
vtonep tone_p 0 dc 0 sin(0 {calibration_tone/2} 100e6 0)
vtonen tone_n 0 dc 0 sin(0 {-calibration_tone/2} 100e6 0)
Xsource emfp emfn inp inn source_100ohm
Xloadp outp 0 sampling_load
Xloadn outn 0 sampling_load
Xprobe outp ron 0 switch_probe

* clock, enable just after the edge at 250 ns
* The gain pins fall to code 0 before enable and return to 15 during the
* search, so enable also carries the code change to the top code.
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
venable enable_source 0 pulse(0 {vdd} 251n 100p 100p 10u 20u)
vgain gain_source 0 pwl(0 {vdd} 150n {vdd} 150.1n 0 400n 0 400.1n {vdd})
Rclock clock_source clock 100
Renable enable_source enable 100
Rgain3 gain_source gain3 100
Rgain2 gain_source gain2 100
Rgain1 gain_source gain1 100
Rgain0 gain_source gain0 100

Xdut inp inn outp outn gain3 gain2 gain1 gain0 enable clock done vdd 0 channel

* logic outputs in reset for the operating point
* The co-simulated logic has not run when the operating point is solved, so
* its bridges sit at mid-rail. Without these levels the output starts 160 mV
* away and settles with about 70 ns into the window before enable.
.ic v(xdut.trim5)={vdd} v(xdut.trim4)=0 v(xdut.trim3)=0 v(xdut.trim2)=0 v(xdut.trim1)=0
+ v(xdut.trim0)=0 v(xdut.short)=0 v(xdut.comparator_clock)=0 v(done)=0
+ v(xdut.segment15)={vdd} v(xdut.segment14)={vdd} v(xdut.segment13)={vdd}
+ v(xdut.segment12)={vdd} v(xdut.segment11)={vdd} v(xdut.segment10)={vdd}
+ v(xdut.segment9)={vdd} v(xdut.segment8)={vdd} v(xdut.segment7)={vdd}
+ v(xdut.segment6)={vdd} v(xdut.segment5)={vdd} v(xdut.segment4)={vdd}
+ v(xdut.segment3)={vdd} v(xdut.segment2)={vdd} v(xdut.segment1)={vdd}

.control
set num_threads=1
save vdd outp outn emfp emfn done ron xdut.comparator_clock xdut.xamplifier.xcore.xcomparator.outm xdut.xamplifier.xcore.xcomparator.outp xdut.trim5 xdut.trim4 xdut.trim3 xdut.trim2 xdut.trim1 xdut.trim0
* A largest step of 0.7 ns keeps the tone's gain within 0.01 dB of a 0.65 ns
* run, the offsets within 0.001 mV, and the trim code and calibration time.
tran 50p 1.1u 0 0.7n
rusage time

let half = v(vdd)[0] / 2
meas tran switch_ron_ohm find v(ron) at=200n
meas tran done_at when v(done)=$&half rise=1
let time_ns = (done_at - 251n) * 1e9
meas tran trim5 find v(xdut.trim5) at=1.0u
meas tran trim4 find v(xdut.trim4) at=1.0u
meas tran trim3 find v(xdut.trim3) at=1.0u
meas tran trim2 find v(xdut.trim2) at=1.0u
meas tran trim1 find v(xdut.trim1) at=1.0u
meas tran trim0 find v(xdut.trim0) at=1.0u
let trim_code = 32*(trim5 gt half) + 16*(trim4 gt half) + 8*(trim3 gt half) + 4*(trim2 gt half) + 2*(trim1 gt half) + (trim0 gt half)
echo "time_ns = $&time_ns"
echo "trim_code = $&trim_code"
wrdata calibration.txt v(outp, outn) v(emfp, emfn)
wrdata trim.txt v(vdd) v(done) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
wrdata comparator.txt v(xdut.comparator_clock) v(xdut.xamplifier.xcore.xcomparator.outm) v(xdut.xamplifier.xcore.xcomparator.outp)
.endc
.end
