# OUT common-mode loop margin after the load was drawn

With every block extracted, the OUT common-mode loop's phase margin fell from 62.0° to 37.6° at
fast_cold (limit 45°), and the gm2-gm3 common-mode path rose from -11.3 dB to -6.2 dB (limit
-6 dB). Runs of the loop bench with one block extracted at a time showed the load alone
responsible (38.2°, against 61.6° with only the trim DAC extracted). Two drawn nets sit inside
the loop. cm_gate, which carries the loop's output to gm2's PMOS gate resistors, ran across the
whole block between bias_n and vbl on Metal2, 84.7 fF in all, and made a pole with the two
39 kOhm gate resistors near 100 MHz. os, the sense divider's midpoint, carried 21.4 fF of a
line across the block. Removing each one's capacitance from the extracted netlist gave 56.7°
and 46.3°.

cm_gate now stops past its resistor, which leaves it 24.5 fF, and the route from the loop's
amplifier to the resistors is an 80 µm wire estimate (16 fF) at the amplifier's top level. The
sense divider's resistors were halved (37.5 and 27.5 µm of rhigh to 18.75 and 13.75 µm), so its
Thevenin resistance is near 15 kOhm and the os pole twice as high. The divider's load on OUT
rises by 0.01 mS a side, against about 0.55 mS of output conductance. The loop bench at
fast_cold then gives 58.0° and -7.8 dB (`signoff sim signoff/pga.toml loop`, every block
extracted). The common-mode path keeps 1.8 dB to its limit but misses the worst-corner target
of -10 dB in the datasheet's design targets.
