# Common-mode load at X behind the sense divider

The common-mode-only load at X took its gates from the X sense node xs, the midpoint of the
divider that also feeds the X common-mode loop. The divider is about 10 kΩ Thevenin, and the
load's two 14.1 µm coupling capacitors (about 300 fF each) hung on xs, so the sense node had a
pole near 50 MHz. Above it the load lost its conductance, while the gm3-gm2 common-mode path
peaks at a few hundred MHz. With every block extracted the path read -8.8 dB at typ against
-13.1 dB with the load as a schematic, and removing the extracted coupling capacitances in groups
(X nets, OUT nets, gm3's gate nets, the X loads' gate nets) each recovered only 1.3 to 1.6 dB,
so the extracted wiring only widened a margin that the divider's pole had already spent.

After the redesign for the gain range raised the loop gain, the drawn load read -6.7 dB at
slow_hot (loop bench, every block extracted), 0.7 dB inside the -6 dB limit. Doubling the
common-mode load at OUT reached -8.9 dB but widened the gain spread from 1.28 to 1.45 dB,
because its devices' output conductance enters the differential loop.

Each gate net of the X common-mode load is now coupled from xp and from xn by two equal 5.8 µm
capacitors, so it takes the common mode whole and none of the difference, without a resistor
in the way. The path reads -13.4 to -15.5 dB at the five corners with every block extracted
(`signoff sim signoff/pga.toml loop`), the gain is unchanged within 0.05 dB, and the four
capacitors add about 100 fF to each X node, which took the lowest bandwidth at slow_cold from
729 to 700 MHz. The same coupling at OUT was not taken: the schematic run lost a sixth of the
bandwidth (811 to 680 MHz at slow_cold), because 100 fF is a quarter of C_OUT.
