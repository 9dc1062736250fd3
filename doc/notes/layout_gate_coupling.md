# Gate-net wiring of the drawn array

The first drawing of the array ran the two NMOS gate lines of every row (gn_n and gp_n) and the
two PMOS gate lines (gp_p and gn_p) 0.22 µm apart. The extraction gave 232 fF between gp_n and
gn_n and 235 fF between gp_p and gn_p. These nets carry opposite signals, so such a coupling
loads each of them with twice its value, and the top-code gain fell from 26.71 dB (schematic)
to 24.88 dB (`signoff sim signoff/transconductor.toml ac --corner typ`, extracted array).

The lines were ordered by polarity instead. Each gp line runs between the NMOS and PMOS pairs
and each gn line outside them, the gp pads sit between the drain straps, the enable switches
stand beside the pairs, and the gate lines keep off the rails. The top-code gain rose to 26.11 dB
with the same bench, and to 26.11 dB in the 16-code `ac` run of `signoff/pga.toml` at typ.

About 0.6 dB is still lost against the schematic, whose wire estimate was 30 fF a gate net. The
extraction gives 200 to 270 fF of wiring a gate net. Some 60 fF of that is the fringe of 10 rows
of 86 µm lines to the substrate, which no arrangement of the rows removes, and most of the rest
is the lines crossing the drain straps and X stripes and the other-polarity lines 1.5 µm away.
Removing every gate-net capacitor from the extracted netlist in a scratch copy of the run gave
27.07 dB, and removing every X-net capacitor other than those to the gate nets changed the gain
by less than 0.01 dB, so the gate nets are the ones to watch in any later drawing.

The coupling capacitors of the input network were raised from 2 pF to 4 pF (51.6 µm square
cap_cmim), so the coupling ratio is about 0.9 again with the extracted gate nets. With the
current-biased X loads and the extracted array the top-code gain is then 27.01 dB at typ and
26.69 to 27.53 dB over the four corners (`signoff sim signoff/pga.toml ac --corner CORNER`,
extracted array). The bias resistors' high-pass corner moved from about 4 MHz to about 2 MHz.
