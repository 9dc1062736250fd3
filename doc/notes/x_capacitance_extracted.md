# Damping read from the extracted array

The loop bench gives ζ as g_X/(2·ω_n·C_X), with C_X taken from X's admittance at 100 MHz. On the
schematic it read 0.76 to 0.82 over the four corners. With the extracted array C_X reads 1041 to
1079 fF instead of about 370 fF, and ζ 0.49 to 0.52 (`loop` runs of `signoff sim
signoff/pga.toml`, extracted array), below the 0.6 target. The 16-code ac responses on the same
array rise at most 0.03 dB above their 100 MHz level, and the differential loop keeps 92° to
106° of phase margin, which a pair of poles at ζ = 0.5 would not give. The admittance reading
therefore holds capacitance that is not the X pole's, most likely the gate lines' coupling to the
X stripes seen through the quiet gate nets, but that has not been shown. The difference stays in
`signoff/pending` until the bench separates the two.
