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

Every analog block is drawn on the kit's PCells and standard cells, passes the kit's DRC deck
with no violation, matches its schematic in LVS and is simulated as extracted (capacitance
only). The nets between the blocks carry wire estimates from the floorplan. The blocks take
45,089 µm² in a floorplan of 452 µm by 193 µm.

The main figures are listed in the following table. They were printed by the `signoff run` of
`signoff/pga.toml` that `.ci/run` made on a clean clone of commit 544e2f0, with every block
extracted, at typ (tt, 1.2 V, 27 °C), slow_cold and slow_hot (ss, 1.08 V, -20 °C and 85 °C, wcs
passives), fast_cold (ff, 1.32 V, -20 °C, bcs passives) and fast_hot (ff, 1.08 V, 85 °C, bcs
passives). Both configurations ended SIGNOFF PASS. The datasheet (`doc/datasheet.md`, section 6)
gives every row with its margin.

| row | limit | worst corner | bench |
|---|---|---|---|
| gain, top code | ≥ 26 dB | 26.33 dB, fast_hot | ac |
| gain, bottom code | 0 to 2 dB | 0.31 dB, fast_hot, and 1.60 dB, slow_cold | ac |
| bandwidth, lowest over 16 codes | ≥ 600 MHz | 703 MHz, slow_cold | ac |
| phase spread at 400 MHz | ≤ ±3° | 0.019°, fast_hot | ac |
| offset after trim, 10 samples | ≤ 2 mV | 0.73 mV, typ | calibration |
| input noise at 200 MHz | ≤ 4 nV/√Hz | 1.90 nV/√Hz, slow_hot | noise |
| power | ≤ 14 mW | 8.50 mW, typ | channel |

The load was redesigned so that the top-code gain holds 0.3 dB from both gain rows over the
whole supply, temperature and process ranges: 26.33 to 27.62 dB at the five corners and 26.64
to 27.63 dB at the crossings of `make crossed` (hand runs, every block extracted). The start-up
settles within its 1000 ns limit at the five corners (926 ns at slow_cold), but not within the
700 ns worst-corner target, and at the two crossings with the high supply and the cold end it
misses the limit (1062 and 1280 ns). gm3's PMOS pair keeps 46 mV of the 100 mV headroom target
at fast_hot. These stand in `signoff/pending` with their attempts, with the parts not built yet.

## 2. Use

`make` builds each block's GDS, then runs the whole channel at the typical corner, every block
extracted and its logic co-simulated, and prints its figures. `make check` runs the tests and
`signoff run` on every configuration in `signoff/`; it is the test command, and `.ci/run`
installs what it needs and calls it.

The sign-off command `signoff` is a tool the project needs; it is installed on the project's
machines and is not part of this repository. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Further make targets run the design-review checks that are not sign-off rows. Each hand run
takes every block from its extracted layout (`make extracted`).

| target | run |
|---|---|
| `make gds` | each block's GDS in `build/layout/` (also run by `make`) |
| `make layout` | each block's GDS, its picture and the floorplan in `doc/plots/` (also run by `make check`) |
| `make extracted` | each block's extracted netlist in `build/extracted/` |
| `make admittance` | gate-net admittance at 400 MHz at codes 0 and 15, and the array's gate-net coupling to X |
| `make crossed` | each block's shortest bench at seven crossed corners |
| `make mismatch-ac` | ac over 5 mismatch samples at typ |
| `make mismatch-dc` | X and OUT common modes over 10 mismatch samples at typ, slow_cold and fast_cold |
| `make trim-range` | final trim codes of 10 calibration samples at slow_cold and fast_cold |
| `make linearity` | output amplitude at -40 dBc HD3 at typ and slow_cold |
| `make tone-calibration` | a 1 mV, 100 MHz tone through calibration at typ and slow_cold |
| `make short-resistance` | the input short at the five corners |
| `make sweep` | unit device sweep at the five corners |
| `make plots` | the ac bench at the five corners and the calibration bench at typ, then the datasheet's plots |
| `make model` | the model bench at the five corners, with the calibration replay |
| `make range-error` | range error of the phase spreads of the last sign-off run and the `make mismatch-ac` samples |
| `make logic-bench` | the logic's own testbench in Icarus |
| `make flow` | the logic through the stock OpenROAD flow, with its slack and routing figures |

## 3. Repository

| folder | content |
|---|---|
| `circuits/` | one SPICE subcircuit per block, `channel.spice` on top |
| `benches/` | ngspice testbenches and the corner runner for hand runs |
| `layout/` | one KLayout script a drawn block, on the kit's PCells, with the shared drawing and unit-cell modules |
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
