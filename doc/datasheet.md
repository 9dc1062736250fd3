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

Every analog block is drawn on the kit's PCells and standard cells and is simulated from its
extracted netlist (capacitance only) in every sign-off run. The nets between the blocks carry
wire estimates from the floorplan of section 12 until the assembly is drawn. Every figure below
names the run that made it and whether it comes from the extracted layout, the schematic, the
model, a logic simulation or the flow.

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
| load | gm2, X to OUT | NMOS 15 (6 fingers), PMOS 30 (12 fingers), NMOS gates from a local diode at gm2's density, coupled with about 25 ns | 600 µA per side |
| | gm3, OUT to X | five tailed unit cells, tails NMOS 2.4/0.5 and PMOS 4.8/0.5, crossed, coupled with about 50 ns | 30 µA per cell |
| | X loads | split-gate inverters NMOS 0.3, PMOS 0.6, biased by current, the vernier that centres the gain | 15 µA per side |
| | common-mode load at X | inverter pair NMOS 7.2, PMOS 14.4 (24 fingers), each gate net coupled from xp and xn by two 5.8 µm capacitors | 360 µA per side |
| | common-mode load at OUT | inverter pair NMOS 2.4, PMOS 4.8 (8 fingers), gates from the OUT sense node | 120 µA per side |
| | common-mode loops | PMOS-input amplifiers (pair 4/0.5 in halves) for X (two in parallel) and OUT, OUT sensed through a divider of about 15 kΩ | 4 µA tail each |
| | gm2 gate short | PMOS 10, NMOS 4, closed during calibration | |
| trim_dac | sources | 63 PMOS units of 2/4 in binary cells of 32 to 1, steered to outp or outn, mirrored from a diode of 12 quarter units | 3.6 µA per unit, about 225 µA full scale |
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
20 MHz, close to the worst phase. Times are from `signoff sim signoff/pga.toml calibration
--corner typ --samples 0` on commit 5ad08b8 with the array extracted, read at mid-supply on the
comparator clock and on done. The run of section 6, with every block drawn, gives done at
424.25 to 424.28 ns at the five corners.

| event | clk edge | time after enable |
|---|---|---|
| short, gm2 gate short and top code on, trim at 32 | enable | 0 ns |
| synchroniser, first and second flop | rising | 49 ns, 99 ns |
| comparator clocked, six pulses | high | first from 149.3 ns to 174.3 ns, then every 50 ns |
| trim bits 5 to 0 decided | falling | 174.3, 224.3, 274.3, 324.3, 374.3, 424.3 ns |
| done, short and gm2 gate short released | falling | 424.3 ns |

The logic testbench (`make logic-bench`, 3,201 calibrations with the enable phase swept over
one period in 1 ns steps at every threshold code) gives done at most 424.5 ns after enable.

## 5. Design targets

The design targets below are the budgets that the design was sized against. They are tighter
than the specification's limits, and a miss of a target is reported but fails no row. The other
bounds that the design reviews set, and that the hand runs check, follow in the second table.

| item | typ target | worst-corner target | limit |
|---|---|---|---|
| gain, top code | 27.0 dB | 26.3 to 27.7 dB | ≥ 26 dB, and bottom code 0 to 2 dB |
| bandwidth, every code | 0.8 GHz | ≥ 650 MHz | ≥ 600 MHz |
| phase spread at 400 MHz | ≤ 0.5° | ≤ 1° | ±3° |
| noise at 200 MHz, top code | 1.7 nV/√Hz | 2.2 nV/√Hz | 4 nV/√Hz |
| power | 9 mW | | 14 mW at typ |
| offset after trim | ≤ 1 mV at 3σ | | 2 mV |
| calibration time | 425 ns | 425 ns | 500 ns |
| feedback loop phase margin | 65° | ≥ 55° | ≥ 45° |
| common-mode loop gain | ≤ -15 dB | ≤ -10 dB | ≤ -6 dB |
| start-up settling | 400 ns | 700 ns | 1000 ns |

| bound | value | checked by |
|---|---|---|
| distance of both gain rows from their limits | 0.3 dB at every corner | `ac` |
| reach of the trim, from the mean output offset | 4 sigma of the output offset at every corner | model bench |
| gate-net coupling to xp less that to xn, each gate net | ≤ 8 fF | `make admittance` |
| forward coupling C_ff into X | ≤ 4 fF | `make admittance` |
| input short on every gate net at slow_cold | ≤ 40 Ω | `make short-resistance` |
| X and OUT common-mode error over mismatch samples | ±50 mV | `make mismatch-dc` |
| bench sampling switch | ≤ 250 Ω | every bench |
| final trim code of a calibration sample | never 0 or 63 | `make trim-range` |

## 6. Performance

The figures are listed in the following table against every row of the specification's
limits and the project's own rows. They come from the `signoff run` of each configuration,
`signoff/pga.toml` and `signoff/amplifier.toml`, made by `.ci/run` on a clean clone of commit
544e2f0, with every block simulated from its extracted layout (capacitance only). The corners
are typ (tt, 1.2 V, 27 °C), slow_cold and slow_hot (ss, 1.08 V, -20 °C and 85 °C, wcs passives),
fast_cold (ff, 1.32 V, -20 °C, bcs passives) and fast_hot (ff, 1.08 V, 85 °C, bcs passives).
The margin is the worst corner's distance from the limit, and a negative margin is a miss.

| row | parameter | limit | typ | worst corner | margin | source |
|---|---|---|---|---|---|---|
| gain_top | gain, code 15, 100 MHz | ≥ 26 dB | 27.19 dB | 26.33 dB, fast_hot | 0.33 dB | extracted |
| gain_top (amplifier) | as above, ac at code 15 alone | ≥ 26 dB | 27.19 dB | 26.33 dB, fast_hot | 0.33 dB | extracted |
| gain_bottom | gain, code 0, 100 MHz | 0 to 2 dB | 1.17 dB | 0.31 dB, fast_hot, and 1.60 dB, slow_cold | 0.31 dB | extracted |
| bandwidth | lowest -3 dB bandwidth over 16 codes | ≥ 600 MHz | 878 MHz | 703 MHz, slow_cold | 103 MHz | extracted |
| phase | 400 MHz phase, largest distance from its mean over 16 codes | ≤ 3° | 0.014° | 0.019°, fast_hot | 2.98° | extracted |
| offset | input-referred after trim, code 15, 10 samples, largest | ≤ 2 mV | 0.73 mV | typ only | 1.27 mV | extracted |
| calibration_time | enable to done | ≤ 500 ns | 424.3 ns | 424.3 ns, every corner | 75.7 ns | extracted |
| noise | input-referred, 200 MHz, code 15, source excluded, from .noise | ≤ 4 nV/√Hz | 1.64 nV/√Hz | 1.90 nV/√Hz, slow_hot | 2.10 nV/√Hz | extracted |
| power | supply, tone at code 15 | ≤ 14 mW | 8.50 mW | typ only | 5.50 mW | extracted |
| phase_stretch | as phase (stretch) | ≤ 1° | 0.014° | 0.019°, fast_hot | 0.98° | extracted |
| gain_step_stretch | largest distance of a step from 1.735 dB (stretch) | ≤ 0.3 dB | 0.448 dB | 0.448 dB, every corner | -0.148 dB, missed by design | extracted |
| offset_before_trim | input-referred, trim at mid-scale, 10 samples, largest (stretch) | ≤ 2 mV | 5.62 mV | typ only | -3.62 mV, missed | extracted |
| function_typ | whole channel calibrated, 100 MHz tone at code 15 | ≥ 26 dB | 27.28 dB | typ only | 1.28 dB | extracted |
| function | as function_typ | ≥ 26 dB | 27.28 dB | 26.36 dB, fast_hot | 0.36 dB | extracted |
| feedback_stability | lowest phase margin of the differential, X and OUT loops | ≥ 45° | 67.3° | 65.8°, slow_cold | 20.8° | extracted |
| common_mode_stability | peak of the gm2-gm3 common-mode path | ≤ -6 dB | -15.7 dB | -13.6 dB, slow_hot | 7.6 dB | extracted |
| startup | settling after the supply ramp and after the reference's release, slower case | ≤ 1000 ns | 655 ns | 926 ns, slow_cold | 74 ns | extracted |
| bias_startup | the reference alone, both start-up cases (project row) | ≤ 1000 ns | 63 ns | 86 ns, slow_hot | 914 ns | extracted |
| model_agreement | model against transistors, top-code gain | ≤ 0.5 dB | 0.040 dB | 0.081 dB, fast_hot | 0.42 dB | model, extracted |
| calibration_residual | largest residual of the replayed trim search (project row) | ≤ 2 mV | 1.27 mV | 1.39 mV, fast_hot | 0.61 mV | model, extracted |
| logic_bench | failures of the self-checking testbench | 0 | 0 | no corner | 0 | logic simulation |
| logic_reset | unknown outputs in the reset test | 0 | 0 | no corner | 0 | logic simulation |
| flow_setup | setup slack, slow and fast corners, 5 % derate | ≥ 0 ns | 9.19 ns | slow corner | 9.19 ns | flow |
| flow_hold | hold slack, slow and fast corners, 5 % derate | ≥ 0 ns | 0.11 ns | fast corner | 0.11 ns | flow |
| flow_routing | detailed routing violations | 0 | 0 | once | 0 | flow |

Both gain rows keep at least 0.3 dB at every corner: the top-code gain is lowest at fast_hot
(26.33 dB) and highest at slow_cold (27.62 dB). The start-up figure is the slower of the
bench's two cases at every corner, which is the release of the reference from its zero-current
state. Each case is timed from the supply, or the reference's release line, reaching 90 % of
its final value until every self-biased node stays within 1 % of the supply of its operating
point at full supply. With the bench's 1 µs supply ramp from 0 V, the supply-ramp case settles
in 374 ns at typ and 790 ns at slow_cold. The loop gain
peaks at 1.82 (fast_hot) to 3.41 (fast_cold), and the model puts the X and OUT pair's damping
at 0.55 to 0.72 (section 8). The bench's bootstrapped sampling
switch measures 89.7 Ω at typ and at most 125.4 Ω (slow_hot) against its 250 Ω bound, and the
slowest comparator decision during calibration is 1.19 ns (slow_cold). Both configurations
ended SIGNOFF PASS.

The logic's flow (`make flow`, the `flow` bench) places and routes the calibration logic with
the kit's stock OpenROAD flow for ihp-sg13g2 at 20 MHz with a 5 % derate, early and late, and
times each of the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners alone on the
routed layout with the flow's extracted parasitics. The comparator clock is clk gated by an AND
gate, whose enable is checked to change only while clk is low. The worst setup slack comes from
the 10 ns bound on the release of the asynchronous enable, and the worst hold slack is on the
direct path from the gain pins to the segment outputs at the fast corner. The flow's figures are
listed in the following table (the `flow` bench of the same run).

| figure | value |
|---|---|
| worst setup slack | 9.19 ns (slow), 9.67 ns (fast) |
| worst hold slack | 0.11 ns (fast), 0.34 ns (slow) |
| detailed routing violations | 0 |
| standard cells, fill excluded | 139 (16 registers) |
| cell area | 1,831 µm² |
| core area, utilisation | 3,861 µm², 47 % |
| die | 99.4 µm × 99.4 µm |

The rows and targets that are not met are listed below, each with its entry in
`signoff/pending` where it has one.

- gain_step_stretch is missed by design. Segments of two units cannot give the nominal step
  near 12 to 14 and 98 to 126 net units, and finer steps would need 320 units or fractional
  cells.
- offset_before_trim is missed, 0.47 to 5.62 mV over the ten samples, five above 2 mV. The
  output offset at mid-scale trim has a sigma of 28 to 36 mV over the corners, about 1.4 mV at
  the input (section 8).
- startup meets its limit at the five corners, but 926 ns at slow_cold is over the 700 ns
  worst-corner target of section 5 (`startup_budget`), and at the crossings with the high
  supply and the cold end the limit itself is missed, 1062 ns and 1280 ns (section 7,
  `startup_crossed`).
- gm3's PMOS pair keeps 46 mV beyond saturation at fast_hot, and its tails sit in the linear
  region, against the 100 mV that the design targets set for every signal-path device
  (`gm3_headroom`, design note on the designs for the gain range, section 5).
- The top-code gain keeps 0.3 dB on both gain rows at the five corners and at every crossing,
  with 0.01 dB to spare at fast_hot.

## 7. Mismatch statistics and crossed corners

All samples take the kit's mismatch libraries with fixed seeds 1 to N, and every run below has
every block extracted unless it says otherwise. The results are listed in the following table.

| run | samples | result |
|---|---|---|
| calibration bench of the run of section 6 | 10 at typ | offset after trim 0.113 to 0.732 mV, before trim 0.47 to 5.62 mV, final codes 22 to 46, every run done at 424.3 ns |
| model bench of the run of section 6, output offset at mid-scale trim | 10 at each corner | sigma 32.5, 32.0, 28.2, 36.4 and 27.9 mV at the output (typ, slow_cold, slow_hot, fast_cold, fast_hot) |
| model bench of the run of section 6, comparator | 10 at each corner | mean -3.11 to -3.97 mV, sigma 2.37 to 3.02 mV |
| `benches/mismatch_levels.sh` | 5 at typ, slow_cold and fast_hot | X difference at most 13.8 mV, OUT difference before trim at most 61.8 mV, every node at least 0.49 V from a rail |
| `make mismatch-ac`, load before the redesign for the gain range | 5 at typ | top-code gain 27.00 to 27.48 dB, bottom-code gain 0.58 to 1.75 dB, phase spread 0.014° to 0.236°, lowest bandwidth 717 to 741 MHz |
| `make trim-range`, load before the redesign | 10 at slow_cold and fast_cold | final trim codes 23 to 35 (slow_cold) and 26 to 34 (fast_cold), never 0 or 63 |
| `make mismatch-dc`, schematic blocks of commit 831dec7 | 10 at typ, slow_cold and fast_cold | X common-mode error -26.7 to +26.2 mV and OUT -29.6 to +48.9 mV against the nominal sample, bound ±50 mV |

The bottom code is the difference of 84 forward and 76 inverted units, so unit mismatch moves
its gain most. The mismatch-ac and trim-range runs were made before the load was redesigned for
the gain range and have not been repeated, and the mismatch DC run before the blocks were
drawn. Its OUT common-mode error reached 46.8 to 48.9 mV at the three corners, close to its
bound.

Each block's shortest bench was run at the crossings of the specification's supply,
temperature and process ranges (`make crossed`, every block extracted), every row against the
specification's limit and the worst-corner design target of section 5. That run was made on
the drawn load with gm3 coupled at about 120 ns. Of the 133 rows judged, 9 missed. gm3's
coupling was then cut to about 50 ns, and the gain and start-up were run again at the
crossings (ac_top and the start-up bench through `benches/run_corner.sh`). The results are
listed in the following table, the gain and start-up from the second run.

| crossing | process, supply, temperature, passives | top-code gain | start-up | missed rows of the first run besides start-up |
|---|---|---|---|---|
| slow_cold_high | ss, 1.32 V, -20 °C, wcs | 27.58 dB | 1062 ns, limit missed | input short 47.2 Ω (target 40 Ω) |
| typ_low_hot | tt, 1.08 V, 85 °C, typ | 26.64 dB | not rerun (546 ns) | none |
| fast_hot_wcs | ff, 1.08 V, 85 °C, wcs | 26.83 dB | not rerun (694 ns) | none |
| slow_cold_bcs | ss, 1.08 V, -20 °C, bcs | 27.32 dB | not rerun (562 ns) | none |
| fast_cold_wcs | ff, 1.32 V, -20 °C, wcs | 27.63 dB | 1280 ns, limit missed | input short 51.5 Ω (target) |
| slow_fast | sf, 1.20 V, 27 °C, typ | 27.15 dB | not rerun (721 ns, target 700 ns missed) | none |
| fast_slow | fs, 1.20 V, 27 °C, typ | 27.26 dB | not rerun (649 ns) | input short 56.3 Ω (target) |

Every crossing keeps the top-code gain within 26.32 to 27.72 dB, and so both gain rows with
0.3 dB, and in the first run the lowest bandwidth (at least 801 MHz), the phase spread (at most
0.015°), the phase margin (at least 64.5°) and the common-mode path (at most -12.9 dB) met
their targets at every crossing. The start-up misses its limit at the two crossings with the
high supply and the cold end, where the output difference rings at about 1.2 µs before it
settles (design note on the start-up ring of the higher loop gain), and stands in
`signoff/pending` as `startup_crossed`.

## 8. Channel model and calibration replay (model)

The channel model (`model/channel.py`, numpy and scipy) is a node-admittance model of the
channel's differential half. Its nodes are the input, the gate nets, X and OUT, and each block
enters as a two-port of conductance and capacitance read at 200 MHz from block runs at the
same corner and at the channel's own operating point: the input network with the input short
open and closed, the transconductor at each of the 16 codes, and the load with the trim DAC,
comparator and sampling switches on OUT, with gm2's gate short open and closed. gm2 and gm3
keep the high-pass corners of their coupling. From these the model builds gain, phase and
pole positions per code, the input-referred noise from the blocks' noise currents at 200 MHz,
and the trim's step and range. The trim's codes take their shape from the DAC's bit currents
into the output's DC conductance and their span from the whole channel's output at codes 0 and
63, so the DAC counts as the amplifier wires it. The comparator's decision noise is an estimate
from .noise at its balanced point with the clock high, integrated to 1 GHz, because ngspice's
devices are silent in transient. The model bench (`benches/model.sh`, the `model` bench of
`signoff/pga.toml`) runs the blocks, then the whole channel's ac at the top code, and prints
the model's figures beside the transistors'.

The model's figures at each corner are listed in the following table, from the model bench of
the run of section 6 (every block extracted). The transistors' lowest bandwidth and phase spread
over the 16 codes are the ac bench's in the same run.

| figure | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| top-code gain, model / transistors (dB) | 27.15 / 27.19 | 27.58 / 27.62 | 26.93 / 26.98 | 27.40 / 27.38 | 26.25 / 26.33 |
| gain_error_db, model_agreement row (≤ 0.5 dB) | 0.040 | 0.040 | 0.048 | 0.016 | 0.081 |
| bottom-code gain, model / ac bench (dB) | 1.13 / 1.17 | 1.56 / 1.60 | 0.91 / 0.96 | 1.38 / 1.36 | 0.23 / 0.31 |
| top-code bandwidth, model / transistors (MHz) | 865 / 889 | 719 / 711 | 750 / 742 | 993 / 1027 | 857 / 921 |
| lowest bandwidth over the codes, model / ac bench (MHz) | 865 / 878 | 719 / 703 | 750 / 735 | 993 / 1025 | 857 / 911 |
| phase spread at 400 MHz, model / ac bench (°) | 0.027 / 0.014 | 0.032 / 0.009 | 0.031 / 0.014 | 0.024 / 0.012 | 0.026 / 0.019 |
| top-code phase at 400 MHz, model / transistors (°) | 135.39 / 135.71 | 122.21 / 121.87 | 127.14 / 126.97 | 143.00 / 142.69 | 138.52 / 139.34 |
| X and OUT pole pair, natural frequency (MHz) and ζ | 750, 0.59 | 597, 0.55 | 672, 0.62 | 856, 0.59 | 855, 0.72 |
| input pole and coupling pole (MHz) | 3375, 4.2 | 3324, 2.8 | 3331, 3.6 | 3424, 5.4 | 3414, 6.8 |
| input noise at 200 MHz, model / noise bench (nV/√Hz) | 1.58 / 1.64 | 1.54 / 1.60 | 1.83 / 1.90 | 1.39 / 1.46 | 1.75 / 1.83 |
| trim step at the input (mV) | 0.398 | 0.349 | 0.403 | 0.382 | 0.418 |
| trim range at the input (mV) | -12.29 to +11.95 | -10.62 to +10.29 | -10.41 to +10.25 | -12.16 to +11.78 | -11.25 to +11.12 |
| channel span over the block runs' span | 0.970 | 0.983 | 0.971 | 0.990 | 0.957 |
| comparator decision noise estimate (mV rms) | 4.40 | 4.24 | 4.53 | 4.09 | 4.43 |

The model's phase spread and the ac bench's lie between 0.009° and 0.032° and differ by up to
three times either way, because a lumped conductance and capacitance per code leave out part of
the array's small per-code difference. The top-code figures agree closely, and the model bears
out the gain window, the bandwidth and the noise.

The calibration replay runs in the model bench at every corner. It draws 10,000 output offsets
at mid-scale trim and 10,000 comparator offsets with a fixed seed from the spreads of ten
fixed-seed mismatch samples at the same corner, taken on the corner's mismatch model sections
(`benches/model_output_offset.spice`, the load with the trim DAC, comparator and sampling
switches with X held, and the comparator deck of the model), and runs the SAR of the
calibration logic decision by decision, with a fresh sample of the decision noise at every
comparison. The inputs and results are listed in the following table. The reach of the trim is
the distance from the mean output offset to the nearer end of the offsets that the codes can
null, in sigma of the output offset.

| figure | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| output offset at mid-scale trim, mean and sigma (mV) | 1.9, 32.5 | 3.7, 32.0 | 0.2, 28.2 | 1.6, 36.4 | -1.2, 27.9 |
| comparator offset, mean and sigma (mV) | -3.74, 2.75 | -3.11, 2.37 | -3.55, 2.61 | -3.94, 2.90 | -3.97, 3.02 |
| decision noise, comparator and OUT together (mV rms) | 4.43 | 4.26 | 4.56 | 4.12 | 4.47 |
| reach of the trim (sigma, at least 4) | 8.4 | 7.8 | 8.1 | 7.6 | 8.1 |
| residual at the input, 50th, 90th, 99th, 99.9th percentile (mV) | 0.35, 0.66, 0.91, 1.09 | 0.29, 0.57, 0.78, 0.92 | 0.32, 0.63, 0.87, 1.03 | 0.35, 0.66, 0.89, 1.06 | 0.36, 0.71, 0.98, 1.18 |
| largest residual, calibration_residual row (mV) | 1.27 | 1.02 | 1.27 | 1.22 | 1.39 |
| residuals above the 2 mV limit, codes at 0 or 63 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

The comparator's offsets have a mean near -3.5 mV at every corner, of which -1.1 mV is the
nominal extracted comparator's own at typ. The largest residual is set by the
trim step, about 0.4 mV at the input, with the decision noise. With the earlier DAC of 109 µA
full scale, the replay at every corner reached only about 2.5 sigma at fast_cold and left up to
13 of 10,000 residuals above 2 mV, which led to the wider DAC (DR29).

## 9. Range error (model)

A phase difference between codes appears as a range error of Δr = λ·Δφ/(4π) with the carrier
at λ = 1550 nm, so the ±3° limit corresponds to ±6.46 nm. The range errors of the phase spreads
at 400 MHz are listed in the following table (`model.range_error`, the model's formula, on the
ac bench's spreads at the five corners and on the `make mismatch-ac` samples).

| phase spread from | spread at 400 MHz | range error |
|---|---|---|
| ac bench, typ | 0.0139° | 0.030 nm |
| ac bench, slow_cold | 0.0088° | 0.019 nm |
| ac bench, slow_hot | 0.0143° | 0.031 nm |
| ac bench, fast_cold | 0.0124° | 0.027 nm |
| ac bench, fast_hot | 0.0194° | 0.042 nm |
| `make mismatch-ac`, 5 samples at typ, load before the redesign | 0.014° to 0.236° | 0.030 to 0.508 nm |
| the phase row's limit | 3° | 6.46 nm |

The corners' spreads are those of the run of section 6, and the samples' those of
`make mismatch-ac` on the load before it was redesigned for the gain range, not repeated since,
both with every block extracted. Mismatch sets the range error, at most 0.51 nm over the five
samples against 0.04 nm without it.

## 10. Linearity

`make linearity` drives the amplifier alone at the top code with a 100 MHz tone stepped
through five levels from 3 mV to 15.2 mV differential peak at the source, with the trim at
mid-scale, the short open and the comparator idle. Its results are listed in the following
table. They come from the channel of commit 831dec7, with every block as a schematic, before
the blocks were drawn and the load redesigned, and have not been repeated.

| corner | output at -40 dBc HD3, differential peak | HD3 at the 3 mV level |
|---|---|---|
| typ | 165 mV | -54.6 dBc at 73 mV |
| slow_cold | 126 mV | -48.6 dBc at 78 mV |

The gain expands at larger amplitudes. At the 15.2 mV level the output is 1.8 dB (typ) and
3.3 dB (slow_cold) above a linear extension of the 3 mV level. No row of the specification
bounds the linearity.

## 11. Largest input tolerated during calibration

During calibration the input short holds the gate nets together and gm2's gate short holds
gm2's gates together, so an input tone reaches the output only through both shorts. A 100 MHz
tone is sampled by the 20 MHz comparator clock at the same phase at every decision, so its leak
adds a fixed error to the searched offset, and the trim is left wrong by that error referred to
the input. The model gives the leak as the input-to-output gain with both shorts closed against
the top-code gain, and the largest tone as the differential peak at the source whose leak, at
its crest, moves the trimmed offset by 1 mV, half the offset limit. The figures are listed in
the following table with the short's resistance.

| corner | PMOS short, NMOS short | leak with both shorts closed | largest tone, differential peak |
|---|---|---|---|
| typ | 35.9 Ω, 30.8 Ω | -33.1 dB | 45 mV |
| slow_cold | 39.7 Ω, 39.5 Ω | -30.4 dB | 33 mV |
| slow_hot | 32.8 Ω, 35.6 Ω | -34.6 dB | 54 mV |
| fast_cold | 40.3 Ω, 26.5 Ω | -31.5 dB | 38 mV |
| fast_hot | not run | -39.4 dB | 93 mV |
| ff, 1.32 V, -20 °C, wcs (crossed) | 51.5 Ω (PMOS) | -27.2 dB | 23 mV |
| fs, 1.2 V, 27 °C (crossed) | 56.3 Ω (PMOS) | -35.1 dB | 57 mV |

The leak and the largest tone at the five corners come from the model bench of the run of
section 6 (every block extracted). The short's resistances at the four first corners are from
`make short-resistance` on the extracted input network, which has not changed since. The two crossings are hand runs of the
model bench on the design of commit bc28588, with the array alone extracted, and have not been
repeated on the drawn blocks. The PMOS short is sized for 40 Ω at slow_cold and reaches 40.3 Ω at
fast_cold and 51.5 Ω and 56.3 Ω at the two crossings, where the tolerated tone is lowest. The
transistor-level check, `make tone-calibration` (a 1 mV tone through calibration, schematic
blocks, same commit), gave final code 31 with and without the tone at typ and at slow_cold.

## 12. Layout

Each analog block is drawn by one short KLayout script in `layout/`, which places the kit's
PCells one at a time, and the kit's standard cells where the schematic uses them, and draws its
straps by coordinates. Two small modules hold what the scripts share: `layout/draw.py` (shapes,
vias, labels and kit cells) and `layout/unit_cell.py` (the split-gate unit, drawn once for the
array and for gm3). `make layout` builds every block's GDS in `build/layout/`, and its picture
and the floorplan in `doc/plots/`. No GDS or extracted netlist is committed.

The blocks are listed in the following table. Each passes the kit's DRC deck with no violation
and matches its schematic in LVS (`signoff run signoff/amplifier.toml`, the run of section 6).
The LVS count is the schematic's devices after parallel devices and series resistors are merged.
The drawn count is the transistors of the extracted netlist, finger by finger where a device
is drawn as fingers, with the dummies that have every terminal on one rail. The wiring is the
extracted capacitance of the block's nets.

| block | size | area | devices, LVS | transistors drawn | wiring | matching |
|---|---|---|---|---|---|---|
| transconductor | 110.4 × 96.3 µm | 10,632 µm² | 1980 | 1980 | 3546 fF | segments common-centroid about the array's centre, unit halves mirrored, equal coupling of each gate net to xp and xn |
| load | 144.0 × 102.0 µm | 14,688 µm² | 166 | 275 | 746 fF | p and n sides mirrored about the axis between xp and xn, gm3 as five array units with long tails, amplifier input pairs in A B B A halves, each common-mode load's capacitors from both sides of the axis |
| input_network | 106.2 × 118.2 µm | 12,553 µm² | 12 | 58 | 229 fF | four capacitors as two mirrored pairs, each short split into two halves turned 180° |
| trim_dac | 61.3 × 47.2 µm | 2,890 µm² | 39 | 174, 44 dummies | 309 fF | sources, reference and sinks in one common-centroid array with a ring of dummies, each bit's centroid within one pitch of the centre |
| comparator | 10.4 × 19.1 µm | 199 µm² | 23 | 30, 4 dummies | 23 fF | input pair as a cross-coupled quad with dummies, latch halves mirrored |
| bias | 63.7 × 64.8 µm | 4,128 µm² | 13 | 31 | 185 fF | core as a 3 × 3 common centroid with the reference device in the middle, mirror devices side by side, start-up apart |

The blocks take 45,089 µm² together. In the floorplan (`doc/plots/floorplan.png`) the input
network stands at the left, the array in the middle with the gate nets entering from the left
and X leaving to the right, the load to the right of the array, the trim DAC and the comparator
beside the load's outputs and the bias below, 10 µm apart, in 452 µm by 193 µm. Until the
assembly is drawn, the amplifier's top level carries wire estimates of 0.2 fF per µm of the
routes that the floorplan implies, listed in the following table.

| nets | route | estimate |
|---|---|---|
| gp_n, gp_p, gn_n, gn_p | 60 µm each | 12 fF each |
| xp, xn | 40 µm each | 8 fF each |
| outp, outn, to the comparator and the pins | 60 µm each | 12 fF each |
| bias_n, bias_p | 150 µm each | 30 fF each |
| cm_out, from the OUT loop's amplifier to gm2's gate resistors | 80 µm | 16 fF |

The extracted wiring of the signal nets is listed in the following table, per block, to ground
and to other nets together.

| net | array | load | input network | trim DAC | comparator |
|---|---|---|---|---|---|
| xp, xn | 527, 524 fF | 44, 42 fF | | | |
| outp, outn | | 6.8, 6.8 fF | | 19.3, 19.3 fF | 2.7, 2.7 fF |
| gp_n, gp_p | 237, 268 fF | | 68, 51 fF | | |
| gn_n, gn_p | 204, 211 fF | | 68, 51 fF | | |

The input network's n gate nets carry 17 fF more than its p gate nets because the PMOS short is
wider than the NMOS short, and 21 fF of each n net is side coupling between the PMOS short's
interleaved strips, which the schematic's devices do not carry.

The array places the kit's PCells in 16 columns by 10 rows at a pitch of 5.4 µm by 9.0 µm.
The unit is drawn once as its forward half, and the inverted half is that drawing mirrored
about the cell's vertical axis. xp and xn run as a pair of Metal3 stripes over every column,
and each row carries on Metal4 only the enable lines of its own segments. Poly lines tied to
the rails stand beside the outer columns as dummies and form no device. The placement map is
given in the following table, with row 9 at the top. F is an always-forward unit and a number
is a segment of the code table. Each segment of even size and the always-forward group are
point-symmetric about the centre, and the centroids of the odd segments lie within 0.71 unit
pitch of it.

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

The checks of the drawn array are listed in the following table. They come from the run of
section 6 and from `make admittance` at typ, with every block extracted. The gate-net figures
are read at the array's pins, between the input network and the array.

| item | value |
|---|---|
| gate-net coupling to xp less that to xn (gp_n, gp_p, gn_n, gn_p) | 0.87, 0.07, -0.23, 0.26 fF, bound 8 fF |
| forward coupling C_ff into X | 0.45 fF, bound 4 fF |
| gate-net capacitance at 400 MHz, code 0 (same order) | 374, 458, 363, 393 fF |
| its change from code 0 to code 15 | -4.4, -7.3, +5.2, +5.2 fF |

## 13. Plots

The plots in `doc/plots/` are drawn by `doc/plots/make_plots.py` from the runs that `make plots`
makes, and by `doc/plots/layout_plot.py` from the GDS that `make layout` builds. The runs are
the ac bench at each of the five corners and the calibration bench at typ with the nominal
sample only, each a `signoff sim signoff/pga.toml` run with every block extracted. The
footnote of each plot names its runs and the commit they ran at. The plots are listed in the
following table.

| plot | content | runs |
|---|---|---|
| `gain_phase.png` | gain and phase against frequency at the 16 codes, with the 100 MHz gain and 400 MHz phase frequencies marked | ac at typ and slow_cold |
| `phase_codes.png` | phase at 400 MHz against the code, less the corner's mean over the 16 codes, with the ±3° limit and the ±1° stretch | ac at the five corners |
| `calibration.png` | output difference, trim code and done from power-up to after the held code | calibration at typ |
| `layout_BLOCK.png` | drawn layers of each block | `make layout` |
| `floorplan.png` | the blocks' outlines in the floorplan of section 12 | `make layout` |

The runs behind the present plots were made at commit a1d034d, whose circuits, layouts and
benches are those of commit 94bf212, and give the figures of section 6, listed in the following
table. The phase at 400 MHz rises from code 0 to code 15 by 0.002° at slow_hot and by 0.06° to
0.094° at the other corners. The lowest bandwidth is at code 0 at every corner but slow_hot,
where it is at code 15.

| corner | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| phase spread at 400 MHz | 0.066° | 0.043° | 0.006° | 0.060° |
| lowest bandwidth | 752 MHz, code 0 | 630 MHz, code 0 | 675 MHz, code 15 | 818 MHz, code 0 |
