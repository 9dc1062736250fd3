# Phase-invariant programmable-gain IF amplifier

This IP is a self-calibrating, phase-invariant programmable-gain IF amplifier on IHP SG13G2,
for the receiver of a pulsed-coherent lidar. Range comes from carrier phase, so the channel is
built to hold its phase still while its gain changes. Every analog block is at transistor level
on 1.2 V sg13_lv devices.

A transconductor of 160 identical split-gate unit cells drives a summing node X. At each gain
code the forward units are on and the others conduct with inverted polarity, so the device
count and the capacitance at X do not change with the code. An inverter load with a feedback
transconductance gm3 turns the current into the output voltage, so the gain is a ratio of like
devices. At enable the input is shorted, a 6-bit SAR in SystemVerilog sets an offset-trim DAC at
the output from a StrongARM comparator's decisions, and the code is then held.

```
          input_network          transconductor           load                      bench load
 inp ──┤├──●── gp_n, gp_p ──►┌────────────────┐ xp  ┌────────────────────┐ outp
 inn ──┤├──●── gn_n, gn_p ──►│ 160 unit cells │────►│ gm2  X to OUT      │───●─── switch ── 200 fF
   4 x 2 pF  short, bias     │ 15 segments    │ xn  │ gm3  OUT to X,     │───●─── switch ── 200 fF
                             └───────▲────────┘     │ crossed, tailed    │ outn│
                                     │              │ X and OUT CM loops │     │
                          segment[15:1]             └────────────────────┘     │
                                     │                   trim_dac ◄── trim    comparator
                                     └──── calibration logic ◄────────────────┘ decision
                     enable, clk, gain[3:0] ──► short, trim, segments, comparator clock, done
```

## 1. Results

The figures below were printed by the benches named beside them in one `signoff run
signoff/pga.toml`, on the schematic (junction areas and estimated wire loads, no extracted
layout). None comes from the model, which is not built yet. The typical corner is tt, 1.2 V,
27 °C; the range covers typ, slow_cold, slow_hot and fast_cold, for which the blocks are not
tuned yet.

| row | limit | typ | four corners | bench | status |
|---|---|---|---|---|---|
| gain, top code | ≥ 26 dB | 26.71 dB | 26.05 to 28.47 dB | ac | met |
| gain, bottom code | 0 to 2 dB | 0.69 dB | 0.03 to 2.45 dB | ac | missed at slow_cold |
| bandwidth, lowest over 16 codes | ≥ 600 MHz | 1022 MHz | 873 to 1088 MHz | ac | met |
| phase spread at 400 MHz | ≤ ±3° | 0.006° | 0.002° to 0.016° | ac | met |
| offset after trim, 10 samples | ≤ 2 mV | 0.08 to 0.55 mV | typ only | calibration | met |
| calibration time | ≤ 500 ns | 424.3 ns | 424.3 ns | calibration | met |
| input noise at 200 MHz, top code | ≤ 4 nV/√Hz | 1.58 | 1.45 to 1.75 | noise | met |
| power | ≤ 14 mW | 7.17 mW | typ only | channel | met |
| whole channel, calibrated, top-code tone | ≥ 26 dB | 26.81 dB | 26.13 to 28.84 dB | channel | met |
| feedback and common-mode loop phase margin | ≥ 45° | 68.2° | 61.3° to 77.7° | loop | met |
| gm2-gm3 common-mode path | ≤ -6 dB | -10.5 dB | -12.4 to -7.6 dB | loop | met |
| start-up settling | ≤ 1000 ns | 250 ns | 201 to 340 ns | startup | met |
| logic testbench and reset test | 0 failures | 0 | once | logic | met |
| gain step error (stretch) | ≤ 0.3 dB | 0.448 dB | 0.448 dB | ac | missed, by design |
| offset before trim (stretch), 10 samples | ≤ 2 mV | 0.14 to 5.26 mV | typ only | calibration | missed |
| model agreement | ≤ 0.5 dB | not built | | model | pending |
| flow slack and routing | ≥ 0 ns, 0 | not built | | flow | pending |

The transconductor array is drawn (`layout/transconductor.py`, 110.4 µm by 96.3 µm or
10,632 µm² with its drivers and trunks, 86.4 µm by 90.0 µm for the units alone). It has no DRC
violation in the kit's deck and matches its schematic in LVS (1980 devices). Its extracted
netlist replaces the schematic in both sign-off configurations. The figures below compare the
extracted array with the schematic at typ, all from the ac bench.

| figure | schematic | extracted array | run |
|---|---|---|---|
| gain, top code | 26.71 dB | 26.11 dB | `signoff sim signoff/pga.toml ac --corner typ` |
| gain, bottom code | 0.69 dB | 0.09 dB | same |
| bandwidth, lowest over 16 codes | 1022 MHz | 868 MHz | same |
| phase spread at 400 MHz | 0.006° | 0.013° | same |
| gain, top code, four corners | 26.05 to 28.47 dB | 25.39 to 27.95 dB | `signoff run signoff/transconductor.toml` |
| whole channel, calibrated, top-code tone | 26.81 dB | 26.19 dB | `signoff sim signoff/pga.toml channel --corner typ` |
| same, fast_cold | 26.13 dB | 25.45 dB | same, `--corner fast_cold` |

The extracted gate nets carry 200 to 270 fF of wiring each, against 30 fF estimated on the
schematic, which costs 0.6 dB of gain. The top-code gain at fast_cold (25.39 dB in the ac
bench, 25.45 dB in the whole channel) misses the 26 dB rows. The gate-net coupling to xp less that to xn is at most
0.87 fF against 8 fF, and the forward coupling is 0.45 fF against 4 fF (`make admittance`).
The datasheet's section 7 gives the placement map and the layout figures.

Rows that are not met yet, and every part of the specification that is not built, are listed
with their reasons in `signoff/pending`.

## 2. Use

`make` runs the whole channel at the typical corner, with its logic co-simulated, and prints its
figures. `make check` runs the tests and `signoff run` on every configuration in `signoff/`; it
is the test command, and `.ci/run` installs what it needs and calls it.

The sign-off command `signoff` is a tool the project needs; it is installed on the project's
machines and is not part of this repository. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Further make targets run the design-review checks that are not sign-off rows:
`make layout` (the array's GDS in `build/layout/` and `doc/plots/layout.png`, also run by
`make check`), `make admittance` (gate-net admittance at 400 MHz at codes 0 and 15, and the
gate-net coupling to X of the extracted array), `make sweep` (unit device sweep at four corners), `make tone-calibration` (a 1 mV, 100 MHz tone
through calibration at typ and slow_cold), `make short-resistance` (the input short at four
corners) and `make mismatch-dc` (X and OUT common modes over 10 mismatch samples). `make logic-bench` runs the logic's own testbench in Icarus.

## 3. Repository

| folder | content |
|---|---|
| `circuits/` | one SPICE subcircuit per block, `channel.spice` on top |
| `benches/` | ngspice testbenches and the corner runner for hand runs |
| `layout/` | KLayout script of the transconductor array on the kit's PCells |
| `rtl/`, `tb/` | calibration logic and its testbenches |
| `model/` | measurement programs that turn bench output into figures |
| `tests/` | pytest tests of the measurement programs, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, design review table and design notes |

Tools used: ngspice 45 with the kit's PSP models, KLayout 0.30 with the kit's PCells (and the
klayout Python module for the layout picture), Icarus Verilog 13 through ngspice's
`d_cosim`, Yosys, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`.
