# PGA channel datasheet

## 1. Description

The channel is a differential IF amplifier for the receiver of a pulsed-coherent lidar, with a
4-bit gain code, 26 dB of gain range and a phase at 400 MHz that does not move with the code.
Gain is set by current steering in a transconductor of 160 identical split-gate unit cells. At
every code each unit has exactly one of its two inverter pairs conducting, forward or inverted,
so the devices and the capacitance at the summing node X are the same at every code. An
inverter load turns the current into the output voltage through a feedback transconductance
built from five of the same unit cells, so the gain is a ratio of unit counts. A 6-bit
current-steering DAC trims the output offset, and a StrongARM comparator senses the output
while the calibration logic runs a SAR search on the trim.

The transconductor is drawn, and its extracted netlist (capacitance only) is simulated in every
sign-off run. The other blocks are schematics with junction areas and estimated wire loads.
Each figure below names the run that made it and whether the array was extracted or
schematic. No figure comes from the channel model, which is not built yet.

## 2. Pins

The channel's pins are listed in the following table.

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| inp, inn | input | IF input, AC-coupled inside, from a 100 Ω differential source |
| outp, outn | output | IF output, each loaded by a sampling switch and 200 fF |
| gain3 to gain0 | input | gain code, 0 is the bottom code and 15 the top |
| enable | input | a rising edge starts calibration; low holds the logic in reset |
| clk | input | 20 MHz calibration clock |
| done | output | high once the trim code is held |

## 3. Blocks

The blocks are listed in the following table with their main sizes. All devices are 1.2 V
sg13_lv devices, and all resistors and capacitors are the kit's rhigh, rppd and cap_cmim.

| block | content |
|---|---|
| input_network | four 4 pF coupling capacitors, gate bias resistors of about 8.5 kΩ, input short of a 200 µm PMOS on the NMOS gate nets and a 72 µm NMOS on the PMOS gate nets |
| transconductor | 160 unit cells (84 always forward, 76 in 15 segments), unit inverters Wn 0.3 µm, Wp 0.6 µm, L 0.13 µm at 15 µA, one NMOS and one PMOS enable per pair, segment drivers |
| load | gm2 (Wn 10 µm, Wp 20 µm) from X to OUT coupled with about 25 ns, gm3 of five tailed unit cells from OUT to X crossed and coupled with about 120 ns, split-gate X loads biased by current (Wn 1.2 µm, Wp 2.4 µm, 60 µA), a 1.8 kΩ silicided resistor between xp and xn, a common-mode-only load at X, X and OUT common-mode loops, gm2 gate short during calibration |
| trim_dac | binary PMOS current sources of 1.4 µA a unit (86 µA of full scale at typ) steered to outp or outn, long NMOS sinks for the common-mode current |
| bias | long-channel beta multiplier on rppd with start-up, mirrored into a unit-density NMOS diode (bias_n, 60 µA) |
| comparator | StrongARM with an NMOS input pair (L 1 µm) and an SR latch of kit NOR gates |
| calibration logic | SystemVerilog, two-flop enable synchroniser, 6-bit SAR, thermometer gain decoder |

## 4. Operation

While enable is low the logic is in reset, the trim is at mid-scale and the gain pins set the
code. A rising edge on enable closes the input short, selects the top code and shorts gm2's
gate nets at once, so X and the feedback loop cannot disturb the output while the trim is
searched. The enable passes a two-flop synchroniser, after which the comparator is clocked
while clk is high and each trim bit is decided at the falling edge, MSB first. done rises with
the LSB, at most 425 ns after enable. The short is then released, the code is held and the
gain pins take over.

The largest input tone tolerated during calibration has not been stated yet: the run with a
1 mV, 100 MHz tone is listed in the design review table.

## 5. Performance

The figures are listed in the following table with the typical corner (tt, 1.2 V, 27 °C), the
worst of the four corners and its margin to the specification's limit. Each was printed by the
bench named in the last column during one `signoff run signoff/pga.toml`, with the
transconductor's extracted layout and the other blocks as schematics.

| parameter | condition | limit | typ | worst corner | margin | bench |
|---|---|---|---|---|---|---|
| gain | code 15, 100 MHz | ≥ 26 dB | 26.96 dB | 26.65 dB, slow_hot | 0.65 dB | ac |
| gain | code 0, 100 MHz | 0 to 2 dB | 0.94 dB | 1.48 dB, slow_cold | 0.52 dB | ac |
| gain step | largest distance from 1.735 dB | ≤ 0.3 dB (stretch) | 0.448 dB | 0.448 dB | missed by design | ac |
| -3 dB bandwidth | lowest over 16 codes | ≥ 600 MHz | 865 MHz | 700 MHz, slow_cold | 100 MHz | ac |
| phase at 400 MHz | largest distance from the mean over 16 codes | ≤ 3° | 0.013° | 0.019°, fast_cold | 2.98° | ac |
| input-referred noise | 200 MHz, code 15, source excluded | ≤ 4 nV/√Hz | 1.72 nV/√Hz | 1.97 nV/√Hz, slow_hot | 2.03 nV/√Hz | noise |
| offset after trim | 10 mismatch samples, largest | ≤ 2 mV | 0.49 mV | typ only | 1.51 mV | calibration |
| offset before trim | 10 mismatch samples, largest | ≤ 2 mV (stretch) | 6.97 mV, reads low | typ only | missed | calibration |
| calibration time | enable just after a rising clock edge | ≤ 500 ns | 424.3 ns | 424.3 ns | 75.7 ns | calibration |
| slowest comparator decision | during calibration, 10 samples | | 0.62 ns | typ only | | calibration |
| whole-channel gain | calibrated, 5 mV tone at 100 MHz, code 15 | ≥ 26 dB | 27.05 dB | 26.71 dB, slow_hot | 0.71 dB | channel |
| supply power | tone at code 15 | ≤ 14 mW | 7.91 mW | typ only | 6.09 mW | channel |
| phase margin | lowest of the differential, X and OUT loops | ≥ 45° | 66.4° | 60.7°, fast_cold | 15.7° | loop |
| gm2-gm3 common-mode path | peak | ≤ -6 dB | -12.1 dB | -11.3 dB, fast_cold | 5.3 dB | loop |
| start-up settling | supply at 90 % to every bias node settled | ≤ 1000 ns | 280 ns | 726 ns, slow_cold | 274 ns | startup |
| sampling switch on-resistance | bootstrapped, bench load | ≤ 250 Ω | 89.6 Ω | 125.2 Ω, slow_hot | 124.8 Ω | every bench |

The offset before trim is read while the output still settles from the operating point, which
sees the trim at code 0 instead of mid-scale, so that figure reads low and is listed as
pending.

Five mismatch samples of the ac bench at typ (`make mismatch-ac`, extracted array) give
top-code gains of 26.58 to 27.06 dB, bottom-code gains of 0.74 to 1.21 dB, phase spreads of
0.03° to 0.15° and lowest bandwidths of 845 to 911 MHz. The bottom code is the difference of 84
forward and 76 inverted units, so the units' mismatch moves its gain most.

The output amplitude at which a 100 MHz tone at the top code reaches -40 dBc of HD3 is 169 mV
differential peak at typ and 130 mV at slow_cold (`make linearity`, schematic array).

At the crossed corners (`make crossed`, extracted array) every row holds except the two gain
rows at ff, 1.08 V and 85 °C, where the top-code gain is 25.90 dB and the bottom-code gain
-0.12 dB. The design review table gives the whole crossed-corner table.

## 6. Plots

The plots in `doc/plots/` are drawn by `doc/plots/make_plots.py` from the runs that `make plots`
makes. These are the ac bench at each of the four corners and the calibration bench at typ with
the nominal sample only, each a `signoff sim signoff/pga.toml` run with the transconductor's
extracted layout (capacitance only) and the other blocks as schematics. The footnote of each
plot names its runs and the commit they ran at. The plots are listed in the following table.

| plot | content | runs |
|---|---|---|
| `gain_phase.png` | gain and phase against frequency at the 16 codes, with the 100 MHz gain and 400 MHz phase frequencies marked | ac at typ and slow_cold |
| `phase_codes.png` | phase at 400 MHz against the code, less the corner's mean over the 16 codes, with the ±3° limit and the ±1° stretch | ac at the four corners |
| `calibration.png` | output difference, trim code and done from power-up to after the held code | calibration at typ |
| `layout.png` | drawn layers of the transconductor array | `make layout` |

The runs behind the present plots give the figures in the following table, which agree with
the sign-off figures of section 5. The phase at 400 MHz falls by 0.02° to 0.03° from code 0 to
code 15 at every corner.

| corner | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| phase spread at 400 MHz | 0.013° | 0.016° | 0.010° | 0.019° |
| lowest bandwidth | 865 MHz, code 15 | 700 MHz, code 15 | 749 MHz, code 15 | 936 MHz, code 0 |

## 7. Layout of the transconductor

The transconductor is the drawn block. `layout/transconductor.py` places the kit's PCells in a
grid of 16 columns by 10 rows of unit cells at a pitch of 5.4 µm by 9.0 µm, with the segment
drivers in a column at the left edge and the supply and gate-net trunks at the edges. The unit
cell is drawn once as its forward half, and the inverted half is that drawing mirrored about the
cell's vertical axis. Each half holds its NMOS and PMOS signal pairs, each pair on one diffusion
with a shared source, and its two enable switches upright beside the pairs. The gp gate lines
run between the NMOS and PMOS pairs and the gn lines outside them, so that no gate line runs
next to one of the other polarity. xp and xn run as a pair of Metal3 stripes over every column,
and two Metal2 bars in each unit join the drain straps to them. The bars' heights alternate from
column to column, so that neither X net is nearer a gate line over the row. Each row carries on
Metal4 only the enable lines of the segments placed in it, and every line crosses every stripe
of the row. Poly lines tied to the rails stand beside the outer columns in place of the missing
neighbours' switch gates and form no device.

The placement map is given in the following table, with row 9 at the top as drawn. F is an
always-forward unit and a number is the segment of the code table. Every segment of even
size, and the always-forward group, is point-symmetric about the array's centre. The odd
segments have one unit off the symmetric pairs, and their centroids lie within 0.71 unit pitch
of the centre (segments 1 to 3, a single unit each next to the centre) and within 0.53 pitch
for the others.

| row | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 9 | F | F | F | F | F | F | F | F | F | F | F | F | F | F | F | F |
| 8 | F | F | F | F | 15 | 15 | 15 | 15 | 15 | 15 | 15 | 15 | F | F | F | F |
| 7 | 14 | 14 | 14 | 14 | 13 | 13 | 12 | 12 | 15 | 12 | 13 | 13 | 13 | 14 | 14 | 14 |
| 6 | F | F | F | F | 10 | 9 | 11 | 8 | 11 | 11 | 9 | 10 | F | F | F | F |
| 5 | F | F | F | F | F | 7 | 5 | 7 | 2 | 4 | 6 | F | F | F | F | F |
| 4 | F | F | F | F | F | 6 | 4 | 1 | 3 | 5 | 7 | F | F | F | F | F |
| 3 | F | F | F | F | 10 | 9 | 11 | 8 | 8 | 11 | 9 | 10 | F | F | F | F |
| 2 | 14 | 14 | 14 | 13 | 13 | 13 | 12 | 12 | 12 | 12 | 13 | 13 | 14 | 14 | 14 | 14 |
| 1 | F | F | F | F | 15 | 15 | 15 | 15 | 15 | 15 | 15 | 15 | F | F | F | F |
| 0 | F | F | F | F | F | F | F | F | F | F | F | F | F | F | F | F |

The checks and the figures of the drawn array are listed in the following table. They come
from `signoff run signoff/transconductor.toml` and `make admittance` at typ, on the extracted
array, with the other blocks as schematics.

| item | value |
|---|---|
| size, drivers and trunks included | 110.4 µm by 96.3 µm, 10,632 µm² |
| unit array alone | 86.4 µm by 90.0 µm |
| DRC, kit deck | no violation |
| LVS | 1980 devices and 23 ports match |
| extracted wiring capacitance | 3545 fF |
| coupling of gp_n, gp_p, gn_n, gn_p to xp less that to xn | 0.87, 0.07, -0.23, 0.26 fF (at most 8 fF) |
| forward coupling C_ff | 0.45 fF (at most 4 fF) |
| gate-net capacitance at 400 MHz, code 0 (same order) | 374, 458, 363, 393 fF |
| its change from code 0 to code 15 | -2.1, -4.2, +3.5, +3.2 fF |

The gate-net capacitance is the susceptance of each gate net at 400 MHz seen from the input
network, with the amplifier driven differentially, divided by 2π·400 MHz. The same deck
(`benches/admittance.sp` through `benches/run_corner.sh` at typ) on the schematic array, which
has no wire estimate, gives 144 fF (gp_n, gn_n) and 238 fF (gp_p, gn_p), and changes of at most
2.9 fF.

The gate nets of the extracted array carry 200 to 270 fF of wiring each, where the schematic
had estimated 30 fF, and that cost 0.6 dB of gain with the first 2 pF coupling capacitors. The
coupling capacitors are 4 pF, so the coupling ratio is about 0.9 again. The top-code gain of
the analog configuration's ac bench on the extracted array is given in the following table for
the four corners (`signoff run signoff/transconductor.toml`).

| corner | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| gain, code 15 | 26.96 dB | 27.50 dB | 26.65 dB | 27.01 dB |

The picture of the layout is `doc/plots/layout.png`, written by `doc/plots/layout_plot.py` in
`make layout`.
