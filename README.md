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
   4 x 4 pF  short, bias     │ 15 segments    │ xn  │ gm3  OUT to X,     │───●─── switch ── 200 fF
                             └───────▲────────┘     │ crossed, tailed    │ outn│
                                     │              │ X and OUT CM loops │     │
                          segment[15:1]             └────────────────────┘     │
                                     │                   trim_dac ◄── trim    comparator
                                     └──── calibration logic ◄────────────────┘ decision
                     enable, clk, gain[3:0] ──► short, trim, segments, comparator clock, done
```

## 1. Results

The figures below were printed by the benches named beside them in one `signoff run
signoff/pga.toml`, with the transconductor's extracted layout (capacitance only) and the other
blocks as schematics. None comes from the model, which is not built yet. The corners are typ
(tt, 1.2 V, 27 °C), slow_cold and slow_hot (ss, 1.08 V, -20 °C and 85 °C, wcs passives) and
fast_cold (ff, 1.32 V, -20 °C, bcs passives). The margin is the worst corner's distance from
the limit.

| row | limit | typ | worst corner | margin | bench |
|---|---|---|---|---|---|
| gain, top code | ≥ 26 dB | 26.96 dB | 26.65 dB, slow_hot | 0.65 dB | ac |
| gain, bottom code | 0 to 2 dB | 0.94 dB | 1.48 dB, slow_cold | 0.52 dB | ac |
| bandwidth, lowest over 16 codes | ≥ 600 MHz | 865 MHz | 700 MHz, slow_cold | 100 MHz | ac |
| phase spread at 400 MHz | ≤ ±3° | 0.013° | 0.019°, fast_cold | 2.98° | ac |
| offset after trim, 10 samples | ≤ 2 mV | 0.07 to 0.49 mV | typ only | 1.51 mV | calibration |
| calibration time | ≤ 500 ns | 424.3 ns | 424.3 ns, slow_hot | 75.7 ns | calibration |
| input noise at 200 MHz, top code | ≤ 4 nV/√Hz | 1.72 | 1.97, slow_hot | 2.03 | noise |
| power | ≤ 14 mW | 7.91 mW | typ only | 6.09 mW | channel |
| whole channel, calibrated, top-code tone | ≥ 26 dB | 27.05 dB | 26.71 dB, slow_hot | 0.71 dB | channel |
| feedback and common-mode loop phase margin | ≥ 45° | 66.4° | 60.7°, fast_cold | 15.7° | loop |
| gm2-gm3 common-mode path | ≤ -6 dB | -12.1 dB | -11.3 dB, fast_cold | 5.3 dB | loop |
| start-up settling | ≤ 1000 ns | 280 ns | 726 ns, slow_cold | 274 ns | startup |
| logic testbench and reset test | 0 failures | 0 | once | | logic |
| phase spread (stretch) | ≤ ±1° | 0.013° | 0.019°, fast_cold | 0.98° | ac |
| gain step error (stretch) | ≤ 0.3 dB | 0.448 dB | 0.448 dB | missed by design | ac |
| offset before trim (stretch), 10 samples | ≤ 2 mV | 0.17 to 6.97 mV | typ only | missed, reads low | calibration |
| model agreement | ≤ 0.5 dB | not built | | | model |
| flow slack and routing | ≥ 0 ns, 0 | not built | | | flow |

The offset before trim is read while the output still settles from the operating point, which
sees the trim at code 0 instead of mid-scale, so that figure reads low. It is listed in
`signoff/pending`.

The transconductor array is drawn (`layout/transconductor.py`, 110.4 µm by 96.3 µm or
10,632 µm² with its drivers and trunks, 86.4 µm by 90.0 µm for the units alone). It has no DRC
violation in the kit's deck and matches its schematic in LVS (1980 devices and 23 ports). The
analog configuration's top-code gain on the extracted array is 26.96 dB at typ and 26.65 dB
(slow_hot) to 27.50 dB (slow_cold) over the four corners (`signoff run
signoff/transconductor.toml`). The extracted gate nets carry 200 to 270 fF of wiring each,
which the 4 pF coupling capacitors absorb. The gate-net coupling to xp less that to xn is at
most 0.87 fF against 8 fF, and the forward coupling is 0.45 fF against 4 fF (`make
admittance`, extracted array).

The design-review runs outside CI are recorded in the review table. Five mismatch samples at
typ on the extracted array (`make mismatch-ac`) give top-code gains of 26.58 to 27.06 dB,
bottom-code gains of 0.74 to 1.21 dB and phase spreads up to 0.15°. At the crossed corners
(`make crossed`, extracted array) the top-code gain misses 26 dB at ff, 1.08 V and 85 °C
(25.90 dB), and that case is pending.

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
corners), `make mismatch-dc` (X and OUT common modes over 10 mismatch samples at typ, slow_cold
and fast_cold), `make trim-range` (final trim codes of 10 calibration samples at slow_cold and
fast_cold), `make mismatch-ac` (ac over 5 mismatch samples at typ, extracted array),
`make linearity` (output amplitude at -40 dBc HD3 at typ and slow_cold) and `make crossed`
(each block's shortest bench at five crossed corners, extracted array). `make plots` reruns
the ac bench at the four corners and the calibration bench at typ, two runs at a time, and
draws the datasheet's plots in `doc/plots/` from those runs. `make logic-bench` runs the
logic's own testbench in Icarus, and `make flow` takes the logic through the stock
OpenROAD flow and prints its slack and routing figures.

The channel model has three targets. `make model` runs the model bench at the four corners.
`make replay` runs it at typ, draws the spreads of the amplifier's output offset and the
comparator's offset from two 10-sample mismatch runs, and replays the trim search over 10,000
offsets with a fixed seed. `make range-error` converts the phase spreads of the last sign-off
run and of the `make mismatch-ac` samples into range error.

## 3. Repository

| folder | content |
|---|---|
| `circuits/` | one SPICE subcircuit per block, `channel.spice` on top |
| `benches/` | ngspice testbenches and the corner runner for hand runs |
| `layout/` | KLayout script of the transconductor array on the kit's PCells |
| `rtl/`, `tb/` | calibration logic and its testbenches |
| `flow/` | OpenROAD flow configuration, constraints and script of the logic |
| `model/` | channel model, calibration replay and range error, in numpy and scipy |
| `measure/` | measurement programs that turn bench output into figures |
| `tests/` | pytest tests of the model and the measurement programs, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, design review table and design notes |

Tools used: ngspice 45 with the kit's PSP models, KLayout 0.30 with the kit's PCells (and the
klayout Python module for the layout picture), Icarus Verilog 13 through ngspice's
`d_cosim`, Yosys, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`.
