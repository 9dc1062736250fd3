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

Every figure in this datasheet comes from the schematic with junction areas and estimated wire
loads, from the run named beside it. Nothing has been extracted from a layout yet. The slow and
fast corners have been run once, but the blocks are not tuned for them yet.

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
| input_network | four 2 pF coupling capacitors, 16.5 kΩ gate bias resistors, input short of a 200 µm PMOS on the NMOS gate nets and a 72 µm NMOS on the PMOS gate nets |
| transconductor | 160 unit cells (84 always forward, 76 in 15 segments), unit inverters Wn 0.3 µm, Wp 0.6 µm, L 0.13 µm at 15 µA, one NMOS and one PMOS enable per pair, segment drivers |
| load | gm2 (Wn 10 µm, Wp 20 µm) from X to OUT coupled with about 25 ns, gm3 of five tailed unit cells from OUT to X crossed and coupled with about 120 ns, diode loads at X, X and OUT common-mode loops, gm2 gate short during calibration |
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

The figures at the typical corner (tt, 1.2 V, 27 °C) are listed in the following table. Each
was printed by the bench named in the last column during one `signoff run signoff/pga.toml`
on the schematic.

| parameter | condition | value | bench |
|---|---|---|---|
| gain | code 15, 100 MHz | 26.71 dB | ac |
| gain | code 0, 100 MHz | 0.69 dB | ac |
| gain step | largest distance from 1.735 dB | 0.448 dB | ac |
| -3 dB bandwidth | lowest over 16 codes | 1022 MHz | ac |
| phase at 400 MHz | largest distance from the mean over 16 codes | 0.006° | ac |
| input-referred noise | 200 MHz, code 15, source excluded | 1.58 nV/√Hz | noise |
| offset after trim | 10 mismatch samples, largest | 0.55 mV | calibration |
| offset before trim | 10 mismatch samples, largest | 5.26 mV | calibration |
| calibration time | enable just after a rising clock edge | 424.3 ns | calibration |
| slowest comparator decision | during calibration | 0.63 ns | calibration, in an earlier `signoff sim` at typ with the same comparator |
| whole-channel gain | calibrated, 5 mV tone at 100 MHz, code 15 | 26.81 dB | channel |
| supply power | tone at code 15 | 7.17 mW | channel |
| phase margin | lowest of the differential, X and OUT loops | 68.2° | loop |
| gm2-gm3 common-mode path | peak | -10.5 dB | loop |
| start-up settling | supply at 90 % to every bias node settled | 250 ns | startup |
| sampling switch on-resistance | bootstrapped, bench load | 89.6 Ω | every bench |

At the other corners the top-code gain ranges from 26.05 dB (fast_cold) to 28.47 dB
(slow_cold), so the bottom-code gain reaches 2.45 dB at slow_cold, outside its 0 to 2 dB window.
The loop gain rises at slow_cold and falls at fast_cold, and centring the gain ratio over the
corners is the next step of the design.

## 6. Plots

The plots in `doc/plots/` were made by `doc/plots/make_plots.py` from the typical-corner runs
of the ac and calibration benches. `gain_phase.png` shows gain and phase at the 16 codes, and
`calibration.png` shows the output during the offset search. The ac data come from `signoff sim signoff/pga.toml ac --corner typ` and the calibration data from the quiet typ run of `make tone-calibration`.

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

The ac figures at typ are compared in the following table. The schematic figures are those of
section 5, taken with estimated wire loads of 30 fF a gate net and 40 fF a node of X, and the
extracted figures come from `signoff sim signoff/pga.toml ac --corner typ` with the extracted
array.

| figure | schematic | extracted array |
|---|---|---|
| gain, code 15 | 26.71 dB | 26.11 dB |
| gain, code 0 | 0.69 dB | 0.09 dB |
| lowest -3 dB bandwidth | 1022 MHz | 868 MHz |
| phase spread at 400 MHz | 0.006° | 0.013° |

The extracted array costs 0.6 dB of gain at both ends of the range, because its gate nets carry
200 to 270 fF of wiring where the schematic estimated 30 fF. The top-code gain of the
analog configuration's ac bench, on the extracted array, is given in the following table for
the four corners.

| corner | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| gain, code 15 | 26.11 dB | 27.95 dB | 26.59 dB | 25.39 dB |

The fast_cold figure misses the specification's 26 dB, and is listed as pending. The 16-code
`ac` runs of `signoff/pga.toml` on the extracted array give, at fast_cold and slow_cold, a
bottom-code gain of -0.63 dB and 1.93 dB, a lowest bandwidth of 845 MHz and 778 MHz, and a phase
spread of 0.021° and 0.013°. The bottom-code gain at fast_cold misses its 0 to 2 dB window. The
whole channel, calibrated, gives a top-code gain of 26.19 dB at typ and 25.45 dB at fast_cold
(`signoff sim signoff/pga.toml channel`), against 26.81 dB and 26.13 dB on the schematic.
The picture of the layout is `doc/plots/layout.png`, written by `doc/plots/layout_plot.py` in
`make layout`.
