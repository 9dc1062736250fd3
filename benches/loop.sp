* loop gain bench of the load's feedback and common-mode loops
* ---------------------------------------------------------------------------
* loop.sp    Tian loop gains, X and OUT admittances
* ---------------------------------------------------------------------------

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/fixture.spice
* KLU gives the loop figures of the default solver within 0.001 dB and 0.001
* degrees. With the amplifier's wire estimates the default solver took half
* as long again as KLU at typ (see the design note on bench CPU time).
.option method=gear reltol=1e-4 klu

* Source stepping alone, because every ac run repeats the operating point.
* Newton from zero fails on the amplifier, and gmin stepping then takes
* about 350 iterations at typ where source stepping takes about 100. The
* source nodes of the disabled pairs float at slow_cold, where source
* stepping then failed and ngspice fell back to its transient operating
* point, so every node gets a 1 TOhm shunt. The operating point of the first
* ac run is kept for the switch probe.
.option noopiter gminsteps=0 keepopinfo rshunt=1e12

* ---------------------------------------------------------------------------
* supply, quiet source and sampling loads
* ---------------------------------------------------------------------------
vsupply vdd  0 {vdd}
vemfp   emfp 0 0
vemfn   emfn 0 0
Xsource emfp emfn inp inn source_100ohm
Xloadp  outp 0 sampling_load
Xloadn  outn 0 sampling_load
Xprobe  outp ron 0 switch_probe

* ---------------------------------------------------------------------------
* amplifier with its loops open, top code, trim at mid-scale
* ---------------------------------------------------------------------------
* The amplifier's own core, wire estimates included, with each loop's port
* pair joined through the breaks below: outp, outn to fbp, fbn, bias_p to
* bias_p_network and cm_out to cm_gate. Its X nodes are xamp.xp and xamp.xn.
Xamp inp inn outp outn fbp fbn bias_p bias_p_network cm_out cm_gate 0
+    vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+    vdd 0 0 0 0 0 0 decision vdd 0 amplifier_core

* idle latch
* The idle comparator's SR latch has a metastable operating point, which
* source stepping finds unless one state is favoured.
rdecision decision 0 10meg

* ---------------------------------------------------------------------------
* loop breaks
* ---------------------------------------------------------------------------
* Each break is a series voltage probe from the driving side to the driven
* side and a current probe into the driving side. All stay at 0 V and 0 A,
* so every loop is closed at DC.
vbreakp outp   fbp            dc 0 ac 0
vbreakn outn   fbn            dc 0 ac 0
ibreakp 0      outp           dc 0 ac 0
ibreakn 0      outn           dc 0 ac 0
vbreakx bias_p bias_p_network dc 0 ac 0
ibreakx 0      bias_p         dc 0 ac 0
vbreako cm_out cm_gate        dc 0 ac 0
ibreako 0      cm_out         dc 0 ac 0

* ---------------------------------------------------------------------------
* admittance probes
* ---------------------------------------------------------------------------
iprobexp 0 xamp.xp dc 0 ac 0
iprobexn 0 xamp.xn dc 0 ac 0
iprobeop 0 outp dc 0 ac 0
iprobeon 0 outn dc 0 ac 0

.control
set num_threads=1
save ron outp outn xamp.xp xamp.xn bias_p cm_out
save vbreakp#branch vbreakn#branch vbreakx#branch vbreako#branch

* ---------------------------------------------------------------------------
* loop gains
* ---------------------------------------------------------------------------
* Tian: run 1 drives the voltage probes, run 2 the current probes, and
* T = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2)) from the driving side's
* voltage and the probe current. A differential break is driven in opposite
* phase and a common-mode break in phase. The differential and cmpath loops
* share one break and take its differential and common-mode halves.
* Every ac run repeats the operating point, so the differential runs also
* carry the xcm probes. The symmetric amplifier keeps the two modes apart.

* differential and xcm, voltage probes
alter vbreakp acmag = 1
alter vbreakn acmag = 1
alter vbreakn acphase = 180
alter vbreakx acmag = 1
ac dec 10 10e3 10e9
let differential_v1 = (v(outp) - v(outn))/2
let differential_i1 = (i(vbreakp) - i(vbreakn))/2
let xcm_v1 = v(bias_p)
let xcm_i1 = i(vbreakx)
set voltage_run = $curplot
let switch_ron_ohm = op1.ron
echo "switch_ron_ohm = $&switch_ron_ohm"
alter vbreakp acmag = 0
alter vbreakn acmag = 0
alter vbreakx acmag = 0

* differential and xcm, current probes
alter ibreakp acmag = 1
alter ibreakn acmag = 1
alter ibreakn acphase = 180
alter ibreakx acmag = 1
ac dec 10 10e3 10e9
let v1 = {$voltage_run}.differential_v1
let i1 = {$voltage_run}.differential_i1
let v2 = (v(outp) - v(outn))/2
let i2 = (i(vbreakp) - i(vbreakn))/2
let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
wrdata loop_differential.txt t

* gm2 and gm3 are AC-coupled, so loop_gain is the peak of |T|, not |T| at DC
let loop_gain = vecmax(mag(t))
echo "loop_gain = $&loop_gain"
let v1 = {$voltage_run}.xcm_v1
let i1 = {$voltage_run}.xcm_i1
let v2 = v(bias_p)
let i2 = i(vbreakx)
let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
wrdata loop_xcm.txt t
alter ibreakp acmag = 0
alter ibreakn acmag = 0
alter ibreakn acphase = 0
alter ibreakx acmag = 0

* cmpath
alter vbreakp acmag = 1
alter vbreakn acmag = 1
alter vbreakn acphase = 0
ac dec 10 10e3 10e9
let cmpath_v1 = (v(outp) + v(outn))/2
let cmpath_i1 = (i(vbreakp) + i(vbreakn))/2
set voltage_run = $curplot
alter vbreakp acmag = 0
alter vbreakn acmag = 0

alter ibreakp acmag = 1
alter ibreakn acmag = 1
ac dec 10 10e3 10e9
let v1 = {$voltage_run}.cmpath_v1
let i1 = {$voltage_run}.cmpath_i1
let v2 = (v(outp) + v(outn))/2
let i2 = (i(vbreakp) + i(vbreakn))/2
let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
wrdata loop_cmpath.txt t
alter ibreakp acmag = 0
alter ibreakn acmag = 0

* outcm
alter vbreako acmag = 1
ac dec 10 10e3 10e9
let outcm_v1 = v(cm_out)
let outcm_i1 = i(vbreako)
set voltage_run = $curplot
alter vbreako acmag = 0

alter ibreako acmag = 1
ac dec 10 10e3 10e9
let v1 = {$voltage_run}.outcm_v1
let i1 = {$voltage_run}.outcm_i1
let v2 = v(cm_out)
let i2 = i(vbreako)
let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
wrdata loop_outcm.txt t
alter ibreako acmag = 0

* ---------------------------------------------------------------------------
* X and OUT admittances, two-pole estimate
* ---------------------------------------------------------------------------
* A differential current into X, then one into OUT, gives the impedance
* matrix of the two nodes with every loop closed. Its inverse holds each
* node's admittance with the other one shorted, gm2 (y21) and gm3 (y12).
* Conductances are taken at 10 MHz and capacitances at 100 MHz.
* omega_n = sqrt(gm2*gm3/(C_X*C_OUT)), zeta = g_X/(2*omega_n*C_X).
alter iprobexp acmag = 1
alter iprobexn acmag = 1
alter iprobexn acphase = 180
ac dec 1 10e6 100e6
let z11 = (v(xamp.xp) - v(xamp.xn))/2
let z21 = (v(outp) - v(outn))/2
set x_run = $curplot
alter iprobexp acmag = 0
alter iprobexn acmag = 0

alter iprobeop acmag = 1
alter iprobeon acmag = 1
alter iprobeon acphase = 180
ac dec 1 10e6 100e6
let z11            = {$x_run}.z11
let z21            = {$x_run}.z21
let z12            = (v(xamp.xp) - v(xamp.xn))/2
let z22            = (v(outp) - v(outn))/2
let det            = z11*z22 - z12*z21
let y11            = z22/det
let y22            = z11/det
let g_x_ms         = 1e3*real(y11[0])
let c_x_ff         = 1e15*imag(y11[1])/(2*pi*frequency[1])
let gm2_ms         = 1e3*mag(z21[1]/det[1])
let g_out_ms       = 1e3*real(y22[0])
let c_out_ff       = 1e15*imag(y22[1])/(2*pi*frequency[1])
let gm3_ms         = 1e3*mag(z12[1]/det[1])
let omega_n_grad_s = 1e3*sqrt(gm2_ms*gm3_ms/(c_x_ff*c_out_ff))
let zeta           = g_x_ms/(2*omega_n_grad_s*c_x_ff*1e-3)
echo "g_x_ms = $&g_x_ms"
echo "c_x_ff = $&c_x_ff"
echo "gm2_ms = $&gm2_ms"
echo "g_out_ms = $&g_out_ms"
echo "c_out_ff = $&c_out_ff"
echo "gm3_ms = $&gm3_ms"
echo "omega_n_grad_s = $&omega_n_grad_s"
echo "zeta = $&zeta"
rusage time
.endc
.end
