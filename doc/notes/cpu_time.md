# Bench CPU time

## 1. Present benches

Each transient bench sets its largest time step. The ac bench takes each code's operating point
by gmin stepping without a first Newton pass, and the ac, calibration and channel benches use
the KLU solver. KLU stays out of the noise bench, where it breaks `.noise`. The times below are
ngspice's total analysis time from the run logs of `signoff sim signoff/pga.toml BENCH --corner
CORNER` (schematic), made while two other simulation jobs shared the 8-core machine, so they are
upper bounds for an idle machine.

| bench | largest step | record | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| ac, 16 codes | (AC) | | 139 s | 231 s | 147 s | 141 s |
| calibration | 0.65 ns | 1.1 µs | 250 s | | | |
| channel | 0.5 ns | 1.25 µs | 343 s | 361 s | | |

Scaled by the ratios of section 2, the first cut's 150 CPU-minutes of `signoff run` fall to
about 100. The calibration bench's 14 runs save about 25 minutes, the channel bench's four about
7, and the ac bench about 9 in its own four runs and 9 more in the planted fault's. The
calibration bench was timed at typ only. Source stepping in the ac bench would save about 4
minutes more in each set of four runs, but it needs ngspice's transient operating point at
slow_cold (see the note on the ac bench's operating points).

The noise, loop and startup benches were not changed, and their first-cut times stand in
section 3.

## 2. Changes against the first cut

The first-cut decks and the present ones were run on the same machine within the same hour,
with other jobs sharing it. Their figures are listed in the following table. Gains agree within
0.02 dB, offsets within 0.001 mV at the input (a hundredth of a trim step) and the calibration
time and trim code exactly.

| bench, corner | figure | first cut | present |
|---|---|---|---|
| ac, typ | analysis time | 303 s | 139 s |
| | gain_top_db, gain_bottom_db | 26.7136, 0.6939 | 26.7136, 0.6939 |
| | bandwidth_min_mhz, step_error_db | 1022.16, 0.4482 | 1022.16, 0.4482 |
| | phase_spread_deg, switch_ron_ohm | 0.00596, 89.64 | 0.00596, 89.64 |
| ac, slow_cold | analysis time | 308 s | 231 s |
| | gain_top_db, gain_bottom_db | 28.4733, 2.4524 | 28.4733, 2.4524 |
| | bandwidth_min_mhz, step_error_db | 1087.94, 0.4483 | 1087.94, 0.4483 |
| | phase_spread_deg, switch_ron_ohm | 0.00212, 110.42 | 0.00212, 110.42 |
| calibration, typ | analysis time | 387 s | 250 s |
| | time_ns, trim_code | 424.27, 31 | 424.27, 31 |
| | offset_mv, offset_before_mv | 0.0461, 0.0145 | 0.0462, 0.0144 |
| | output_offset_mv, gain_db | -1.0092, 26.799 | -1.0094, 26.784 |
| channel, typ | analysis time | 491 s | 343 s |
| | gain_top_db, gain_bottom_db | 26.811, 0.698 | 26.808, 0.700 |
| | power_mw, done_ns, trim_code | 7.173, 424.27, 31 | 7.173, 424.27, 31 |
| channel, slow_cold | analysis time | 503 s | 361 s |
| | gain_top_db, gain_bottom_db | 28.840, 2.411 | 28.833, 2.403 |
| | power_mw, done_ns, trim_code | 4.216, 424.28, 31 | 4.216, 424.28, 31 |

The first-cut decks at slow_cold ran through `benches/run_corner.sh`, and every other run came
from `signoff sim` (runs `build/sim/ac_typ_before`, `ac_typ_gmin`, `ac_slow_cold_gmin`,
`cal_typ_before`, `cal_typ_step065`, `chan_typ_before`, `chan_typ_after2`,
`chan_slow_cold_after2`, `build/hand/ac_slow_cold_before` and
`build/hand/chan_slow_cold_before`). These run folders are not kept in the repository.

The channel record was cut from 1.4 µs to 1.25 µs. Enable comes 100 ns earlier (151 ns), and
the tone (from 700 ns) and the change to code 0 (at 1.0 µs) follow calibration 100 ns earlier as
well. Both tone windows are 100 ns (10 periods) long and centred where the first cut's 200 ns
windows were, at 850 to 950 ns and 1150 to 1250 ns, because the gain still settles within them
(see the note on the channel's tone window). Power is averaged over 800 ns to 1.0 µs, and the
switch probe is read at 120 ns, before enable.

The calibration bench keeps its record, because its offset windows are set by settling. The
output still drifts by 0.56 mV over the window after calibration, and the window before enable
has its own fault (see the note on the offset before trim). A largest step of 0.8 ns gave
208 s but moved the tone's gain by 0.036 dB, so 0.65 ns was kept.

## 3. First cut

The times of the first cut were read from the run logs of one whole `signoff run
signoff/pga.toml` on 8 cores with up to ten ngspice runs at once. The ac bench printed no time
in that run, so its figure is the wall time between its deck and its last result file.

| bench | largest step | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| ac, 16 codes | (AC) | about 290 s | about 350 s | (contended) | about 260 s |
| noise | (noise) | 25 s | 31 s | 25 s | 22 s |
| loop | (AC) | 35 s | 90 s | 31 s | 37 s |
| startup, 3 µs | 2 ns | 101 s | 101 s | 96 s | 91 s |
| calibration, 1.1 µs | 0.5 ns | 300 s | 300 s | 312 s | 288 s |
| channel, 1.4 µs | 0.5 ns | 351 s | 362 s | 340 s | 334 s |

The calibration bench also runs ten mismatch samples at typ, about 300 s each. The whole run
took 22 min of wall time and 150 CPU-minutes, of which the planted fault's four ac runs took
about 4 min of wall time. At slow_cold the loop bench's operating point then converged only
through ngspice's transient fallback, which the sign-off tool notes. With the shunt and the
latch pull-down now in the bench it converges directly at every corner. With the
current-biased X loads, one run of each bench took the analysis times below (`signoff sim`,
up to four runs at once beside other work on 8 cores).

| bench | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| ac, 16 codes | 224 s | 207 s | 217 s | 184 s |
| noise | 32 s | 27 s | 21 s | 19 s |
| loop | 42 s | 43 s | 24 s | 28 s |
| startup, 3 µs | 94 s | 104 s | 94 s | 106 s |
| calibration, no mismatch samples | 248 s | not run | not run | not run |
| channel | 323 s | not run | not run | not run |

With the channel model, the flow and four planted faults in the configurations, `.ci/run` on a
clean clone of commit 831dec7 took 22.7 min of wall time and 120.6 CPU-minutes (user 119.3,
sys 1.3), within the 180 CPU-minutes that CI is held to. Its analysis times are
listed below.

| bench | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| ac, 16 codes | 94 s | 452 s | 131 s | 271 s |
| noise | 24 s | 60 s | 20 s | 33 s |
| loop | 75 s | 82 s | 52 s | 42 s |
| startup, 3 µs | 151 s | 149 s | 155 s | 167 s |
| calibration, 4 corners and 10 samples | 252 to 366 s | | | |
| channel | 365 s | 383 s | 353 s | 366 s |

The model bench takes 86 to 98 CPU-seconds a corner (`signoff sim`, one run at a time), the
flow about 1.8 CPU-minutes, and the faults check of `signoff/pga.toml` 78 s of wall time.

With every block drawn and extracted, the start-up bench's release case, the replay's twenty
mismatch runs in each model bench and three planted faults, `.ci/run` on a clean clone of
commit 89bb76c took 23.8 min of wall time and 134.6 CPU-minutes (user 132.6, sys 2.0), within
the 180 CPU-minutes that CI is held to. The signoff run of `signoff/pga.toml` spent 853 s on its
rows and 432 s on its faults, and that of `signoff/amplifier.toml` about 2 minutes, DRC and LVS
of six blocks included. The analysis times of the longer benches are listed below.

| bench | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| ac, 16 codes | 102 s | 167 s | 112 s | 160 s |
| noise | 29 s | 33 s | 27 s | 31 s |
| loop | 42 s | 36 s | 41 s | 26 s |
| calibration, 4 corners and 10 samples | 177 to 219 s | | | |
| channel | 206 s | 224 s | 204 s | 207 s |

## 4. Five corners

The fifth corner, fast_hot (ff, 1.08 V, 85 °C, bcs passives), reruns every row and every planted
fault once more, and the calibration bench once more beside its ten mismatch samples. At four
corners `.ci/run` on a clean clone of commit 35fa75e took 155.7 CPU-minutes (26.4 min of wall
time), and the same decks at commit 89bb76c 134.6 CPU-minutes, so two clean-clone runs of the
same work differ by 16 %. The two configurations must fit 150 CPU-minutes at five corners.

### Changes

- **Start-up fault on a bias-only row.** `startup_kick_low` reran the start-up bench, the whole
  amplifier over two transients, at every corner. It now fails the new row `bias_startup`
  (project row, at most 1000 ns, the start-up row's limit), whose bench `benches/bias_startup.sp`
  runs the start-up bench's two cases, the supply ramp and the release of the core from its
  zero-current state, on the bias block alone as drawn and extracted, bias_n loaded with its
  30 fF wire estimate, judged by `measure.settle --state` on bias_n and the supply current. It
  takes about 5 CPU-s a corner: 63 ns at typ and 68 ns at slow_cold. With the fault planted in a
  copy of the tree (`git apply`, `make gds`, `signoff sim signoff/pga.toml bias_startup --corner
  typ`) the release case never settles: 1998 ns, missed, in 5.3 CPU-s. The start-up bench and its
  row are unchanged and would catch the fault too. The fault's build is `make gds`, which draws
  the GDS without the pictures; so are the two faults of `signoff/amplifier.toml`.
- **ac bench** (`benches/ac_setup.spice`, also under `ac_top.sp` and `admittance.sh`). Each of
  the sixteen operating points is found by source stepping alone with a 1 TΩ shunt on every
  node, as in the loop bench, in place of gmin stepping: 207 Newton iterations against 266 on
  one operating point at typ. Source stepping used to fail at code 0 at slow_cold; with the
  shunts it completes at every code at typ and slow_cold (16 of 16, no transient fallback).
- **Model bench.** The comparator's offset search (fourteen 25 ns transients in each of eleven
  decks a corner) runs with a largest step of 50 ps, where ngspice took 20 ps by default. The
  offset it finds moves by one or two steps of the search (5 µV) anywhere from 10 to 100 ps.
  The channel deck finds its operating points by source stepping with the shunts, as the ac
  bench does: 25 s in place of 65 s at slow_cold, no change at typ. Cutting the array's sweeps
  to the fit frequency saved nothing (its 32 operating points, not its ac points, take the
  time) and was dropped.
- **Channel bench.** The record ends with the power window at 1.0 µs. It ran to 1.25 µs for a
  100 MHz tone at code 0 after a change of the gain pins, `gain_bottom_db`, which no row read;
  code 0 is judged by the ac bench's `gain_bottom` row on the amplifier. Every other figure is
  the same to the last digit printed.
- **Start-up and loop benches** use KLU. The start-up bench's figures are the same to the last
  digit printed, in the same 2,793 Newton iterations; the loop figures agree within 0.001 dB
  and 0.001°. The loop bench's wire estimates (see the note on the loop break ports) slowed
  the default solver from 68 s to 91 s of analysis at typ, and KLU brings it back to 58 s.
- **Calibration bench.** A largest step of 0.7 ns in place of 0.65 ns takes 3.3 % fewer Newton
  iterations and 5 % less time at typ. The tone's gain moves by -0.009 dB at typ and -0.011 dB
  at slow_cold, the offsets by less than 0.001 mV, and trim code and calibration time not at all.

Tried and not kept: a largest step of 0.75 ns in the calibration bench (6 % fewer iterations,
but the tone's gain fell by 0.022 dB at slow_cold) and of 0.65 ns in the channel bench (the
top-code gain fell by 0.020 dB at typ). The calibration bench's tone window cannot go: its gain
refers both offset rows to the input (`measure.offset`, `--tone`).

### Figures before and after

Gains within 0.02 dB, offsets within 0.01 mV, trim code and calibration time exact were asked
of every change; where a figure moved it is listed.

| bench, corner | figures before | after |
|---|---|---|
| ac, typ | gain_top_db 27.032, gain_bottom_db 1.0159, bandwidth_min_mhz 752.02, phase_spread_deg 0.0663, step_error_db 0.448 | 27.032, 1.0159, 752.02, 0.0661, 0.448; every code's gain within 0.001 dB |
| ac, slow_cold | 27.619, 1.6036, 630.08, 0.0429, 0.4481 | 27.620, 1.6037, 630.07, 0.0456, 0.4481; every code's gain within 0.001 dB, phase within 0.01° |
| model, typ | gain_error_db 0.094837, residual_max_mv 1.31892 | 0.094838, 1.31894 |
| model, slow_cold | 0.079577, 1.25791 | 0.079852, 1.25797 |
| channel, typ | gain_top_db 27.0999, power_mw 8.0979, done_ns 424.27, trim_code 31 | the same |
| channel, slow_cold | 27.8116, 4.9519, 424.28, 31 | the same |
| calibration, typ | gain_db 27.082, offset_mv 0.00493, offset_before_mv 0.23933, time_ns 424.27, trim_code 31, decision_ns_max 0.520 | 27.074, 0.00494, 0.23957, 424.27, 31, 0.520 |
| calibration, slow_cold | 27.776, 0.03948, 0.19133, 424.28, 31, 0.903 | 27.765, 0.03952, 0.19156, 424.28, 31, 0.953 |
| startup, typ and slow_cold | settle_ns 661.45 and 894.39, every node's settling time | the same |
| loop, typ (KLU alone) | phase_margin_deg 62.1078, common_mode_gain_db -9.01692 | 62.1077, -9.01691 |

The comparator's decision time at slow_cold moved by one time step of its waveform (0.05 ns of
0.9 ns); it is no row. The loop rows at typ also moved with the amplifier's own wire estimates,
which the loop bench now carries (65.37° to 62.11°, -8.78 dB to -9.02 dB; see the note on the
loop break ports).

### CPU time a run

User CPU time of one `signoff sim ... -j 1` run (extraction of the cells included) or of one
ngspice run of the same deck by hand, on the 8-core machine while another worker's simulations
ran beside them (load 2 to 21). Unpaired runs at different loads differ by up to a fifth for
the same deck, so the ratios come from pairs started together, or from Newton iterations where
the deck is the same circuit.

| bench, corner | before | after | ratio | how |
|---|---|---|---|---|
| ac, typ | 187.6 s (analysis 191.8 s) | 139.7 s (112.9 s) | 0.74 | unpaired |
| ac, slow_cold | 237.9 s (208.3 s) | 124.9 s (92.5 s) | 0.53 | unpaired |
| model, typ | 324.7 s | 241.8 s | 0.74 | pair |
| model, slow_cold | 290.8 s | 226.4 s | 0.78 | unpaired, at similar load |
| channel, typ | 423.4 s, 9,879 iterations | 357.1 s, 7,945 iterations | 0.84 | pair by hand |
| calibration, typ | 315.1 s, 7,763 iterations | 299.3 s, 7,508 iterations | 0.95 | pair by hand |
| startup, typ | 335.7 s | 278.7 s | 0.83 | pair by hand |
| startup, slow_cold | 362.6 s | 312.9 s | 0.86 | pair |
| loop, typ | 97.2 s (analysis 68.4 s); with the wire estimates 94.0 s (90.9 s) | 63.9 s (58.0 s) | 0.66 | before unpaired; with the wire estimates a pair by hand, KLU alone |
| loop, slow_cold | 99.4 s (63.6 s) | 97.6 s (62.5 s) | 0.98 | pair, the wire estimates and KLU |
| bias_startup, typ and slow_cold | | 5.2 s and 6.1 s | | |
| fault startup_kick_low, a corner | the start-up bench, 310 to 360 s | bias_startup, 5.3 s | | fault copy at typ |
| fault trim_dac_on_bias_p, a corner | the model bench | the model bench, 220.6 s | 0.74 | fault copy at typ, residual 5.68 mV, missed |

### Estimate at five corners

The estimate takes each bench's analysis time a run in the clean-clone run of commit 89bb76c
(section 3), which ran the same decks as commit 35fa75e, 150 s a run for the start-up bench and
210 s for the model bench (neither printed there), and scales each by the ratio above, taking
0.6 for the ac bench, 0.84 for the start-up bench, 0.95 for the loop bench and 0.76 for the
model bench where the two corners differ. The
rest of `.ci/run` (parsing, extraction, DRC, LVS, the builds, the logic bench, the flow,
`signoff/amplifier.toml`'s ac runs and pytest) is what the 134.6 CPU-minutes of that run leave,
11 minutes, taken as 14 minutes at five corners.

| part | runs at five corners | before | after |
|---|---|---|---|
| calibration | 15 | 49.5 min | 47.0 min |
| channel | 5 | 17.5 min | 14.7 min |
| startup | 5 | 12.5 min | 10.5 min |
| ac | 5 | 11.3 min | 6.8 min |
| model | 5 | 17.5 min | 13.3 min |
| loop, noise | 5 each | 5.5 min | 5.4 min |
| bias_startup | 5 | | 0.4 min |
| logic, flow | 1 each | 2.0 min | 2.0 min |
| rows | | 115.8 min | 100.1 min |
| fault trim_dac_on_bias_p (model) | 5 | 17.5 min | 13.3 min |
| fault startup_kick_low | 5 | 12.5 min (startup) | 0.4 min (bias_startup) |
| fault inverted_trim_decision (logic) | 1 | 0.1 min | 0.1 min |
| faults | | 30.1 min | 13.8 min |
| the rest | | 14 min | 13.5 min |
| whole | | 160 min | 127 min |

On the scale of the last clean-clone run (155.7 against 134.6 CPU-minutes, 16 % more for the
same work) the whole is 185 minutes before and 147 minutes after. These are estimates until a
clean-clone run at five corners measures them. The runs behind the tables are this session's
folders `build/before_*`, `build/after_*` and `build/signoff_loop_typ` of the work tree, the
same under worktrees of HEAD and of HEAD with these changes, and the hand runs of the decks
with `rusage all`; none is kept in the repository. No whole `signoff run` or `.ci/run` was
made.

## 5. Clean-clone run at five corners

`.ci/run` on a clean clone of commit 544e2f0, with the redesigned load, took 42.8 minutes of wall
time and 196 CPU-minutes (user 193.0, sys 2.9), against the estimate of section 4 and the
150 CPU-minutes that the single channel's two configurations may use. Hand runs of the crossed
corners and of the plots (up to four ngspice jobs) shared the 8-core machine for most of it.
The analysis times that the run logs print are listed in the following table, summed over each
bench's runs.

| bench | runs | analysis time |
|---|---|---|
| calibration | 15 | 5,392 s |
| channel | 5 | 1,620 s |
| ac | 5 | 576 s |
| startup | 5 | 566 s |
| loop | 5 | 207 s |
| noise | 5 | 80 s |
| bias_startup | 5 | 6 s |

A second clean-clone run, of commit ea408b9 with the same design and the machine otherwise
quiet, took 40.4 minutes and 195.5 CPU-minutes (user 192.7, sys 2.8), so the sharing did not
cause the excess. The model bench's time is not printed. The faults check took 765 s of wall time for
`signoff/pga.toml` and 158 s for `signoff/amplifier.toml`, and the rows of `signoff/pga.toml`
1,494 s. The calibration and channel benches run at 320 to 390 s a run, a third above the
figures of section 4, so the budget is missed. Their records, which run on about 0.4 µs after done,
come next.
