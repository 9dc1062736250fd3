* linearity bench: 100 MHz tone of rising amplitude at the top code
* ---------------------------------------------------------------------------
* linearity.sp    HD3 of the amplifier against output amplitude
* ---------------------------------------------------------------------------

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/fixture.spice
.option method=gear reltol=1e-4 klu

* ---------------------------------------------------------------------------
* supply, stepped tone and sampling loads
* ---------------------------------------------------------------------------
* Each level adds a sine that starts on a zero crossing 60 ns after the last,
* so the EMF steps through 3, 4.5, 6.75, 10.125 and 15.1875 mV differential
* peak without a jump.
vsupply vdd  0 {vdd}
vlevel1p emfp  tone2p dc 0 sin(0 1.5m      100e6 0)
vlevel2p tone2p tone3p dc 0 sin(0 0.75m    100e6 60n)
vlevel3p tone3p tone4p dc 0 sin(0 1.125m   100e6 120n)
vlevel4p tone4p tone5p dc 0 sin(0 1.6875m  100e6 180n)
vlevel5p tone5p 0      dc 0 sin(0 2.53125m 100e6 240n)
vlevel1n emfn  tone2n dc 0 sin(0 -1.5m      100e6 0)
vlevel2n tone2n tone3n dc 0 sin(0 -0.75m    100e6 60n)
vlevel3n tone3n tone4n dc 0 sin(0 -1.125m   100e6 120n)
vlevel4n tone4n tone5n dc 0 sin(0 -1.6875m  100e6 180n)
vlevel5n tone5n 0      dc 0 sin(0 -2.53125m 100e6 240n)
Xsource emfp emfn inp inn source_100ohm
Xloadp  outp 0 sampling_load
Xloadn  outn 0 sampling_load
Xprobe  outp ron 0 switch_probe

* ---------------------------------------------------------------------------
* amplifier, top code, trim at mid-scale, short open, comparator idle
* ---------------------------------------------------------------------------
Xamp inp inn outp outn 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+    vdd 0 0 0 0 0 0 decision vdd 0 amplifier

.control
set num_threads=1
save outp outn emfp emfn ron

* 100 ps keeps 33 points in a period of the third harmonic.
tran 10p 300n 0 100p
rusage time

meas tran switch_ron_ohm find v(ron) at=10n
echo "switch_ron_ohm = $&switch_ron_ohm"
wrdata linearity.txt v(outp, outn) v(emfp, emfn)
.endc
.end
