# Transient benches slowed by a midpoint at X

With the common-mode pair driven from its own resistive midpoint between xp and xn, the
calibration bench took 1064 s at typ and the channel bench 1346 s, against 243 s for the
calibration bench of the first cut run beside it on the same machine (`signoff sim`, typ,
schematic, no mismatch samples). The ac, loop and noise benches were not slowed. A 250 ns
piece of the calibration deck, run by hand with `rusage all`, showed the cause: 685 time points
and 2,096 iterations as before, but 171 s of matrix factoring against 8.5 s. The sparse
solver's ordering fills in badly when a new node is tied by resistors to both xp and xn and by
capacitors to gates whose drains are xp and xn. Without the pair, or with the pair driven from
the existing sense node xs instead, factoring took 7 to 8 s.

The pair now takes its gates from xs. That divider was made four times shorter, about 10 kΩ
Thevenin, so that xs follows X's common mode well past the 60 MHz where the common-mode path
peaks, and the pair was widened to 7.2 µm and 14.4 µm (360 µA a side) for the divider's 0.6.
The divider adds the same 31 µS a side to the differential g_X as the midpoint did. The
calibration bench then took 248 s and the channel bench 323 s at typ.
