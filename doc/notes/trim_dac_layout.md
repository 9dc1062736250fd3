# Trim DAC layout wiring

The first drawn array put 10.7 fF between outp and outn and 75 fF of wiring on cell5. The output
spines ran 1 µm apart over the whole array and the two output buses 0.41 µm apart, and in every
source row the drain tracks of neighbouring bits ran side by side on Metal2 at 0.5 µm pitch. An
on switch hands its cell node to the output, so that wiring loads the output too.

The output spines now stand 5 µm apart with the gate_n spine between them, the buses 1 µm apart,
the two output tracks of a sink row at opposite edges of the row, and the source tracks alternate
between Metal2 and Metal4. That left 4.7 fF between the outputs, 19.3 fF on each, 47 fF on cell5
and 32 fF on cell4. Most of the remaining output coupling is in the two sink rows and at the
switches, about 1.5 fF each.

The lone quarter-unit diode device of the single slots first had a floating gate, because its
poly stopped short of the gate region. LVS showed it as two extra PMOS; the slot's poly now spans
its full height.
