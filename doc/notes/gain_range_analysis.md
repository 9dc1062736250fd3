# Gain range analysis

The top-code gain of the amplifier is

    A = c · gm1 · gm2 / (gm2 · gm3 + g_X · g_OUT),

with c the input coupling divider, so A = K · LG/(1 + LG) with K = c · gm1/gm3 and
LG = gm2 · gm3/(g_X · g_OUT). With every block extracted it spans 25.69 dB (fast_hot) to
27.68 dB (ss, 1.32 V, -20 °C, wcs), while the window that keeps 0.3 dB on both gain rows is
26.32 to 27.72 dB. The code table fixes the range at 26.02 dB, so the spread must shrink from
1.99 dB to well under 1.40 dB before the window can be centred. This note takes the spread
apart and works both routes of the architecture's section 11 with the channel model on block
runs, before the load is redesigned.

## 1. Gain of the drawn amplifier

### 1.1 Runs

Every run below takes every block from its extracted layout (the netlists of commit 35fa75e)
and was made by hand at the eight points of the following table. The three crossings lie at
the edges of the supply and temperature ranges.

| point | process | vdd | temperature | passives |
|---|---|---|---|---|
| typ | tt | 1.20 V | 27 °C | typ |
| slow_cold | ss | 1.08 V | -20 °C | wcs |
| slow_hot | ss | 1.08 V | 85 °C | wcs |
| fast_cold | ff | 1.32 V | -20 °C | bcs |
| fast_hot | ff | 1.08 V | 85 °C | bcs |
| slow_cold_high | ss | 1.32 V | -20 °C | wcs |
| typ_low_hot | tt | 1.08 V | 85 °C | typ |
| fast_hot_wcs | ff | 1.08 V | 85 °C | wcs |

The runs are listed in the following table. The model bench's decks were run without its
mismatch replay, and the load's block deck was repeated with one element of the load removed
or added, so that each element's own admittance and noise are the difference of two block runs
at the same operating point.

| run | content |
|---|---|
| loop and ac_top benches (`benches/run_corner.sh`) | LG peak, unity crossings, common-mode path, X and OUT admittances at 10 MHz, top-code gain |
| model bench decks (`benches/model.sh` up to the model) | block figures, channel model, transistors' top-code gain |
| load block deck, element removed | gm3, X resistor, X loads, common-mode load, X sense divider, gm2's devices, OUT sense divider (netlist edited), trim DAC, comparator, sampling loads (deck edited) |
| load block deck, element added | one X-load element (a side) on each OUT node |
| operating point at the top code | PSP figures (vds, vdss, gm, gds, ids) of every device |
| common-mode admittances | the loop bench's circuit with common-mode currents into X and OUT |
| ac_top at fast_hot | one passives section switched to wcs at a time |
| gm2 device sweep | one NMOS and one PMOS at 609 µA and 0.5 to 0.55 V, length and width stepped |

The channel model gives the transistors' top-code gain within 0.01 to 0.19 dB at every point
(0.15 dB at fast_hot). The model's gains in section 2 carry each point's own error on the
drawn design as an offset, so the drawn column equals the transistors.

### 1.2 Terms of the gain

The terms at each point are listed in the following table. c is the gate-net voltage over the
source EMF at 100 MHz and gm1 the array's transconductance at the top code, both from the
model. gm2, gm3, g_X and g_OUT are the block runs' admittances at 200 MHz, the model's fit
frequency, where g_X and g_OUT read 3 % and 11 % above the loop bench's 10 MHz figures at
typ. LG is computed from these terms, the open-loop gain is c · (gm1/g_X) · (gm2/g_OUT), and
the share is 20 log(LG/(1 + LG)).

| point | c | gm1 (mS) | gm2 (mS) | gm3 (mS) | g_X (mS) | g_OUT (mS) | K (dB) | LG | share (dB) | open-loop gain | model (dB) | transistors (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.873 | 30.26 | 7.49 | 0.793 | 4.22 | 0.698 | 30.46 | 2.02 | -3.50 | 67 | 26.94 | 27.03 |
| slow_cold | 0.885 | 24.71 | 6.71 | 0.609 | 3.53 | 0.588 | 31.11 | 1.97 | -3.57 | 71 | 27.54 | 27.62 |
| slow_hot | 0.883 | 26.83 | 7.03 | 0.692 | 3.95 | 0.761 | 30.69 | 1.62 | -4.18 | 55 | 26.49 | 26.57 |
| fast_cold | 0.861 | 33.69 | 7.75 | 0.882 | 4.61 | 0.630 | 30.34 | 2.35 | -3.08 | 77 | 27.22 | 27.23 |
| fast_hot | 0.856 | 33.75 | 8.16 | 0.867 | 5.29 | 0.997 | 30.46 | 1.34 | -4.84 | 45 | 25.54 | 25.69 |
| slow_cold_high | 0.886 | 27.37 | 7.09 | 0.732 | 3.61 | 0.538 | 30.41 | 2.67 | -2.76 | 89 | 27.66 | 27.68 |
| typ_low_hot | 0.872 | 29.90 | 7.52 | 0.770 | 4.55 | 0.870 | 30.59 | 1.46 | -4.53 | 49 | 26.01 | 26.13 |
| fast_hot_wcs | 0.883 | 29.59 | 7.18 | 0.789 | 4.30 | 0.793 | 30.40 | 1.66 | -4.09 | 55 | 26.28 | 26.47 |

The share moves 2.08 dB, from -4.84 dB at fast_hot to -2.76 dB at slow_cold_high, and carries
the spread. K moves 0.77 dB and partly cancels it. Two parts of K do not track. c follows the
MIM capacitors' corner against the gates' MOS capacitance, 0.856 to 0.886 or 0.30 dB, lowest with
bcs passives. gm1/gm3 is 37.4 to 38.9 everywhere except slow_cold, where it reaches 40.6
(+0.53 dB against typ), because gm3's tails have lost their headroom there (section 1.4).

At fast_hot against typ the gain falls 1.34 dB with K unchanged. g_X rises 25 % and g_OUT
43 %, while gm2 and gm3 rise 9 %, so LG falls from 2.02 to 1.34. At slow_cold_high the units
and gm2 have their highest intrinsic gain, LG reaches 2.67 and the share is 0.74 dB above typ.

### 1.3 What makes up g_X and g_OUT

The parts of g_X and g_OUT at 200 MHz are listed in the following table, each from the
difference of two block runs, the units from the array's own output admittance at the top
code. The X loads' conductance is their gm above their 40 ns gate coupling. The rest at X is
gm2's gate networks and the wiring.

| node | part | typ (mS) | fast_hot (mS) | change (mS) |
|---|---|---|---|---|
| X | units' output conductance | 2.007 | 2.751 | +0.744 |
| | X loads | 0.867 | 1.006 | +0.140 |
| | X resistor (rsil) | 0.870 | 0.848 | -0.022 |
| | common-mode load | 0.327 | 0.459 | +0.132 |
| | gm3's drains | 0.076 | 0.123 | +0.047 |
| | X sense divider | 0.031 | 0.047 | +0.016 |
| | rest | 0.038 | 0.056 | +0.018 |
| | g_X | 4.216 | 5.292 | +1.076 |
| OUT | gm2's drains | 0.603 | 0.805 | +0.202 |
| | trim DAC | 0.068 | 0.154 | +0.086 |
| | OUT sense divider | 0.016 | 0.025 | +0.009 |
| | sampling loads | 0.006 | 0.006 | 0 |
| | gm3's gates | 0.004 | 0.007 | +0.002 |
| | comparator | 0.000 | 0.000 | 0 |
| | g_OUT | 0.698 | 0.997 | +0.299 |

The units' output conductance is half of g_X and makes 70 % of its rise. Against gm1 (+11.5 %)
it rises 37 %, so the units' intrinsic gain falls from 15.1 to 12.3 at the hot, low-supply
corner. It spans 1.57 mS (slow_cold) to 2.75 mS (fast_hot) over the eight points. At OUT,
gm2's drains make 86 % of g_OUT at typ and two thirds of its rise, and the trim DAC more than
doubles, from 0.068 mS to 0.154 mS, as its devices at OUT lose headroom (median margin 280 mV
at typ, 123 mV at fast_hot).
The X resistor barely moves between these two points but spans 0.65 mS (slow_hot) to
1.17 mS (fast_cold) over the eight.

### 1.4 Headroom

The margin beyond saturation, vds - vdss from the PSP operating point, of the worst device in
each signal-path group is listed in the following table (mV, vds / vdss / margin). The
common-mode load's devices sit at X beside the X loads, at the same density, and read the
same.

| group | device | typ | fast_hot |
|---|---|---|---|
| units, conducting | NMOS | 600 / 237 / 363 | 534 / 279 / 255 |
| | PMOS | 557 / 250 / 308 | 486 / 297 / 188 |
| gm2 | NMOS | 604 / 254 / 350 | 546 / 296 / 250 |
| | PMOS | 591 / 281 / 310 | 532 / 332 / 200 |
| gm3's units, conducting pair | NMOS | 412 / 243 / 168 | 379 / 282 / 97 |
| | PMOS | 378 / 243 / 136 | 338 / 292 / 46 |
| gm3's tails | NMOS | 206 / 200 / 7 | 184 / 234 / -50 |
| | PMOS | 204 / 201 / 3 | 179 / 244 / -65 |
| X loads and common-mode load | NMOS | 618 / 248 / 370 | 563 / 297 / 266 |
| | PMOS | 582 / 258 / 324 | 517 / 309 / 208 |

Every group keeps 100 mV at fast_hot except gm3. Its tails sit at the edge of saturation at
typ and in the linear region at fast_hot, and its PMOS pair keeps 46 mV. gm3's current
therefore does not follow the units' at the corners, which section 1.2 sees as gm1/gm3 at
slow_cold.

### 1.5 Passives at the hot, low-supply point

The passives' corner alone moves the gain 0.78 dB at ff, 1.08 V, 85 °C. The ac_top runs that
split it are listed in the following table, each at fast_hot with one library section
switched to wcs.

| passives | top-code gain | against fast_hot |
|---|---|---|
| bcs (fast_hot) | 25.686 dB | |
| capacitors wcs | 25.935 dB | +0.248 dB |
| resistors wcs | 26.237 dB | +0.551 dB |
| rppd alone wcs (bias reference) | 26.057 dB | +0.371 dB |
| rsil alone wcs (X resistor) | 25.826 dB | +0.140 dB |
| rhigh alone wcs (gate bias, dividers, gm3's bias replica) | 25.776 dB | +0.090 dB |
| all wcs (fast_hot_wcs) | 26.469 dB | +0.783 dB |

The capacitors act through c (0.856 to 0.883). The bias reference's rppd is the largest single
element. At bcs the units' and gm2's currents are 26 to 29 % above those at wcs (gm3's 17 %,
its tails being out of saturation), gm1 rises only 14 %, and at 1.08 V the higher currents
cost headroom, so the units' output conductance rises from 2.22 to 2.75 mS and the trim DAC's
from 0.13 to 0.15 mS. The X resistor comes after the capacitors, through its own ±14 %.

## 2. Routes

### 2.1 Method

Each route is worked on the eight points' block runs. A route changes only the load's
admittances and noise, in these ways:

- gm3's count n3 scales gm3's reverse admittance and its shares at X and at OUT by n3/5.
- X-load elements (one per side as drawn, 60 µA) and OUT-load elements (the same element on
  each OUT node) add their measured shares.
- The X resistor's share is removed.
- gm2's drain conductance at 200 MHz is scaled, and gm2's forward admittance and the
  capacitances added at X and OUT are given per case.
- A coupling corner is moved by the ratio of two first-order high-passes.

The gain, the lowest bandwidth over the codes, the feedback pair's damping and the input noise
come from the channel model with the changed load. The differential loop is the return ratio
of gm3, det(M)/det(M with gm3 zeroed) - 1, on the node matrix built from the block runs' full
sweeps (1 kHz to 10 GHz), so that the X loads' and the couplings' low-frequency behaviour is
kept. The common-mode path is -y12 · y21/(y11 · y22) from the amplifier's common-mode
admittances of X and OUT with every loop closed, with the route's elements added (the X
resistor carries no common mode), and its change is added to the loop bench's path. The code
is `model/routes.py`, run per point as `python3 -m model.routes RUN --without-gm3 ... --route
'{...}'`.

On the drawn design this model reads the loop bench's peak |T| 1.8 to 3.5 % high, the low
crossing up to 6 % low in frequency with 1.7 to 3.4° less margin, the high crossing 4 to 7 %
high with the margin within 1°, and the common-mode path 0.44 to 0.56 dB high. The lowest
bandwidth reads 17 MHz high at slow_cold (648 against 631 MHz).

gm3's count is re-centred for each case as a continuous number that centres the eight points'
gains on 27.02 dB. Three repairs that neither route makes by itself are worked as ideal
targets, each against typ:

- gm3 tracking: gm3's tails re-biased so that gm1/gm3 holds its typ value at every point.
- matched dividers: gm3's gate coupling given the input's ratio of MIM to gate capacitance, so
  that c and gm3's own divider follow the capacitors' corner together and K holds.
- DAC held: the trim DAC's output conductance at every point equal to typ's, 0.068 mS.

### 2.2 Route A, a small error term

Route A raises gm2/g_OUT 2.6 times at typ, which takes gm2's drain conductance to 0.29 of its
drawn value (0.603 to 0.174 mS, the other 0.095 mS of g_OUT left), with gm2 and every
capacitance unchanged. n3 comes to 6.54. Its loop then crosses at 0.38 to 1.76 MHz with 38 to
60° of margin, under the 45° limit at slow_cold_high and fast_cold. Lowering gm3's coupling
corner ten times, to about 125 kHz, moves it to 0.17 to 1.10 MHz with 71 to 92°.

No output stage at 1.08 V reaches that factor. A cascoded inverter stacks four devices that
need vdss + 100 mV each, 1.66 V at fast_hot at gm2's present density and about 1.24 V at
four times its width, against 1.08 V. A longer channel gains little, because the NMOS's output
conductance barely falls with length at this density. The gm2 pair at its 609 µA a side is
listed in the following table (gm2 device sweep at typ, with the gain ratio at fast_hot in
parentheses).

| length, width | gm (mS) | gds (mS) | gm/gds against drawn | gate capacitance against drawn | largest vdss |
|---|---|---|---|---|---|
| 0.13 µm, drawn | 7.91 | 0.545 | 1 | 1 | 282 mV |
| 0.13 µm, 2 × drawn | 10.69 | 0.656 | 1.12 (1.16) | 1.8 | 224 mV |
| 0.13 µm, 4 × drawn | 13.89 | 0.810 | 1.18 (1.23) | 3.3 | 185 mV |
| 0.26 µm, 2 × drawn | 8.32 | 0.363 | 1.58 (1.51) | 7.2 | 286 mV |
| 0.26 µm, 4 × drawn | 11.23 | 0.430 | 1.80 (1.82) | 13.4 | 223 mV |
| 0.26 µm, 8 × drawn | 14.51 | 0.518 | 1.93 (1.99) | 24.8 | 183 mV |

The buildable form of route A is therefore gm2 at 0.26 µm and four times the width, with its
coupling capacitors doubled to hold their divider. In the model this scales gm2 by 1.34 and
its drain conductance by 0.79, adds 146 fF at X and 58 fF at OUT, halves gm2's coupling
corner, and takes gm3's corner ten times lower. It raises gm2/g_OUT 1.6 times at typ (LG 3.9
with n3 = 5.88) and lowers gm2's vdss by about 60 mV, which the headroom at fast_hot gains.

### 2.3 Route B, a tracking error term

Route B removes the X resistor, builds g_X and g_OUT from X-load elements (current-biased
split-gate inverters at the units' density, whose conductance is their gm) at X and at OUT,
and re-centres gm3 for the lower LG. Its spread for each number of elements is listed in the
following table, with n3 re-centred (a = 1, b = 0 is the X resistor removed alone, and a = 0
strips X to the units and the common-mode load, which is not route B but is given for
comparison). Beyond the budget, no gm3 count of half a unit or more brings the gain up to the
window's centre.

| X-load elements a side | OUT-load elements, 0 | 0.5 | 1 | 2 |
|---|---|---|---|---|
| 0 | 1.87 dB | 2.28 dB | 2.72 dB | 3.74 dB |
| 1 (drawn) | 2.08 dB | 2.58 dB | 3.18 dB | beyond the budget |
| 2 | 2.29 dB | 2.98 dB | 3.64 dB | beyond the budget |
| 3 | 2.62 dB | 3.37 dB | beyond the budget | beyond the budget |

Every element added widens the spread. The error term cannot be made to track, because it
holds the units' own output conductance (half of g_X, +37 % at fast_hot) and gm2's (86 % of
g_OUT), and the gain budget forbids swamping them. gm1 is fixed by the array, so the open-loop
gain c · (gm1/g_X) · (gm2/g_OUT) must stay at least A · (1 + LG), 22.4 at LG = 0 for 27.0 dB,
against 45 to 89 today. At that budget the tracking elements reach only about 40 % of g_X and
g_OUT (a = 2, b = 0.5), while LG falls below 1 and the loop no longer suppresses the rest.
Loads that made 80 % of both at LG = 2 would need gm2 near 110 mS, about 15 times its
present transconductance and current. The lower gm3 also costs bandwidth, 532 MHz at
slow_cold with a = 2, b = 0.5 and 443 MHz with a = 2, b = 1 (model).

### 2.4 What the repairs are worth

The spread of each case with the repairs of section 2.1 added in turn is listed in the
following table (model, eight points, n3 re-centred each time).

| case | as worked | gm3 tracking | and matched dividers | and DAC held |
|---|---|---|---|---|
| drawn load | 2.00 dB | 2.29 dB | 2.11 dB | 1.54 dB |
| route A, gm2/g_OUT × 2.6 | 1.42 dB | 1.34 dB | 1.09 dB | 0.52 dB |
| route A, gm2 at 0.26 µm, 4 × width | 1.55 dB | | | 0.90 dB |
| route A, gm2 at 0.26 µm, 2 × width | 1.78 dB | | | 1.01 dB |
| route B, X resistor removed | 2.08 dB | | | 1.52 dB |
| route B, a = 2, b = 0.5 | 2.98 dB | | | 2.44 dB |

The trim DAC's conductance at the hot, low-supply corner is worth about 0.5 dB in every case.
gm3 tracking alone widens the spread of the drawn load, because gm3's present error happens to
offset c's capacitor corner at the two ends of the range (slow_cold_high with wcs, fast_hot
with bcs).

### 2.5 Figures of the routes

The top-code gain at each point is listed in the following table (model with each point's
offset, the drawn column from the transistors). Route A is given as worked (n3 = 6.54) and in
its buildable form with the three repairs (n3 = 5.88), route B with a = 2 and b = 0.5
(n3 = 3.10) and with a = 2 and b = 1 (n3 = 1.52).

| point | drawn | route A, × 2.6 | route A, 0.26 µm, repaired | route B, 2 and 0.5 | route B, 2 and 1 |
|---|---|---|---|---|---|
| typ | 27.03 dB | 27.04 dB | 27.20 dB | 27.42 dB | 27.44 dB |
| slow_cold | 27.62 dB | 27.73 dB | 27.23 dB | 28.28 dB | 28.38 dB |
| slow_hot | 26.57 dB | 26.98 dB | 26.85 dB | 26.66 dB | 26.54 dB |
| fast_cold | 27.23 dB | 27.05 dB | 27.23 dB | 27.80 dB | 27.84 dB |
| fast_hot | 25.69 dB | 26.31 dB | 26.57 dB | 25.53 dB | 25.20 dB |
| slow_cold_high | 27.68 dB | 27.33 dB | 27.47 dB | 28.51 dB | 28.84 dB |
| typ_low_hot | 26.13 dB | 26.67 dB | 26.70 dB | 26.10 dB | 25.88 dB |
| fast_hot_wcs | 26.47 dB | 26.68 dB | 27.07 dB | 26.46 dB | 26.30 dB |
| spread | 1.99 dB | 1.42 dB | 0.90 dB | 2.98 dB | 3.64 dB |

The other figures are listed in the following table as their range over the eight points.
The common-mode path is the loop bench's with the model's change. Power is the channel
bench's 8.10 mW at typ with the design currents of the elements changed: 60 µA a side for an
X-load element and 30 µA for a gm3 cell. The repaired route A also carries about 70 µA a side
for the common-mode load at OUT of section 3, and the re-biased gm3 tails are not counted.

| figure | drawn | route A, × 2.6 | route A, 0.26 µm, repaired | route B, 2 and 0.5 | route B, 2 and 1 |
|---|---|---|---|---|---|
| LG at 200 MHz | 1.34 to 2.67 | 4.08 to 10.1 | 2.82 to 4.66 | 0.54 to 1.00 | 0.20 to 0.35 |
| peak of the loop gain T | 1.41 to 2.69 | 4.69 to 10.4 | 3.25 to 4.94 | 0.55 to 1.00 | 0.20 to 0.35 |
| open-loop gain | 45 to 89 | 104 to 255 | 80 to 132 | 29 to 54 | 22 to 38 |
| low crossing, margin | 1.3 to 7.7 MHz, 85 to 124° | 0.38 to 1.76 MHz, 38 to 60° | 0.29 to 1.12 MHz, 85 to 96° | none | none |
| high crossing, margin | 304 to 460 MHz, 86 to 129° | 464 to 618 MHz, 59 to 79° | 464 to 585 MHz, 66 to 85° | none | none |
| common-mode path | -10.5 to -7.1 dB | +1.6 to +11.7 dB | -5.4 to -1.6 dB | -18.9 to -16.8 dB | -27.4 to -25.7 dB |
| common-mode path at the highest LG (slow_cold_high) | -7.1 dB | +11.7 dB | -1.6 dB | -16.8 dB | -25.7 dB |
| lowest bandwidth at slow_cold (model) | 648 MHz | 720 MHz | 764 MHz | 532 MHz | 443 MHz |
| damping ζ | 0.62 to 0.78 | 0.51 to 0.69 | 0.51 to 0.63 | 0.75 to 0.87 | 0.90 to 0.95 |
| input noise at 200 MHz, slow_hot (model) | 1.90 nV/√Hz | 1.91 nV/√Hz | 1.86 nV/√Hz | 1.91 nV/√Hz | 1.90 nV/√Hz |
| power at typ | 8.10 mW | 8.16 mW | 8.30 mW | 8.25 mW | 8.26 mW |

With route B the loop gain stays at or below 1, so |T| crosses 1 nowhere (it touches 1.00 at
slow_cold_high). The common-mode path of route A rises because gm2's lower output conductance
lowers OUT's common-mode conductance with it. The noise of every case moves by 0.05 nV/√Hz or
less, because the forward units set it. The model reads 0.1 nV/√Hz under the noise bench at
slow_hot (1.90 against 2.00 nV/√Hz).

## 3. Recommendation

Route A in its buildable form is recommended, with gm2 at 0.26 µm and four times its width,
its coupling capacitors doubled, gm3's coupling corner ten times lower, and three repairs
that neither route makes by itself: gm3's tails re-biased so that its current follows the
units', gm3's gate coupling given the input divider's ratio of MIM to gate capacitance, and a
trim DAC whose output conductance does not rise at 1.08 V and 85 °C. The model then gives
26.57 to 27.47 dB at the eight points, a spread of 0.90 dB against the 1.40 dB window, with
85 to 96° at the low crossing, 66 to 85° at the high one, 764 MHz at slow_cold and 8.3 mW.

Route B is rejected. Every tracking element that the gain budget allows widens the spread
(2.08 to 3.64 dB), because the units' and gm2's own output conductances stay in the error
term and LG falls below 1. It also loses bandwidth (443 to 532 MHz at slow_cold). Route A
as the architecture framed it, gm2/g_OUT 2.6 times higher, cannot be built at 1.08 V, and even
then it leaves 1.42 dB (0.52 dB with the three repairs).

The risks of the recommended design are these:

- Common-mode path. It reaches -5.4 to -1.6 dB, highest at slow_cold_high, against the
  -10 dB target (-7.1 to -10.5 dB today). About 1 mS of common-mode-only conductance a side at
  OUT brings it to -10.8 to -12.1 dB in the model. A load like the X side's common-mode load
  gives that with about 70 µA a side (0.17 mW), which the power figure includes.
- Low-frequency crossing. Its 85 to 96° rest on gm3's coupling corner at about 125 kHz (about
  1.2 µs, ten times today's) and gm2's at about 3 MHz. With gm3's corner as drawn the margin
  falls to 53 to 66°. The longer time constants also lengthen the settling after a gain-code
  change, which was not simulated.
- Bandwidth at slow_cold. The model gives 764 MHz, where it read 648 MHz for the drawn
  design's 631 MHz. The 146 fF that the wider gm2 adds at X is offset by its higher gm, and
  ζ falls to 0.51 to 0.63, so the figure leans on the model's capacitances at X and OUT.
- Headroom at fast_hot. gm3's tails (-65 mV) and PMOS pair (46 mV) miss the 100 mV beyond
  saturation today and must be re-biased. The wider gm2 gains about 60 mV. The units keep
  188 mV and the X-side loads 208 mV.
- Power. About 8.3 mW at typ against the 9 mW target.
- Noise. 1.86 nV/√Hz at slow_hot in the model (2.00 nV/√Hz on the noise bench for the drawn
  design) against the 2.2 nV/√Hz target.
- Centring. One gm3 unit moves the gain 1.09 to 1.14 dB. With whole units, 6 give 26.44 to
  27.32 dB, inside the window with 0.12 dB to spare at fast_hot, so the spread of 0.90 dB is
  what allows a whole count. A finer vernier is needed if the drawn result spreads wider.
- Ideal repairs. The three repairs are modelled as ideal, and each is worth 0.1 to 0.6 dB. A
  repair that tracks only in part leaves part of that in the spread.

Not run: neither route at transistor level, the crossings slow_cold_bcs, fast_cold_wcs,
slow_fast and fast_slow, the mismatch replay, and the bottom code, which the code table holds
26.01 dB under the top code.
