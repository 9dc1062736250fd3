# X differential level over mismatch

The X loads are coupled through capacitors, so at DC they are current sources, and the
differential level of X is set by the output conductances of the units, gm3 and the loads, and
by the 1.8 kΩ silicided resistor between xp and xn. A current mismatch at X therefore moves
xp against xn, and if it moved them far enough a unit would leave saturation. Five mismatch
samples were run at three corners with `benches/mismatch_levels.sh`, which runs the deck
`levels_dc.sp` (operating point at the top code, schematic, seeds 1 to 5). The results are
listed in the following table.

| corner | X difference, worst (mV) | OUT difference before trim, worst (mV) | closest node to a rail (V) |
|---|---|---|---|
| typ | 30.0 | 86.0 | 0.526 |
| slow_cold | 23.5 | 69.6 | 0.477 |
| fast_cold | 30.8 | 103.5 | 0.557 |

The X difference stays within ±31 mV, inside the 50 mV that the script allows, and every one
of xp, xn, outp and outn stays at least 0.47 V from either rail. The OUT difference comes
from gm2 and the output loads, which the X loads do not reach at DC, and is taken out by the
trim.
