* ac bench of the amplifier at the top gain code
* ---------------------------------------------------------------------------
* ac_top.sp    gain at the top code alone
* ---------------------------------------------------------------------------

.include $ROOT/benches/ac_setup.spice

.control
set num_threads=1

* every segment forward
foreach segment 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vseg$segment dc = $&supply
end
ac dec 10 10e6 10e9
let gain = db(v(outp) - v(outn))
meas ac gain_top_db find gain at=100e6
let switch_ron_ohm = op1.ron
echo "switch_ron_ohm = $&switch_ron_ohm"
rusage time
.endc
.end
