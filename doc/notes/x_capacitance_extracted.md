# Damping read from the extracted array

The loop bench gives ζ as g_X/(2·ω_n·C_X), with C_X taken from X's admittance at 100 MHz. On the
schematic it read 0.76 to 0.82 over the four corners. With the extracted array C_X reads 1041 to
1079 fF instead of about 370 fF, and ζ 0.49 to 0.52 (`loop` runs of `signoff sim
signoff/pga.toml`, extracted array), below the 0.6 target, while the 16-code ac responses rise
at most 0.03 dB above their 100 MHz level and the differential loop keeps 85° to 106° of phase
margin.

The channel model settles it. It takes the array's and the load's two-port admittances from
block runs at the channel's operating point and finds the X and OUT pole pair from the node
equations. The array's own output admittance carries 0.92 pF at typ and the load's X port
0.14 pF, so C_X is about 1.06 pF, as the loop bench reads. The bench's formula is short, not its C_X. The
pair's characteristic equation is s²·C_X·C_OUT + s·(g_X·C_OUT + g_OUT·C_X) + g_X·g_OUT + gm2·gm3
= 0, and the formula keeps only g_X·C_OUT of the damping term. With C_X three times larger after
extraction, g_OUT·C_X adds about half again. The model's pair has a
natural frequency of 820 MHz and ζ = 0.65 at typ and 676 MHz and ζ = 0.63 at slow_cold with the
3.1 kΩ X resistor (`signoff sim signoff/pga.toml model`, extracted array), and its top-code
response matches the transistors' within 0.03 dB at 100 MHz and 0.02° at 400 MHz. The loop
bench's ζ is kept as printed, and the model's damping is the figure quoted.
