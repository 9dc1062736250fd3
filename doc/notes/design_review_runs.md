# Design-review runs

## 1. Targets

The runs of the review table that are not sign-off rows are make targets. Each runs its decks
through `benches/run_corner.sh`, two ngspice processes at a time (`JOBS` sets another count),
and turns the run logs into figures with a program in `measure/`. A run that gives no figure makes
the target fail, while a measured miss is printed and does not. The targets are listed in the
following table with the CPU time of a whole run, estimated from one short run of each on the
schematic.

| target | runs | figure | CPU time |
|---|---|---|---|
| `mismatch-dc` | `common_mode_dc.sp`, nominal and 10 samples at typ, slow_cold and fast_cold | X and OUT common-mode error against the nominal run, within ±50 mV | 14 min |
| `trim-range` | `calibration.sp`, 10 samples at slow_cold and fast_cold | final trim code, never 0 or 63 | 80 min |
| `mismatch-ac` | `ac.sp`, 5 samples at typ | gain_top_db, gain_bottom_db, phase_spread_deg and bandwidth_min_mhz of each sample | 19 min |
| `linearity` | `linearity.sp` at typ and slow_cold | output amplitude (differential, peak) where HD3 of a 100 MHz tone reaches -40 dBc | 9 min |
| `crossed` | the block benches, `ac.sp`, `loop.sp` and `startup.sp` at five crossed corners | each row against the specification's limit and the datasheet's design target | 40 min |

Samples take the kit's mismatch libraries with seeds 1 to N.

## 2. Linearity

The linearity bench drives the amplifier alone at the top code, with the trim held at mid-scale
(code 32), the input short open and the comparator idle. Five sines at 100 MHz are stacked in the
source, each starting on a zero crossing 60 ns after the last, so the EMF steps through 3, 4.5,
6.75, 10.1 and 15.2 mV differential peak within one 300 ns transient. The last 40 ns of each
level are fitted with the first three harmonics, a constant and a drift, and HD3 is interpolated
against the logarithm of the output amplitude. The largest step is 100 ps, 33 points a period of
the third harmonic.

## 3. Crossed corners

The crossed corners are in `benches/run_corner.sh` only, and no configuration runs them. They
are listed in the following table. The slow process with bcs passives is run at -20 °C, where
the slow devices have the least gm.

| corner | process | vdd | temperature | res, cap |
|---|---|---|---|---|
| fast_low_hot | ff | 1.08 V | 85 °C | bcs |
| slow_cold_bcs | ss | 1.08 V | -20 °C | bcs |
| fast_cold_wcs | ff | 1.32 V | -20 °C | wcs |
| slow_fast | sf | 1.20 V | 27 °C | typ |
| fast_slow | fs | 1.20 V | 27 °C | typ |

The rows and their bounds are a table in `measure/crossed.py`. Gain, bandwidth and phase come
from the ac bench, stability from the loop bench and start-up from the startup bench, each held
to the specification's limit and to the worst-corner design target of the datasheet (section 5).
The block benches add the bias start-up (the start-up limit), the input short (40 Ω), the
comparator's decision time (25 ns, half a clock period) and its wrong decisions (none). The trim
DAC's full scale, step and DNL are printed without a bound.

## 4. Short runs

Each target was run once, short, on the present design (schematic) to show that it works end
to end. These are not the review's results.

| target | short run | result |
|---|---|---|
| `mismatch-dc` | `JOBS=1 benches/mismatch_dc.sh 1 typ` | seed 1: X -13.6 mV, OUT -8.2 mV, met |
| `trim-range` | `JOBS=1 benches/trim_range.sh 1 slow_cold` | seed 1: code 50, met (248 s) |
| `mismatch-ac` | `JOBS=1 benches/mismatch_ac.sh 1 typ` | seed 1: 26.715 dB, 0.338 dB, 0.0102°, 1063 MHz (223 s) |
| `linearity` | `JOBS=1 benches/linearity.sh typ` | -40 dBc at 170 mV, -49.7 dBc at 98 mV (268 s) |
| `linearity` | `JOBS=1 benches/linearity.sh slow_cold` | -40 dBc at 117 mV, -39.1 dBc at 123 mV (277 s) |
| `crossed` | `benches/crossed.sh slow_fast` | 0 of 19 judged rows missed, top-code gain 26.60 dB, bandwidth 1039 MHz (388 s) |

The gain expands at large amplitudes. At slow_cold the output of the 15.2 mV level is 662 mV,
4.2 dB above a linear extension of the 3 mV level (1.3 dB at typ).
