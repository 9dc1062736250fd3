# Gain window with every block drawn

Drawing the load, the input network, the trim DAC, the comparator and the bias raised the
top-code gain at slow_cold to 27.83 dB (ac, every block extracted, the X resistor at 2.95 kΩ),
so the bottom code reached 1.81 dB and kept only 0.19 dB of the 0.3 dB margin that the design
holds on both gain rows. The X resistor was the lever, because its tempco takes more from the
cold corners than from the hot ones. Three lengths were run, each as eight rsil pieces in
series, with every block extracted (`signoff sim signoff/amplifier.toml ac` at the four corners,
ac_top through `benches/run_corner.sh` at the fast_low_hot crossing, and the 16-code ac at
slow_cold for the bandwidth). These runs came before the OUT loop's cm_gate line and sense
divider were changed (see the note on the OUT loop margin), which moved the gain by 0.03 dB.

| piece | resistor | top code, slow_hot | top code, slow_cold | bottom-code margin, slow_cold | top code, fast_low_hot | bandwidth, slow_cold |
|---|---|---|---|---|---|---|
| 26.08 µm | 2.95 kΩ | 26.73 dB | 27.83 dB | 0.19 dB | 25.87 dB | 637 MHz |
| 21.0 µm | 2.4 kΩ | 26.63 dB | 27.69 dB | 0.33 dB | 25.76 dB | 631 MHz |
| 17.5 µm | 2.0 kΩ | 26.53 dB | 27.55 dB | 0.47 dB | 25.66 dB | 621 MHz |

The design takes 20 µm pieces, 2.3 kΩ, which keeps 0.57 dB on the top code at slow_hot and
0.40 dB on the bottom code at slow_cold with 630 MHz of bandwidth (the sign-off run). The
fast_low_hot crossing (ff, 1.08 V, 85 °C, bcs passives) misses both gain rows, 25.69 dB at the
top code and -0.33 dB at the bottom code (`make crossed`). Its top-code gain lies 1.93 dB under
slow_cold's, nearly the whole 2.02 dB that the fixed gain range leaves, and the resistor moves
both together, so no length holds the crossing and the four corners' margins at once. Extrapolating the three runs, a resistor of
about 3.4 kΩ (32 µm pieces, which the load's floorplan does not fit) would meet the crossing's
limits only with the bottom code at slow_cold within about 0.05 dB of its limit. Narrowing the spread needs a higher loop gain with gm3 re-centred, a
change to the load's unit counts (see the note on the gain window).
