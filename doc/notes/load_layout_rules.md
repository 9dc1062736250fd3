# Rules and mismatches met in the first runs of the load

The load's first drawing met four faults that neither the PCells nor the schematic prevented.

| check | cause | fix |
|---|---|---|
| EXTB.b (EXTBlock space 0.31 µm) | the X resistor's silicided pieces stood at a 1.1 µm pitch, and each piece's EXTBlock is 0.86 µm wide | pitch raised to 1.2 µm |
| LVS, two nets fewer | the X amplifier, two copies in the schematic, was drawn with one tail node and one mirror node for both copies, and netgen keeps the copies' inner nets apart | each copy keeps its own tail and mirror nodes, the second tail at the group's far end |
| LVS, bias resistors open | the bias lines were drawn in the p side's cell, so the mirrored n side had its own unconnected set | each line joined to its mirror image by a Metal3 line at the left edge |
| X resistance | eight 27.25 µm pieces in series read 3079 Ω in ngspice at typ against 2953 Ω for the single 218 µm resistor, from their seven extra pairs of contact heads | pieces shortened to 26.08 µm, which match the single resistor at −20, 27 and 85 °C |

The bent rhigh resistors carry the PCell's own stripe length and bend count in the schematic, so
the schematic and the extracted netlist give them the same value.
