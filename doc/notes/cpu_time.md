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
