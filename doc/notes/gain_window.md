# Gain window over the corners

## 1. Analysis

The code table fixes the gain range at 26.02 dB, so the top-code gain must stay between 26.02
and 28.02 dB for both gain rows to hold. The design keeps 0.3 dB from either limit, which
leaves 26.32 to 27.72 dB over the four corners. The top-code gain is K + 20·log10(LG/(1+LG)),
where K = (gm1/gm3)·C_c/(C_c + C_in) and LG = (gm2/g_OUT)·(gm3/g_X). At the loop gain of
about 2.2 a change of 1 in LG moves the gain by 8.686/(LG·(1+LG)), about 1.3 dB.

gm1/gm3 is a count of units, 160 against 5 in gm3, and K measured 30.2 dB at typ. The loop
gain is therefore held near 2.2 to centre the gain, and it was not raised. With 6 units in gm3
K falls to about 28.7 dB and the gain would need LG near 4.7, that is g_X near 2.6 mS and ζ
near 0.45. Holding ζ at 0.6 or more limits LG to about 3.4 and the typ gain to about 26.3 dB.
With 4 units the loop gain would have to fall to about 1.2, where the gain is twice as
sensitive to it.

Three effects spread the top-code gain over the corners:

- g_X of trip-point diode loads, the first cut's 2.42 dB (see the note on trip-point X loads)
- K, 0.70 dB above typ at slow_cold, 0.25 dB above at slow_hot and 0.16 dB below at fast_cold
- LG at slow_hot, 21 % below typ, because gm2's intrinsic gain and gm3/g_X both fall when hot

The first is removed by biasing the X loads by current. The second and third both make the
gain fall with temperature, and a silicided poly resistor between xp and xn, whose conductance
rises at cold and falls at hot, takes part of g_X to offset them (see the note on the gain's
temperature drift).

## 2. Attempts

Every attempt was run with the loop bench, and where a gain is given with the ac bench, at
the four corners on the schematic. Each corner's figures are listed as typ, slow_cold,
slow_hot and fast_cold. The attempts are listed in the following table.

| attempt | X loads | g_X (mS) | LG | ζ | common-mode path (dB) | top-code gain (dB) |
|---|---|---|---|---|---|---|
| first cut | trip-point diodes, 5 µm NMOS, 10 µm PMOS | 4.58, 2.31, 3.25, 6.69 | 2.13, 3.38, 2.29, 1.74 | 0.87, 0.53, 0.69, 1.18 | -10.5, -7.6, -7.6, -12.4 | 26.71, 28.47, not recorded, 26.05 |
| 1 | current-biased inverters, 3.6 µm, PMOS gates on bias_p | 4.68, 3.76, 4.50, 4.87 | 2.06, 2.07, 1.65, 2.35 | 0.82, 0.83, 0.90, 0.78 | -10.8, -11.4, -10.4, -10.0 | not run |
| 2 | as 1, 2.4 µm, PMOS gates on a local diode | 3.80, 3.02, 3.68, 3.93 | 2.54, 2.58, 2.02, 2.92 | 0.68, 0.67, 0.75, 0.65 | -9.1, -9.6, -8.7, -8.5 | not run |
| 3 | as 2, with a 3.6 µm NMOS common-mode pair | 3.98, 3.16, 3.88, 4.11 | 2.43, 2.46, 1.91, 2.79 | 0.72, 0.70, 0.79, 0.68 | -11.5, -12.0, -11.0, -10.7 | 27.25, 27.98, 26.84, 27.42 |
| 4 | as 3, 2.1 µm, with a 2 kΩ resistor | 4.82, 4.06, 4.46, 5.31 | 2.01, 1.92, 1.67, 2.18 | 0.86, 0.90, 0.91, 0.87 | -11.1, -11.6, -10.7, -10.4 | not run |
| 5 | as 4, 1.8 µm | 4.61, 3.89, not run, 5.08 | 2.10, 2.01, not run, 2.27 | 0.83, 0.86, not run, 0.84 | -10.8, -11.3, not run, -10.0 | 26.85, 27.40, 26.54, 26.90 |
| 6 | as 5, common-mode inverter pair of 3.0 µm | 4.59, 3.88, 4.24, 5.07 | 2.11, 2.01, 1.75, 2.28 | 0.83, 0.86, 0.86, 0.84 | -11.7, -12.3, -11.3, -11.0 | 26.67, 27.21, 26.37, 26.71 |
| 7 | as 6, 1.2 µm, 1.8 kΩ resistor | 4.28, 3.65, 3.94, 4.76 | 2.27, 2.14, 1.89, 2.43 | 0.78, 0.81, 0.81, 0.80 | -11.1, -11.6, -10.7, -10.4 | 26.87, 27.39, 26.61, 26.88 |
| 8 | as 7, common-mode inverter pair of 4.2 µm | 4.33, 3.69, 3.99, 4.82 | 2.24, 2.12, 1.86, 2.40 | 0.79, 0.82, 0.82, 0.81 | -12.2, -12.7, -11.8, -11.4 | 26.84, 27.36, 26.56, 26.85 |
| 9 | as 8, gate-bias resistors of 40 µm | 4.25, 3.67, 3.94, 4.67 | 2.23, 2.11, 1.86, 2.40 | 0.75, 0.80, 0.79, 0.74 | -11.9, -12.4, -11.5, -11.1 | 26.83, 27.35, 26.55, 26.84 |
| 10, final | as 9, common-mode pair of 7.2 µm on the sense node | 4.39, 3.77, 4.08, 4.80 | 2.16, 2.05, 1.80, 2.33 | 0.77, 0.82, 0.81, 0.76 | -12.5, -13.0, -12.1, -11.7 | 26.76, 27.28, 26.46, 26.79 |

Attempt 1 hid part of the X common-mode loop from the loop bench. Attempt 2 lost the
common-mode path budget. Attempt 3 met the spread target (1.14 dB) but reached 27.98 dB at
slow_cold, so the bottom code stood at 1.96 dB. The NMOS common-mode pair of attempts 3 to 5
drew its current through the units' PMOS, and its removal in attempt 6 lowered the gain by
about 0.18 dB at every corner. The sizes of attempt 7 were chosen from K and LG as measured in
attempt 6, which predicted its gains within 0.03 dB. Attempt 8 widened the common-mode pair
for margin on the common-mode path, and moved the gain by 0.03 dB or less. Attempt 9 shortened
the loads' gate-bias resistors for start-up (see the note on start-up and the X load
coupling). The bench's C_X, taken at 100 MHz, then includes about 30 fF from the high-pass
admittance of the AC-coupled loads, so its ζ reads 0.03 to 0.07 lower. Attempt 10 moved the
common-mode pair onto the X sense node, because its own midpoint slowed the transient benches
(see the note on the midpoint at X). The wider pair's output conductance lowered the gain by
about 0.08 dB, which was left, since every corner stays inside the window with margin.
After extraction the crossed corners spread the top-code gain over 1.60 dB, and ff at 1.08 V
and 85 °C fell out of the window (25.90 dB). Attempt 11 lengthened the X resistor from 1.8 kΩ to
3.1 kΩ, which raised the gain by 0.28 to 0.39 dB and put every corner and crossing between
26.18 and 27.89 dB (see the note on the crossed-corner misses).

## 3. Result

The table below is the result of attempt 10 on the schematic. The extracted array and attempt
11 moved these figures; the present ones are in the datasheet.

The final design's figures are listed in the following table (ac, loop, noise and startup
benches, schematic, the runs of attempt 10 at each corner). Phase margins are the lowest over
every crossing of each loop.

| figure | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| top-code gain (dB) | 26.76 | 27.28 | 26.46 | 26.79 |
| bottom-code gain (dB) | 0.74 | 1.26 | 0.44 | 0.77 |
| lowest bandwidth over the codes (MHz) | 1032 | 824 | 887 | 1084 |
| phase spread at 400 MHz (°) | 0.006 | 0.002 | 0.014 | 0.004 |
| g_X (mS) | 4.39 | 3.77 | 4.08 | 4.80 |
| ζ | 0.77 | 0.82 | 0.81 | 0.76 |
| loop gain | 2.16 | 2.05 | 1.80 | 2.33 |
| phase margin, differential loop (°) | 95.8 | 99.1 | 107.3 | 91.1 |
| phase margin, X common-mode loop (°) | 66.0 | 67.0 | 66.3 | 67.4 |
| phase margin, OUT common-mode loop (°) | 67.5 | 67.6 | 75.5 | 60.8 |
| gm3-gm2 common-mode path (dB) | -12.5 | -13.0 | -12.1 | -11.7 |
| start-up settling (ns) | 259 | 619 | 447 | 194 |
| input noise at 200 MHz (nV/√Hz) | 1.67 | 1.62 | 1.92 | 1.50 |

The top-code gain spreads over 0.83 dB, and g_X stays within -14 % and +9 % of typ. At typ
the calibration bench settled in 424.3 ns with the trim at code 31, and the channel bench gave
26.84 dB at the top code, 0.73 dB at the bottom code and 7.87 mW (first cut: 7.17 mW). The
figures come from the schematic, with the transconductor's wire estimates, which extraction
will replace.
