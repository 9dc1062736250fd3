# Start-up bench that a dead reference passed

The start-up bench judged each node against its own value at the end of the run, so a
reference that never left its zero-current state scored 0 ns, and the 1 µs supply ramp started
the beta multiplier through leakage even with the start-up device's gate tied low (bias_n
0.721 V, settled at 497 ns instead of 280 ns at typ). No other bench could show the start-up
circuit, because each solves a DC operating point, which finds the biased state whatever the
start-up devices do.

The bench now prints the operating point at full supply (bias_n, bias_p, cm_bias, the X and OUT
common modes, the output difference and the supply current) and judges both of its cases
against it. Every node must end and settle within 1 % of the supply of its operating value, and
the supply current end within 1 % of its own, a tolerance the deck prints as `state_tolerance`.
A node or current that ends outside is reported as not settled, with the run's length after the
start as its figure (2000 ns in the release case), so the start-up row fails. A first version
ended the post-processing with an error instead, which the sign-off fault check does not count
as a failed row. The second case holds the core at its zero-current state (ng at
vss and pg at vdd, through two bench devices) with the supply up, and lets go at 100 ns, so the
core can start only through its start-up devices.

With the start-up device's gate tied low, the release case ends with bias_n at 0.216 V against
0.721 V at the operating point and the supply current at 0.06 mA against 6.6 mA (typ,
`signoff sim signoff/pga.toml startup`, blocks as schematics). With the
design as it is, the release case settles in 675 ns at typ and 916 ns at slow_cold after the
release, against 280 ns and 764 ns for the ramp, so it sets the start-up row's figure at both
corners. The bench's CPU time grew from about 1.5 to 3 minutes a corner.
