# Bench CPU time

Each transient bench sets its largest time step. The analysis times below were read from the
run logs of one whole `signoff run signoff/pga.toml` on 8 cores, with up to ten ngspice runs
at once, so they are upper bounds for an idle machine. The ac bench printed no time in that
run; its figure is the wall time between its deck and its last result file.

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
