# Top-code gain drifting with temperature

With current-biased X loads alone, g_X held over the corners, but the top-code gain still rose
at slow_cold. The ac bench gave 27.25 dB at typ, 27.98 dB at slow_cold, 26.84 dB at slow_hot
and 27.42 dB at fast_cold, a spread of 1.14 dB whose high end left the bottom code at 1.96 dB
(schematic). Separating the loop gain from the ratio of the input to the feedback
transconductance, (gm1/gm3)·C_c/(C_c + C_in), showed the ratio 0.70 dB above typ at slow_cold
and 0.25 dB above at slow_hot. At slow_hot the loop gain fell by 21 % as well (1.91 against
2.43), because gm2's intrinsic gain and gm3/g_X both drop when hot. gm3 itself fell by 24 %
at slow_cold (0.63 mS against 0.82 mS), more than the units did to judge by the ratio, but the
ratio was not taken apart further.

Part of g_X was moved into a silicided poly resistor between xp and xn. Its conductance rises
by about 17 % at -20 °C and falls by about 15 % at 85 °C (3100 ppm/K), so it lowers the loop
gain at cold and raises it at hot, against the drift above. The resistor also sets the
differential DC level of X, which the AC-coupled loads leave to output conductances. With
1.8 kΩ (1.1 mS a side) and 1.2 µm loads the spread is given in the gain-window note.
