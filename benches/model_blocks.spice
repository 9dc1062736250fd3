* ---------------------------------------------------------------------------
* model_blocks.spice    load, input network and trim DAC alone
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* ---------------------------------------------------------------------------
* load with its next stages, X and OUT held
* ---------------------------------------------------------------------------
* The OUT common-mode loop is opened at cm_gate, which is held at the
* channel's level so that gm2 keeps its bias.
vlxp    lxp     0 dc {op_xp}     ac 0.5
vlxn    lxn     0 dc {op_xn}     ac 0.5 180
vlop    lop     0 dc {op_outp}   ac 0
vlon    lon     0 dc {op_outn}   ac 0 180
vlbias  lbias_n 0 {op_bias_n}
vlcm    lcm     0 {op_cm_bias}
vlshort lshort  0 0
Xload   lxp lxn lop lon lop lon lcm_out lcm lbias_n lbias_p lshort vdd 0 load
Xltrim  lop lon vdd 0 0 0 0 0 lbias_n vdd 0 trim_dac
Xlcomp  lop lon 0 ldecision vdd 0 comparator
rldec   ldecision 0 10meg
Xlsampp lop 0 sampling_load
Xlsampn lon 0 sampling_load

* ---------------------------------------------------------------------------
* input network, input and gate nets held
* ---------------------------------------------------------------------------
vnip    nip     0 dc {op_inp}    ac 0
vnin    nin     0 dc {op_inn}    ac 0 180
vngpn   ngp_n   0 dc {op_gp_n}   ac 0
vngpp   ngp_p   0 dc {op_gp_p}   ac 0
vngnn   ngn_n   0 dc {op_gn_n}   ac 0 180
vngnp   ngn_p   0 dc {op_gn_p}   ac 0 180
vnbn    nbias_n 0 {op_bias_n}
vnbp    nbias_p 0 {op_bias_p}
vnshort nshort  0 0
Xinput  nip nin ngp_n ngp_p ngn_n ngn_p nbias_n nbias_p nshort vdd 0 input_network

* ---------------------------------------------------------------------------
* trim DAC, outputs held
* ---------------------------------------------------------------------------
vtop    top     0 {op_outp}
vton    ton     0 {op_outn}
vtbias  tbias   0 {op_bias_n}
vt5     t5      0 0
vt4     t4      0 0
vt3     t3      0 0
vt2     t2      0 0
vt1     t1      0 0
vt0     t0      0 0
Xtdac   top ton t5 t4 t3 t2 t1 t0 tbias vdd 0 trim_dac

* differential currents into the held nodes, for .noise
blxnoise lxnoise 0 v = i(vlxp) - i(vlxn)
blonoise lonoise 0 v = i(vlop) - i(vlon)
bngnoise ngnoise 0 v = i(vngpn) + i(vngpp) - i(vngnn) - i(vngnp)

.control
set num_threads=1
set numdgt=10
op

* ---------------------------------------------------------------------------
* trim transfer: code 0, each bit alone, full scale
* ---------------------------------------------------------------------------
* Current from the DAC into outp flows on into vtop, so i(vtop) - i(vton)
* is the differential current that the DAC delivers.
let zero = (i(vtop) - i(vton)) * 1e6
echo "trim_code00_ua = $&zero"

* The supply goes into the constants plot, which every later analysis sees.
set supply_text = "$&v(vdd)"
setplot const
let supply = $supply_text
foreach bit 0 1 2 3 4 5
  alter vt$bit dc = $&supply
  op
  let delivered = (i(vtop) - i(vton)) * 1e6
  echo "trim_bit{$bit}_ua = $&delivered"
  alter vt$bit dc = 0
end
foreach bit 0 1 2 3 4 5
  alter vt$bit dc = $&supply
end
op
let delivered = (i(vtop) - i(vton)) * 1e6
echo "trim_code63_ua = $&delivered"

* ---------------------------------------------------------------------------
* first sweep: load from X, input network from its input, short open
* ---------------------------------------------------------------------------
alter vnip acmag = 0.5
alter vnin acmag = 0.5
ac dec 10 1e3 10e9
let load_x_x = -(i(vlxp) - i(vlxn))
let load_out_x = -(i(vlop) - i(vlon))
let network_in_in = -(i(vnip) - i(vnin))
let network_gate_in = -(i(vngpn) + i(vngpp) - i(vngnn) - i(vngnp))
wrdata load_from_x.txt load_x_x load_out_x
wrdata network_from_input.txt network_in_in network_gate_in
destroy

* second sweep: load from OUT, input network from the gate nets
alter vlxp acmag = 0
alter vlxn acmag = 0
alter vlop acmag = 0.5
alter vlon acmag = 0.5
alter vnip acmag = 0
alter vnin acmag = 0
alter vngpn acmag = 0.5
alter vngpp acmag = 0.5
alter vngnn acmag = 0.5
alter vngnp acmag = 0.5
ac dec 10 1e3 10e9
let load_x_out = -(i(vlxp) - i(vlxn))
let load_out_out = -(i(vlop) - i(vlon))
let network_in_gate = -(i(vnip) - i(vnin))
let network_gate_gate = -(i(vngpn) + i(vngpp) - i(vngnn) - i(vngnp))
wrdata load_from_out.txt load_x_out load_out_out
wrdata network_from_gate.txt network_in_gate network_gate_gate
destroy

* input short closed, both sweeps of the network
alter vnshort dc = $&supply
ac dec 10 1e3 10e9
let network_in_gate = -(i(vnip) - i(vnin))
let network_gate_gate = -(i(vngpn) + i(vngpp) - i(vngnn) - i(vngnp))
wrdata network_short_from_gate.txt network_in_gate network_gate_gate
destroy
alter vngpn acmag = 0
alter vngpp acmag = 0
alter vngnn acmag = 0
alter vngnp acmag = 0
alter vnip acmag = 0.5
alter vnin acmag = 0.5
ac dec 10 1e3 10e9
let network_in_in = -(i(vnip) - i(vnin))
let network_gate_in = -(i(vngpn) + i(vngpp) - i(vngnn) - i(vngnp))
wrdata network_short_from_input.txt network_in_in network_gate_in
destroy

* gm2's gate short closed too, load from X, as during calibration
alter vnip acmag = 0
alter vnin acmag = 0
alter vlop acmag = 0
alter vlon acmag = 0
alter vlxp acmag = 0.5
alter vlxn acmag = 0.5
alter vlshort dc = $&supply
ac dec 10 1e3 10e9
let load_x_x = -(i(vlxp) - i(vlxn))
let load_out_x = -(i(vlop) - i(vlon))
wrdata load_short_from_x.txt load_x_x load_out_x
destroy

* ---------------------------------------------------------------------------
* noise currents at 200 MHz, shorts open
* ---------------------------------------------------------------------------
alter vlshort dc = 0
alter vnshort dc = 0
noise v(lxnoise) vlxp lin 1 200e6 200e6
let density = onoise_spectrum
echo "load_noise_x = $&density"
noise v(lonoise) vlxp lin 1 200e6 200e6
let density = onoise_spectrum
echo "load_noise_out = $&density"
noise v(ngnoise) vlxp lin 1 200e6 200e6
let density = onoise_spectrum
echo "network_noise_gate = $&density"
.endc
