# Start-up ring of the higher loop gain

With the load redesigned for the gain range, the start-up bench's release case settled at
997.4 ns at slow_cold, 2.6 ns inside the 1000 ns limit, and the hand runs at the crossings
missed the limit: 1156 ns at ss, 1.32 V, -20 °C (wcs) and 1060 ns at ff, 1.32 V, -20 °C (wcs),
against 931 ns at the latter before (`benches/run_corner.sh` on every block extracted). In
each case the output difference settles last. After the common modes have settled it rings
with a period near 1.2 µs (71 mV at 500 ns, -36 mV at 800 ns, +7.5 mV at 1.5 µs at slow_cold),
which is the low-frequency pole pair that gm2's coupling (about 25 ns) and gm3's (about
120 ns) form inside the differential loop. The loop gain rose from about 2 to 3.3 at
slow_cold, which lowers that pair's damping and frequency.

gm3's coupling time constant was cut by shortening its gate-bias resistors. At slow_cold the
release case settled in 976.6 ns with 80 ns and 948.0 ns with 60 ns, and the lowest loop margin
at the crossing ss, 1.32 V, -20 °C fell from 64.5° to 60.5° at 60 ns (loop bench, every block
extracted). The resistors were drawn at 60 µm, six stripes, and gm3's coupling capacitors
were cut from 14.1 µm to 12.85 µm to restore the gain's centring, which the shorter resistors'
smaller parasitic capacitance at gm3's gates had lowered by 0.08 dB. gm3 is now coupled with
about 50 ns.

The crossings still settle over the limit. With gm3 coupled at about 50 ns the release case
took 1062 ns at ss, 1.32 V, -20 °C (wcs), 94 ns less than before, but 1280 ns at ff, 1.32 V,
-20 °C (wcs), 220 ns more, where the output difference still rang at 1.2 µs (`benches/
run_corner.sh` on every block extracted, after the change). Bringing gm3's corner toward gm2's
lowers the pair's damping at the fast corner as much as it shortens the tail at the slow one,
so the coupling time constant alone cannot hold the limit at both crossings. The start-up at
the crossings stands in the pending list with these figures. Separating the two coupling
corners further, by a shorter gm2 coupling, or damping the pair with a resistive part in gm3's
coupling, comes next and was not run.
