* ac bench of the amplifier over the 16 gain codes
* ---------------------------------------------------------------------------
* ac.sp    gain, bandwidth and phase at every code
* ---------------------------------------------------------------------------

.include $ROOT/benches/ac_setup.spice

.control
set num_threads=1

* one sweep per code, segments up to the code on
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  foreach segment 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $segment <= $code
      alter vseg$segment dc = $&supply
    else
      alter vseg$segment dc = 0
    end
  end
  ac dec 10 10e6 10e9
  wrdata ac_code{$code}.txt v(outp, outn)
  destroy
end
let switch_ron_ohm = op1.ron
echo "switch_ron_ohm = $&switch_ron_ohm"
rusage time
.endc
.end
