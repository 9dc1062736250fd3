# Calibration logic in the stock OpenROAD flow

The logic goes through the kit's OpenROAD flow scripts for ihp-sg13g2 unchanged. The
settings below, in `flow/config.mk` and `flow/constraint.sdc`, work around traps of the
installed flow on this kit.

| setting | cause | fix |
|---|---|---|
| `MAKE_TRACKS`, `FASTROUTE_TCL` | the platform's tracks miss the cells' pin grid, and its layer adjustment of 0.05 leaves global routing optimistic | tracks at 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5, and an adjustment of 0.3 |
| `FILL_CELLS` | decap cells placed after detailed routing break the deck | filler cells only |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | the Liberty fanout limit of 8 holds on clock nets too | 8 sinks a cluster, buffers every 100 µm |
| `CORNERS`, `HOLD_SLACK_MARGIN` | the flow repairs a single corner by default | slow and fast corners, 0.1 ns of hold margin |
| `SKIP_PIN_SWAP` | the timing repair may swap the comparator clock gate's inputs, which the gate's checks name | pin swapping is off |

The track setting decides whether the run fits its budget. With the platform's tracks and
adjustment, one run of the same configuration took 9.6 CPU-minutes, 7.4 of them in detailed
routing, and stopped after 14 iterations with one Metal3 spacing violation between VDD and
`segment[2]`. With the settings above, `make flow` routes clean in four iterations and takes
about 2 CPU-minutes in all.

The comparator clock is `clk` through an AND gate with `clock_enable`. OpenSTA infers no
clock gating check there, because the gate drives an output port and no register. The first
data checks, without multicycle paths, were timed against the wrong edges and reported
-25.6 ns of setup slack. The enable is launched on the falling edge, so the setup
check now takes the next rising edge (multicycle 1) and the hold check takes the same falling
edge (multicycle -1 for hold). OpenSTA warns that the gate pin is not a valid endpoint for
these multicycle paths, but it applies them, as the check's edges in the slack report show.

Timing is read after the flow in one OpenROAD session for each corner, from the final database,
its SDC and the flow's extracted parasitics. With both corners loaded in one session, a
generated clock's latency mixes them. The session also fails on any `check_setup` warning other
than the expected one, which is the comparator clock port without an output delay.

The flow's `make lvs` fails as installed and is not called, and the GDS is not streamed because
nothing reads it. `report_checks -through` the gate's enable pin with `-unconstrained` crashed
OpenROAD (signal 11 in the generated clock's source paths), so the readout names that pin only
as an endpoint.
