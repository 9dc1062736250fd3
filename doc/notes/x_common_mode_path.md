# gm3-gm2 common-mode path with lighter X loads

The gm3-gm2 common-mode path rises with the differential loop gain, because gm3 passes about
12 % of its transconductance as common mode (see the note on the OUT common-mode loop). With
the current-biased X loads sized for the gain window, g_X fell to 3.0 to 3.9 mS and the path
reached -9.1 dB at typ and -8.5 dB at fast_cold, against the -10 dB worst-corner budget (loop
bench, schematic).

Conductance for the common mode alone was added at X. Two 32 kΩ rhigh resistors form the X
midpoint, which drives shared gates through coupling capacitors. A first version used an NMOS
pair only (3.6 µm each, 180 µA). It brought the path to -11.5 dB at typ and -10.7 dB at
fast_cold, but its current had to come from the units' PMOS, which raised their current by
about 7 % and moved the top-code gain by 0.18 dB when it was later removed. The final version
is an inverter pair (3.0 µm NMOS, 6.0 µm PMOS, 150 µA each side), whose NMOS and PMOS currents
match. The path is -11.7 dB at typ and at most -11.0 dB over the corners. The midpoint
resistors add 31 µS a side to the differential g_X.
