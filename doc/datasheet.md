# PGA channel datasheet

## 1. Description

The channel is a self-calibrating, phase-invariant programmable-gain IF amplifier for the
receiver of a pulsed-coherent lidar, on IHP SG13G2 with 1.2 V sg13_lv devices. It is
differential, with a 4-bit gain code over 26.02 dB in nominal steps of 1.735 dB, and its
phase at 400 MHz does not move with the code. Range is taken from the carrier phase, so a
phase step between codes would appear as a distance error.

Gain is set by current steering in a transconductor of 160 identical split-gate unit cells.
At every code each unit has exactly one of its two inverter pairs conducting, forward or
inverted, so the devices and the capacitance at the summing node X are the same at every
code. An inverter load turns the current at X into the output voltage through a feedback
transconductance gm3 built from five of the same cells, so the gain is a ratio of unit
counts. A 6-bit current-steering DAC trims the output offset, and a StrongARM comparator
senses the output while the calibration logic runs a SAR search on the trim.

The transconductor is drawn, and its extracted netlist (capacitance only) is simulated in
every sign-off run. The other blocks are schematics with junction areas and estimated wire
loads. Every figure below names the run that made it and whether it comes from the extracted
array, the schematic, the model, a logic simulation or the flow. The channel model and the
logic flow are not finished, and their figures are marked `FILL`.

## 2. Pins

The channel's pins are listed in the following table.

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| inp, inn | input | IF input, AC-coupled inside, driven from a 100 Ω differential source |
| outp, outn | output | IF output, each side loaded by a sampling switch and 200 fF |
| gain3 to gain0 | input | gain code, 0 is the bottom code and 15 the top |
| enable | input | a rising edge starts calibration, and low holds the logic in reset |
| clk | input | 20 MHz calibration clock |
| done | output | high once the trim code is held |

## 3. Blocks

Each block is one subcircuit in `circuits/`, and `channel.spice` joins them. The blocks are
listed in the following table with their main devices (W/L in µm, all L = 0.13 µm unless
given) and the design currents written in the netlists at typ. Resistors are the kit's rhigh,
rppd and rsil, and capacitors are cap_cmim.

| block | element | devices | current |
|---|---|---|---|
| input_network | coupling | four capacitors of 51.6 µm square, 4 pF each, one per gate net | |
| | gate bias | rhigh 0.5/2.5, about 8.5 kΩ, to bias_n and bias_p | |
| | input short | PMOS 200 (40 fingers) on the NMOS gate nets, NMOS 72 (16 fingers) on the PMOS gate nets, 40 Ω at slow_cold | |
| transconductor | unit cell | four split-gate inverters, NMOS 0.3, PMOS 0.6, enables NMOS 1.0 and PMOS 2.0 per pair | 30 µA per unit (15 µA per inverter) |
| | array | 160 units, 84 always forward and 76 in 15 segments, 1980 devices | 4.8 mA |
| | segment drivers | two inverters per segment, NMOS 1.0, PMOS 2.0 | |
| load | gm2, X to OUT | NMOS 10 (4 fingers), PMOS 20 (8 fingers), coupled with about 25 ns | |
| | gm3, OUT to X | five tailed unit cells, tails NMOS 1.2 and PMOS 2.4, crossed, coupled with about 120 ns | 30 µA per cell |
| | X loads | split-gate inverters NMOS 1.2, PMOS 2.4 (4 fingers), biased by current | 60 µA per side |
| | X resistor | rsil 0.5/128 between xp and xn, 1.8 kΩ | |
| | common-mode load at X | inverter pair NMOS 7.2, PMOS 14.4 (24 fingers), gates from the X sense node | 360 µA per side |
| | common-mode loops | PMOS-input amplifiers (pair 4/0.5) for X (two in parallel) and OUT | 4 µA tail each |
| | gm2 gate short | PMOS 10, NMOS 4, closed during calibration | |
| trim_dac | sources | 63 PMOS units of 2/4 in binary cells of 32 to 1, steered to outp or outn | 1.4 µA per unit, 86 µA full scale |
| | common-mode sinks | NMOS 2/4, nine elements per side | 31.5 units per side |
| bias | core | beta multiplier, NMOS 10/2 with K = 8 under self-cascodes 40/0.5, rppd 1/27.5 of about 7.2 kΩ, start-up | 15 µA per branch |
| | output | PMOS 4 × 16/2 into an NMOS diode of four 0.3 fingers (bias_n), 2 pF decoupling | 60 µA |
| comparator | StrongARM | input pair NMOS 4/1, latch 2/0.3, tail NMOS 2, SR latch of sg13g2_nor2_1 | clocked only |
| calibration logic | SystemVerilog | `rtl/calibration.sv`, two-flop synchroniser, 6-bit SAR, thermometer decoder, kit buffers at the outputs | |

The segment sizes give the code table below, in net units (forward less inverted).

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| segment size | | 1 | 1 | 1 | 2 | 2 | 2 | 3 | 3 | 4 | 4 | 5 | 7 | 10 | 14 | 17 |
| net units | 8 | 10 | 12 | 14 | 18 | 22 | 26 | 32 | 38 | 46 | 54 | 64 | 78 | 98 | 126 | 160 |

## 4. Operation

In normal operation enable is high, done is high, the input short and gm2's gate short are
open, and the gain pins select the code through the thermometer decoder. The trim code found
by the last calibration is held until enable falls. While enable is low the logic is in
reset, the trim is at mid-scale (code 32) and the gain pins still set the code.

A rising edge on enable starts calibration. It closes the input short, shorts gm2's gate
nets and selects the top code at once, so the channel settles at the top code while enable
passes the two-flop synchroniser, and neither X nor the feedback loop reaches the output
during the search. The comparator is then clocked while clk is high, and each trim bit is
taken at the falling edge of clk, MSB first. done rises with the LSB, the short and the gm2
gate short are released with it, and the gain pins take over.

The timing is listed in the following table for enable 1 ns after a rising clk edge at
20 MHz, close to the worst phase. Times are from `signoff sim signoff/pga.toml calibration --corner
typ --samples 0` (commit 5ad08b8, extracted array), read at mid-supply on the comparator
clock and on done.

| event | clk edge | time after enable |
|---|---|---|
| short, gm2 gate short and top code on, trim at 32 | enable | 0 ns |
| synchroniser, first and second flop | rising | 49 ns, 99 ns |
| comparator clocked, six pulses | high | first from 149.3 ns to 174.3 ns, then every 50 ns |
| trim bits 5 to 0 decided | falling | 174.3, 224.3, 274.3, 324.3, 374.3, 424.3 ns |
| done, short and gm2 gate short released | falling | 424.3 ns |

The logic testbench (`make logic-bench`, 3,201 calibrations with the enable phase swept over
one period in 1 ns steps at every threshold code) gives done at most 424.5 ns after enable.

## 5. Performance

The figures are listed in the following table against every row of the specification's
limits. They come from one `signoff run` of each configuration, `signoff/pga.toml` and
`signoff/transconductor.toml`, on the circuits of commit 00226e7 (unchanged since), with the
transconductor's extracted layout and the other blocks as schematics. The corners are typ
(tt, 1.2 V, 27 °C), slow_cold and slow_hot (ss, 1.08 V, -20 °C and 85 °C, wcs passives) and
fast_cold (ff, 1.32 V, -20 °C, bcs passives). The margin is the worst corner's distance from
the limit, and a negative margin is a miss.

| row | parameter | limit | typ | worst corner | margin | source |
|---|---|---|---|---|---|---|
| gain_top | gain, code 15, 100 MHz | ≥ 26 dB | 26.96 dB | 26.65 dB, slow_hot | 0.65 dB | extracted array |
| gain_top (transconductor) | as above, ac at code 15 alone | ≥ 26 dB | 26.96 dB | 26.65 dB, slow_hot | 0.65 dB | extracted array |
| gain_bottom | gain, code 0, 100 MHz | 0 to 2 dB | 0.94 dB | 1.48 dB, slow_cold | 0.52 dB | extracted array |
| bandwidth | lowest -3 dB bandwidth over 16 codes | ≥ 600 MHz | 865 MHz | 700 MHz, slow_cold | 100 MHz | extracted array |
| phase | 400 MHz phase, largest distance from its mean over 16 codes | ≤ 3° | 0.013° | 0.019°, fast_cold | 2.98° | extracted array |
| offset | input-referred after trim, code 15, 10 samples, largest | ≤ 2 mV | 0.49 mV | typ only | 1.51 mV | extracted array |
| calibration_time | enable to done | ≤ 500 ns | 424.3 ns | 424.3 ns, every corner | 75.7 ns | extracted array |
| noise | input-referred, 200 MHz, code 15, source excluded, from .noise | ≤ 4 nV/√Hz | 1.72 nV/√Hz | 1.97 nV/√Hz, slow_hot | 2.03 nV/√Hz | extracted array |
| power | supply, tone at code 15 | ≤ 14 mW | 7.91 mW | typ only | 6.09 mW | extracted array |
| phase_stretch | as phase (stretch) | ≤ 1° | 0.013° | 0.019°, fast_cold | 0.98° | extracted array |
| gain_step_stretch | largest distance of a step from 1.735 dB (stretch) | ≤ 0.3 dB | 0.448 dB | 0.448 dB, every corner | -0.148 dB, missed by design | extracted array |
| offset_before_trim | input-referred, trim at mid-scale, 10 samples, largest (stretch) | ≤ 2 mV | 6.97 mV, reads low | typ only | -4.97 mV, missed | extracted array |
| function_typ | whole channel calibrated, 100 MHz tone at code 15 | ≥ 26 dB | 27.05 dB | typ only | 1.05 dB | extracted array |
| function | as function_typ | ≥ 26 dB | 27.05 dB | 26.71 dB, slow_hot | 0.71 dB | extracted array |
| feedback_stability | lowest phase margin of the differential, X and OUT loops | ≥ 45° | 66.4° | 60.7°, fast_cold | 15.7° | extracted array |
| common_mode_stability | peak of the gm2-gm3 common-mode path | ≤ -6 dB | -12.1 dB | -11.3 dB, fast_cold | 5.3 dB | extracted array |
| startup | supply at 90 % until every self-biased node settles | ≤ 1000 ns | 280 ns | 726 ns, slow_cold | 274 ns | extracted array |
| model_agreement | model against transistors, top-code gain | ≤ 0.5 dB | FILL | FILL | FILL | model |
| logic_bench | failures of the self-checking testbench | 0 | 0 | no corner | 0 | logic simulation |
| logic_reset | unknown outputs in the reset test | 0 | 0 | no corner | 0 | logic simulation |
| flow_setup | setup slack, slow and fast corners, 5 % derate | ≥ 0 ns | FILL | FILL | FILL | flow |
| flow_hold | hold slack, slow and fast corners, 5 % derate | ≥ 0 ns | FILL | FILL | FILL | flow |
| flow_routing | routing violations | 0 | FILL | FILL | FILL | flow |

The bottom-code gain is lowest at slow_hot (0.63 dB, 0.63 dB above its lower limit). The
bench's bootstrapped sampling switch measures 89.6 Ω at typ and at most 125.2 Ω (slow_hot)
against its 250 Ω bound, and the slowest comparator decision during calibration is 0.62 ns.

The rows and targets that are not met are listed below, each with its entry in
`signoff/pending` where it has one.

- gain_step_stretch is missed by design. Segments of two units cannot give the nominal step
  near 12 to 14 and 98 to 126 net units, and finer steps would need 320 units or fractional
  cells.
- offset_before_trim reads low. The bench reads it while the output still settles from an
  operating point solved with the trim at code 0, so the figures (0.17 to 6.97 mV) do not
  give the settled offset (`offset_before_window`).
- startup meets its limit, but 726 ns at slow_cold is 26 ns over the 700 ns worst-corner
  target of the architecture (section 5), where the output's differential settling now
  finishes last (`startup_budget`).
- At ff, 1.08 V and 85 °C (`make crossed`, extracted array) the top-code gain is 25.90 dB and
  the bottom-code gain -0.12 dB, so both gain rows miss at that crossing
  (`crossed_fast_low_hot`). The input short's PMOS reaches 51.5 Ω (ff, 1.32 V, -20 °C, wcs)
  and 56.3 Ω (fs) against its 40 Ω target (`crossed_input_short`). The other 90 judged rows
  at the five crossings are met.
- The loop bench's formula damping reads 0.49 to 0.52 on the extracted array against the
  0.6 target, while the 16-code responses peak at most 0.03 dB (`zeta_extracted`).
- The transconductor configuration's gain_top is met but stays open, because the other five
  blocks have no layout, which is by design until every row stands.
- model_agreement, flow_setup, flow_hold and flow_routing wait for the channel model and the
  logic flow.

## 6. Mismatch statistics

All samples take the kit's mismatch libraries with fixed seeds 1 to N. The results are
listed in the following table.

| run | netlist | samples | result |
|---|---|---|---|
| calibration bench of `signoff run signoff/pga.toml` | extracted array | 10 at typ | offset after trim 0.07 to 0.49 mV, before trim 0.17 to 6.97 mV (reads low), slowest decision 0.62 ns |
| `make mismatch-ac` | extracted array | 5 at typ | top-code gain 26.58 to 27.06 dB, bottom-code gain 0.74 to 1.21 dB, phase spread 0.03° to 0.15°, lowest bandwidth 845 to 911 MHz |
| `make mismatch-dc` | schematic, 2 pF coupling | 10 at typ, slow_cold and fast_cold | X common-mode error -30.4 to +31.8 mV and OUT -29.6 to +48.9 mV against the nominal sample, bound ±50 mV |
| `make trim-range` | schematic, 2 pF coupling | 10 at slow_cold and fast_cold | final trim codes 1 to 43 (slow_cold) and 5 to 37 (fast_cold), never 0 or 63 |
| comparator block bench `block_comparator.sp` | schematic | 10 at typ | offset sigma 3.7 mV |

The bottom code is the difference of 84 forward and 76 inverted units, so unit mismatch moves
its gain most. The OUT error of 48.9 mV at fast_cold is close to its bound, and sample 9 ends
at trim code 1 at slow_cold, one code from the end of the range. The mismatch-dc and
trim-range runs were made before the coupling capacitors were raised from 2 pF to 4 pF and
have not been repeated.

## 7. Calibration replay (model)

The channel model (numpy and scipy) takes gain, phase and pole positions per code, offset
and noise from block simulations at the same corner, and replays the calibration over many
input offsets. Its results at each corner are listed in the following table.

| corner | offsets replayed | offset before trim, sigma | offset after trim, largest | final code range | codes at 0 or 63 |
|---|---|---|---|---|---|
| typ | FILL | FILL | FILL | FILL | FILL |
| slow_cold | FILL | FILL | FILL | FILL | FILL |
| slow_hot | FILL | FILL | FILL | FILL | FILL |
| fast_cold | FILL | FILL | FILL | FILL | FILL |

The model's top-code gain agrees with the transistors within FILL dB (model_agreement in
section 5).

## 8. Range error (model)

A phase difference between codes appears as a range error of Δr = λ·Δφ/(4π) with the carrier
at λ = 1550 nm, so the ±3° limit corresponds to ±6.5 nm. The model's phase spread at 400 MHz
and the range error that it gives are listed in the following table.

| corner | phase spread (model) | range error |
|---|---|---|
| typ | FILL | FILL |
| slow_cold | FILL | FILL |
| slow_hot | FILL | FILL |
| fast_cold | FILL | FILL |

## 9. Linearity

`make linearity` drives the amplifier alone at the top code with a 100 MHz tone stepped
through five levels from 3 mV to 15.2 mV differential peak at the source, with the trim at
mid-scale, the short open and the comparator idle. Its results are listed in the following
table (schematic array, commit 5ad08b8).

| corner | output at -40 dBc HD3, differential peak | HD3 at the 3 mV level |
|---|---|---|
| typ | 169 mV | -55.6 dBc at 70 mV |
| slow_cold | 130 mV | -49.9 dBc at 75 mV |

The gain expands at larger amplitudes. At the 15.2 mV level the output is 1.6 dB (typ) and
2.9 dB (slow_cold) above a linear extension of the 3 mV level. No row of the specification
bounds the linearity.

## 10. Largest input tolerated during calibration

During calibration the input short holds the gate nets together, and an input tone that
leaks past it moves the trim. The largest tone at 100 MHz for which the final trim code stays
within one LSB of the quiet run is listed in the following table with the short's
resistance.

| corner | PMOS short, NMOS short | largest tone, differential peak | final code, quiet and with the tone |
|---|---|---|---|
| typ | 35.9 Ω, 30.8 Ω | FILL | FILL |
| slow_cold | 39.7 Ω, 39.5 Ω | FILL | FILL |
| slow_hot | 32.8 Ω, 35.6 Ω | FILL | FILL |
| fast_cold | 40.3 Ω, 26.5 Ω | FILL | FILL |
| fast_cold_wcs (crossed) | 51.5 Ω (PMOS) | FILL | FILL |
| fast_slow (crossed) | 56.3 Ω (PMOS) | FILL | FILL |

The short's resistances at the four corners are from `make short-resistance` (schematic,
commit 5ad08b8) and those at the crossings from `make crossed`. The PMOS short is sized for
40 Ω at slow_cold and reaches 40.3 Ω at fast_cold. An earlier `make tone-calibration` with a
1 mV tone left the code unchanged at typ and slow_cold, but it ran with the 2 pF coupling
capacitors and does not apply to the present input network.

## 11. Area

The transconductor is the only drawn block. It measures 110.4 µm by 96.3 µm (10,632 µm²)
with its segment drivers and trunks, and 86.4 µm by 90.0 µm for the units alone
(`make layout`). The bias, input network, load, trim DAC, comparator and calibration logic
are not drawn, so no area is given for them or for the channel.

`layout/transconductor.py` places the kit's PCells in 16 columns by 10 rows at a pitch of
5.4 µm by 9.0 µm. The unit is drawn once as its forward half, and the inverted half is that
drawing mirrored about the cell's vertical axis. xp and xn run as a pair of Metal3 stripes
over every column, and each row carries on Metal4 only the enable lines of its own segments.
Poly lines tied to the rails stand beside the outer columns as dummies and form no device.
The placement map is given in the following table, with row 9 at the top. F is an
always-forward unit and a number is a segment of the code table. Each segment of even size
and the always-forward group are point-symmetric about the centre, and the centroids of the
odd segments lie within 0.71 unit pitch of it.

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

The checks of the drawn array are listed in the following table. They come from `signoff run
signoff/transconductor.toml` and from `make admittance` at typ on the extracted array.

| item | value |
|---|---|
| DRC, kit deck | no violation |
| LVS | 1980 devices and 23 ports match |
| extracted wiring capacitance | 3545 fF, 200 to 270 fF per gate net |
| gate-net coupling to xp less that to xn (gp_n, gp_p, gn_n, gn_p) | 0.87, 0.07, -0.23, 0.26 fF, bound 8 fF |
| forward coupling C_ff into X | 0.45 fF, bound 4 fF |
| gate-net capacitance at 400 MHz, code 0 (same order) | 374, 458, 363, 393 fF |
| its change from code 0 to code 15 | -2.1, -4.2, +3.5, +3.2 fF |

## 12. Plots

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
