# Designs for the gain over the whole range

The analysis of the drawn amplifier (see the note on the gain range analysis) left the
top-code gain spread over 1.99 dB at the five corners and the crossings, almost all of it in
the loop term LG/(1 + LG), with the low end at fast_hot. This note records the load designs
that were run at transistor level to narrow it, and the design that was drawn.

## 1. Runs

Each design was run with the ac_top bench at the eight points of the analysis note (typ,
slow_cold, slow_hot, fast_cold, fast_hot, and the crossings slow_cold_high, typ_low_hot and
fast_hot_wcs) through `benches/run_corner.sh`, with every block but the load taken from its
extracted layout and the load simulated as a schematic with the kit's junction areas. The load
as drawn read 0.20 to 0.21 dB higher after extraction than as a schematic at typ, slow_cold,
fast_hot and slow_cold_high (first two rows of the table), so a schematic spread is centred on
about 26.82 dB to land on the window's centre after extraction. The loop bench was run on the
designs that were kept, at typ, slow_cold, fast_hot and slow_cold_high.

## 2. Designs tried

The top-code gain of each design is listed in the following table, in dB, with the spread over
the eight points. Every design from the third row on keeps gm3's long tails.

| design | typ | slow_cold | slow_hot | fast_cold | fast_hot | ss 1.32 V -20 °C | tt 1.08 V 85 °C | ff 1.08 V 85 °C wcs | spread |
|---|---|---|---|---|---|---|---|---|---|
| drawn load, extracted | 27.03 | 27.62 | 26.57 | 27.23 | 25.69 | 27.68 | 26.13 | 26.47 | 1.99 |
| drawn load, schematic | 26.82 | 27.43 | | | 25.49 | 27.47 | | | |
| 1: gm2 at 0.26 µm and four times the width, own bias | 26.54 | 27.20 | 26.44 | 26.48 | 25.25 | 27.22 | 25.88 | 26.17 | 1.97 |
| 2: gm3's tails at 0.5 µm and twice the width | 26.19 | 26.47 | 25.92 | 26.32 | 25.24 | 26.59 | 25.57 | 25.90 | 1.35 |
| 3: 2 without the X resistor | 26.76 | 27.17 | 26.45 | 26.95 | 25.82 | 27.15 | 26.12 | 26.37 | 1.35 |
| 3 with six gm3 units | 25.56 | 25.95 | 25.34 | 25.71 | 24.79 | 25.86 | 25.05 | 25.26 | 1.16 |
| 3 with a half-size sixth gm3 unit | 26.06 | 26.47 | 25.80 | 26.22 | 25.20 | 26.40 | 25.49 | 25.71 | 1.27 |
| 4: 3 with gm2 1.5 times wider on its own bias | 26.72 | 27.15 | 26.60 | 26.83 | 25.92 | 27.08 | 26.25 | 26.40 | 1.23 |
| 5: 4 with a common-mode load of 2 mS at OUT | 26.50 | 26.93 | 26.26 | 26.69 | 25.54 | 26.95 | 25.89 | 26.11 | 1.41 |
| 6: 5 with a common-mode load of 1 mS at OUT | 26.75 | 27.18 | 26.58 | 26.90 | 25.90 | 27.14 | 26.23 | 26.41 | 1.28 |
| 6 with one X-load finger in place of two | 26.91 | 27.34 | 26.76 | 27.05 | 26.09 | 27.28 | 26.41 | 26.59 | 1.25 |
| 2 with the tails at 0.13 µm | 27.39 | 28.35 | 27.19 | 27.47 | 26.21 | 28.05 | 26.69 | 26.81 | 2.14 |

Design 1 is the buildable output stage of higher intrinsic gain. Its device gains 1.8 times
in gm/gds, but its gate capacitance forms a divider with gm2's coupling capacitors that takes
a fifth of gm2 away (9.3 mS on the loop bench against 11.7 mS at the devices), and its
current rose with the longer channel. The loop gain did not rise and the spread stayed.

Design 2 lets gm3's current follow the units'. Its tails at 0.13 µm carried 21 µA at typ,
13 µA at slow_cold and 29 µA at fast_hot against 30 µA by design, because they sat in the
linear region under gm3's pairs. At 0.5 µm and twice the width they carry 24, 17 and 30 µA,
and gm1/gm3 no longer jumps at slow_cold. The same tails at 0.13 µm and twice the width (last
row) lose the tracking again. This is the largest single gain of the work, 0.64 dB.

Design 3 removes the X resistor. It raises the loop gain by taking 0.87 mS out of g_X, and
takes the rsil corner out of the gain, but its temperature drift had been offsetting the
loop's, so the spread stays at 1.35 dB and the gain rises 0.6 dB. The units' and the loads'
output conductance keep the differential DC level of X (section 6).

The loop gain is then raised at a fixed gm3 count, because six gm3 units (1.16 dB) or a
half-size sixth unit (1.27 dB) narrow the spread only by lowering the gain below the window.
Design 4 widens gm2 1.5 times at the same 600 µA on a local diode at its own density, which
lowers its vdss by about 60 mV and raises gm/gds by about 12 %. Designs 5 and 6 add the
common-mode-only load at OUT that the higher loop gain needs (see the note on the common-mode load at X). Its devices'
output conductance lowers the differential loop gain, so it is sized at 1 mS rather than 2 mS.

Runs of designs 4 to 6 that scaled the X loads' PMOS bias branch with the loads starved the
common-mode loads' PMOS and read 0.1 to 0.2 dB narrower. They are not listed, because the
common-mode loads' NMOS and PMOS currents then differ by up to 270 µA a side, which the units'
PMOS must carry.

The trim DAC's output conductance at fast_hot was tried on the extracted DAC in design 6,
with the sink devices twice as wide (no change at any point) and with the source devices twice
as wide (-0.07 dB at fast_hot). It was left as drawn.

## 3. Design drawn

Design 6 was drawn, with two more changes. The X common-mode load takes its gates through
capacitors from xp and xn rather than from the X sense node, which holds the common-mode path
under -10 dB after extraction (see the note on the common-mode load at X), and the X loads
are one unit inverter a side. The X loads' width is the vernier that centres the window, about
0.17 dB a unit inverter against 1.15 dB for one gm3 unit, and like gm3 they are split-gate
inverters at the units' density, so their conductance tracks. gm3's coupling was then
shortened against a start-up ring (see the note on the start-up ring of the higher loop gain).
The drawn load is listed in the following table against the load before the redesign.

| element | before | drawn |
|---|---|---|
| gm2 | NMOS 10 µm, PMOS 20 µm, NMOS gates from bias_n | NMOS 15 µm, PMOS 30 µm, NMOS gates from a local diode at gm2's density (600 µA at typ) |
| gm3 | five tailed units, tails 1.2 and 2.4 µm at 0.13 µm, coupled with about 120 ns through 14.1 µm capacitors | five tailed units, tails 2.4 and 4.8 µm at 0.5 µm, coupled with about 50 ns through 12.85 µm capacitors |
| X loads | NMOS 1.2 µm, PMOS 2.4 µm | NMOS 0.3 µm, PMOS 0.6 µm |
| X resistor | rsil, 2.3 kΩ between xp and xn | none |
| X common-mode load | gates from xs through two 14.1 µm capacitors | gates from xp and xn through four 5.8 µm capacitors |
| OUT common-mode load | none | NMOS 2.4 µm, PMOS 4.8 µm a side, gates from os, about 1 mS |

## 4. Figures of the drawn design

The top-code gain with every block extracted is listed in the following table, at the five
corners from `signoff sim signoff/amplifier.toml ac` and at the crossings from ac_top through
`benches/run_corner.sh`, on the drawn load with gm3 coupled at about 50 ns.

| point | process, supply, temperature, passives | top-code gain |
|---|---|---|
| typ | tt, 1.20 V, 27 °C, typ | 27.19 dB |
| slow_cold | ss, 1.08 V, -20 °C, wcs | 27.62 dB |
| slow_hot | ss, 1.08 V, 85 °C, wcs | 26.98 dB |
| fast_cold | ff, 1.32 V, -20 °C, bcs | 27.38 dB |
| fast_hot | ff, 1.08 V, 85 °C, bcs | 26.33 dB |
| crossing | ss, 1.32 V, -20 °C, wcs | 27.58 dB |
| crossing | tt, 1.08 V, 85 °C, typ | 26.64 dB |
| crossing | ff, 1.08 V, 85 °C, wcs | 26.83 dB |
| crossing | ss, 1.08 V, -20 °C, bcs | 27.32 dB |
| crossing | ff, 1.32 V, -20 °C, wcs | 27.63 dB |
| crossing | sf, 1.20 V, 27 °C, typ | 27.15 dB |
| crossing | fs, 1.20 V, 27 °C, typ | 27.26 dB |

The spread is 1.30 dB, and every point lies within 26.32 to 27.72 dB, with 0.01 dB to spare at
fast_hot and 0.09 dB at the ff, 1.32 V, -20 °C crossing. The stability and bandwidth rows at
the five corners are in the datasheet, section 6. The higher loop gain lowers the damping of
the X and OUT pair from 0.67 to 0.70 to 0.55 to 0.72 in the model (datasheet, section 8), and
the lowest bandwidth rises, 703 MHz at slow_cold against 630 MHz before.

## 5. Headroom at fast_hot

The margin beyond saturation (vds - vdss from the PSP operating point, schematic load with
every other block extracted) of gm3's devices at fast_hot is listed in the following table
for the three tail designs that were run. gm2 keeps 288 mV (NMOS) and 229 mV (PMOS), and the
X loads and both common-mode loads keep 208 mV or more.

| tails | NMOS pair | PMOS pair | NMOS tail | PMOS tail |
|---|---|---|---|---|
| 1.2 and 2.4 µm at 0.13 µm (before) | 97 mV | 46 mV | -50 mV | -65 mV |
| 2.4 and 4.8 µm at 0.13 µm | 97 mV | 51 mV | -21 mV | -37 mV |
| 2.4 and 4.8 µm at 0.5 µm (drawn) | 103 mV | 46 mV | -94 mV | -115 mV |

X sits 0.56 V above vss and 0.52 V below vdd at fast_hot, and each side of gm3 stacks a tail
under a pair whose vdss is 0.29 V, so a pair with 100 mV to spare leaves its tail 0.13 V,
under its own vdss. No tail design gives both the 100 mV target, and the long tails, which sit
deepest in the linear region, are the ones whose current follows the units' (section 2). The
tails carry no differential signal and act as degeneration for the common mode. The PMOS
pair's 46 mV stands in the pending list as a missed target.

## 6. Differential level of X

Without the X resistor the differential DC level of X is set by the output conductance of the
units, gm3 and the loads at X. Five mismatch samples at each of three corners
(`benches/mismatch_levels.sh` with every block extracted, seeds 1 to 5) are listed in the
following table.

| corner | X difference, worst | OUT difference before trim, worst | closest node to a rail |
|---|---|---|---|
| typ | 13.8 mV | 61.8 mV | 0.557 V |
| slow_cold | 12.9 mV | 61.8 mV | 0.498 V |
| fast_hot | 12.5 mV | 52.1 mV | 0.490 V |

The X difference stays under half of what the same five seeds gave with the resistor in place
(30.8 mV worst, schematic, see the note on the X differential level), and every node keeps
0.49 V from either rail. Which of the changed elements narrowed it was not taken apart.
