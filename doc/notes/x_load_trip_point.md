# X loads biased at their trip point

The first cut loaded X with diode-connected inverters (5 µm NMOS, 10 µm PMOS) biased at their
own trip point. Their conductance followed the corner as a trip-point inverter's gm does
(DR1 of the design review), so g_X moved from 2.31 mS at slow_cold to 6.69 mS at
fast_cold (loop bench, schematic). The loop gain moved from 3.38 to 1.74, the damping ζ from
0.53 to 1.18, and the top-code gain from 28.47 to 26.05 dB. That spread of 2.42 dB is wider
than the 2.0 dB that the fixed 26.02 dB gain range leaves, so the bottom code reached 2.45 dB at
slow_cold against the 2 dB limit.

The diodes were replaced by split-gate inverters whose gates are coupled from their own drain
and biased at the unit's current density (NMOS from bias_n, PMOS from a local diode). g_X then
held within -14 % and +9 % of typ, and ζ within 0.76 to 0.82. The gain-window note gives the
attempts that led to the final sizes.
