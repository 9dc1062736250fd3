* ---------------------------------------------------------------------------
* ac_setup.spice    amplifier, source and load of the ac benches
* ---------------------------------------------------------------------------

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/fixture.spice
.option method=gear reltol=1e-4 klu

* Every ac call repeats the operating point, once a code. Newton from zero
* fails on the amplifier, so its first pass is skipped for source stepping
* alone: 207 Newton iterations at typ where gmin stepping takes 266, and the
* bench in about half the time. The source nodes of the disabled pairs
* float, which made source stepping fail at code 0 at slow_cold, so every
* node gets a 1 TOhm shunt, as in the loop bench. The first operating point
* is kept for the switch probe.
.option noopiter gminsteps=0 keepopinfo rshunt=1e12
.csparam supply={vdd}

* supply, source and load
vsupply vdd 0 {vdd}
vemfp emfp 0 dc 0 ac 0.5
vemfn emfn 0 dc 0 ac 0.5 180
Xsource emfp emfn inp inn source_100ohm
Xloadp outp 0 sampling_load
Xloadn outn 0 sampling_load
Xprobe outp ron 0 switch_probe

* amplifier, trim at mid-scale, comparator idle
Xamp inp inn outp outn short segment15 segment14 segment13 segment12 segment11
+ segment10 segment9 segment8 segment7 segment6 segment5 segment4 segment3 segment2
+ segment1 trim5 trim4 trim3 trim2 trim1 trim0 comparator_clock decision vdd 0 amplifier
vshort short 0 0
vclock comparator_clock 0 0
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vseg1  segment1  0 0
vseg2  segment2  0 0
vseg3  segment3  0 0
vseg4  segment4  0 0
vseg5  segment5  0 0
vseg6  segment6  0 0
vseg7  segment7  0 0
vseg8  segment8  0 0
vseg9  segment9  0 0
vseg10 segment10 0 0
vseg11 segment11 0 0
vseg12 segment12 0 0
vseg13 segment13 0 0
vseg14 segment14 0 0
vseg15 segment15 0 0
