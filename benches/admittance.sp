* input admittance of the gate nets at the bottom and top codes
* ---------------------------------------------------------------------------
* admittance.sp    gate-net admittance of the transconductor at 400 MHz
* ---------------------------------------------------------------------------
* The setup is benches/ac_setup.spice with a zero-volt sense source on each
* gate net between the input network and the array, written by
* benches/admittance.sh into the run folder.

.include setup_sensed.spice

.control
set num_threads=1
op
set supply = "$&v(vdd)"

* code 0, then code 15
foreach code 00 15
  foreach segment 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $code = 15
      alter vseg$segment dc = $supply
    else
      alter vseg$segment dc = 0
    end
  end
  ac lin 3 350e6 450e6
  wrdata admittance_code{$code}.txt i(vsense_gp_n) v(gp_n_array) i(vsense_gp_p) v(gp_p_array) i(vsense_gn_n) v(gn_n_array) i(vsense_gn_p) v(gn_p_array)
  destroy
end
rusage time
.endc
.end
