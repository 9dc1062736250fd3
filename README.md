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

The figures below were printed by the benches named beside them in the `signoff run
signoff/pga.toml` that `.ci/run` made on a clean clone of commit 831dec7, with the
transconductor's extracted layout (capacitance only) and the other blocks as schematics. The
model row compares the channel model with the transistors. The corners are typ (tt, 1.2 V,
27 °C), slow_cold and slow_hot (ss, 1.08 V, -20 °C and 85 °C, wcs passives) and fast_cold (ff,
1.32 V, -20 °C, bcs passives). The margin is the worst corner's distance from the limit. The
run ended SIGNOFF PASS.

| row | limit | typ | worst corner | margin | bench |
|---|---|---|---|---|---|
| gain, top code | ≥ 26 dB | 27.26 dB | 26.89 dB, slow_hot | 0.89 dB | ac |
| gain, bottom code | 0 to 2 dB | 1.24 dB | 1.86 dB, slow_cold | 0.14 dB | ac |
| bandwidth, lowest over 16 codes | ≥ 600 MHz | 887 MHz | 721 MHz, slow_cold | 121 MHz | ac |
| phase spread at 400 MHz | ≤ ±3° | 0.012° | 0.018°, fast_cold | 2.98° | ac |
| offset after trim, 10 samples | ≤ 2 mV | 0.02 to 0.51 mV | typ only | 1.49 mV | calibration |
| calibration time | ≤ 500 ns | 424.3 ns | 424.3 ns, slow_hot | 75.7 ns | calibration |
| input noise at 200 MHz, top code | ≤ 4 nV/√Hz | 1.69 | 1.94, slow_hot | 2.06 | noise |
| power | ≤ 14 mW | 7.94 mW | typ only | 6.06 mW | channel |
| whole channel, calibrated, top-code tone | ≥ 26 dB | 27.36 dB | 26.96 dB, slow_hot | 0.96 dB | channel |
| feedback and common-mode loop phase margin | ≥ 45° | 66.4° | 60.8°, fast_cold | 15.8° | loop |
| gm2-gm3 common-mode path | ≤ -6 dB | -12.1 dB | -11.3 dB, fast_cold | 5.3 dB | loop |
| start-up settling | ≤ 1000 ns | 280 ns | 762 ns, slow_cold | 238 ns | startup |
| model against transistors, top-code gain | ≤ 0.5 dB | 0.021 dB | 0.073 dB, slow_hot | 0.43 dB | model |
| logic testbench and reset test | 0 failures | 0 | once | | logic |
| flow setup and hold slack, 5 % derate | ≥ 0 ns | 9.19 ns, 0.11 ns | slow, fast | 0.11 ns | flow |
| flow routing violations | 0 | 0 | once | | flow |
| phase spread (stretch) | ≤ ±1° | 0.012° | 0.018°, fast_cold | 0.98° | ac |
| gain step error (stretch) | ≤ 0.3 dB | 0.448 dB | 0.448 dB | missed by design | ac |
| offset before trim (stretch), 10 samples | ≤ 2 mV | 0.34 to 6.08 mV | typ only | missed | calibration |

The start-up meets its limit but not the 700 ns worst-corner target of the architecture,
which three attempts did not reach, and stands in `signoff/pending` with its best figure.

The channel model (`model/channel.py`) builds the channel from two-port admittances of each
block, simulated alone at the channel's operating point, and gives each code's gain, phase,
poles and noise. Its calibration replay over 10,000 offsets drawn from the mismatch runs
(`make replay`) leaves a residual of 0.91 mV at the 99.9th percentile and 1.04 mV at most,
none above 2 mV. Its range error, Δr = λ·Δφ/(4π) at 1550 nm, is at most 0.038 nm over the
corners and 0.28 nm over five mismatch samples (`make range-error`). The datasheet
(`doc/datasheet.md`) gives these with the linearity, the input tolerated during calibration,
the mismatch statistics and the plots.

The transconductor array is drawn (`layout/transconductor.py`, 110.4 µm by 96.3 µm or
10,632 µm² with its drivers and trunks, 86.4 µm by 90.0 µm for the units alone). It has no DRC
violation in the kit's deck and matches its schematic in LVS (1980 devices and 23 ports). The
analog configuration's top-code gain on the extracted array is 27.26 dB at typ and 26.89 dB
(slow_hot) to 27.88 dB (slow_cold) over the four corners (`signoff run
signoff/transconductor.toml`). That configuration ends SIGNOFF OPEN because the five blocks that
are not drawn have no layout, which is by design until every row stands. The gate-net coupling
to xp less that to xn is at most 0.87 fF against 8 fF, and the forward coupling is 0.45 fF
against 4 fF (`make admittance`, extracted array).

The design-review runs outside CI are recorded in the review table. Five mismatch samples at
typ on the extracted array (`make mismatch-ac`) give top-code gains of 26.87 to 27.34 dB,
bottom-code gains of 1.04 to 1.50 dB and phase spreads up to 0.13°. Over the five crossed
corners the top-code gain stays within 26.18 dB (ff, 1.08 V, 85 °C) and 27.71 dB (ff, 1.32 V,
-20 °C, wcs passives).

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
