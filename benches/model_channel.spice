* ---------------------------------------------------------------------------
* model_channel.spice    channel reference at the top code
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4 klu keepopinfo

* Source stepping alone, with every node shunted by 1 TOhm, as in the ac
* bench. At slow_cold gmin stepping took this deck 65 s and source stepping
* 25 s.
.option noopiter gminsteps=0 rshunt=1e12
.csparam supply={vdd}

* supply, source and load
vsupply vdd  0 {vdd}
vemfp   emfp 0 dc 0 ac 0.5
vemfn   emfn 0 dc 0 ac 0.5 180
Xsource emfp emfn inp inn source_100ohm
Xloadp  outp 0 sampling_load
Xloadn  outn 0 sampling_load

* amplifier, top code, trim at mid-scale, comparator idle
Xamp inp inn outp outn short segment segment segment segment segment segment segment
+ segment segment segment segment segment segment segment segment trim5 trim trim trim
+ trim trim comparator_clock decision vdd 0 amplifier
vshort   short            0 0
vclock   comparator_clock 0 0
vsegment segment          0 {vdd}
vtrim5   trim5            0 {vdd}
vtrim    trim             0 0

.control
set num_threads=1
set numdgt=10
ac dec 20 10e6 10e9
wrdata channel_ac.txt v(outp, outn)

* operating point for the block decks
setplot op1
foreach node gp_n gp_p gn_n gn_p xp xn bias_n
  let level = v(xamp.xcore.$node)
  echo "op_$node = $&level"
end
foreach node bias_p cm_bias
  let level = v(xamp.$node)
  echo "op_$node = $&level"
end
foreach node inp inn outp outn
  let level = v($node)
  echo "op_$node = $&level"
end

* ---------------------------------------------------------------------------
* trim in place, codes 0 and 63 against mid-scale
* ---------------------------------------------------------------------------
* The DAC as the amplifier wires it, so that the trim range the model
* replays includes the top level's connections.
let mid_mv = (v(outp) - v(outn)) * 1e3
alter vtrim5 dc = 0
op
let channel_trim_low_mv = (v(outp) - v(outn)) * 1e3 - op1.mid_mv
echo "channel_trim_low_mv = $&channel_trim_low_mv"
alter vtrim5 dc = $&supply
alter vtrim dc = $&supply
op
let channel_trim_high_mv = (v(outp) - v(outn)) * 1e3 - op1.mid_mv
echo "channel_trim_high_mv = $&channel_trim_high_mv"
.endc
