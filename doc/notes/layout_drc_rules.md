# Rules met in the first DRC runs of the array

The kit's deck found five kinds of error that the PCells do not prevent.

| rule | cause | fix |
|---|---|---|
| M1.d, M2.d, M3.d (area 0.09 and 0.144 µm²) | bare poly-contact pads of 0.29 µm and via landings of 0.29 by 0.2 µm | pads grown to 0.29 by 0.32 µm, landings drawn 0.72 µm long or 0.38 µm square |
| pSD.j (pSD 0.30 µm from an NFET gate) | the drivers' upright NMOS started 0.22 µm above the tap's pSD | driver NMOS moved up to 0.32 µm |
| NW.e (NWell 0.24 µm around an N+ tap) | tap strips ran to 0.1 µm from the well edge | tap strips shortened by 0.2 µm at each end |
| pSD.b (pSD space 0.31 µm) | the pSD of the PMOS pair, of its switch and of the neighbouring unit's switch left gaps of 0.05 to 0.12 µm | one pSD region drawn across the unit edge, switch and pair overlapping |
| M4.b (space 0.21 µm) | an enable track placed 0.33 µm from its neighbour | track moved over the vdd rail |

A contact with Via1 directly on it passed the deck, which the gp pads use.
