# gm3-gm2 common-mode path with lighter X loads

The gm3-gm2 common-mode path rises with the differential loop gain, because gm3 passes about
12 % of its transconductance as common mode (see the note on the OUT common-mode loop). With
the current-biased X loads sized for the gain window, g_X fell to 3.0 to 3.9 mS and the path
reached -9.1 dB at typ and -8.5 dB at fast_cold, against the -10 dB worst-corner budget (loop
bench, schematic).

Conductance for the common mode alone was added at X, as a pair of inverters with shared gates
driven through coupling capacitors from a common-mode sense point. A first version used an
NMOS pair only (3.6 µm each, 180 µA) on its own 32 kΩ midpoint. It brought the path to -11.5 dB
at typ and -10.7 dB at fast_cold, but its current had to come from the units' PMOS, which
raised their current by about 7 % and moved the top-code gain by 0.18 dB when it was later
removed. An inverter pair, whose NMOS and PMOS currents match, replaced it. Its midpoint then
proved to slow the transient benches (see the note on the midpoint at X), so the final pair
takes the X sense node of the common-mode loop. With 7.2 µm NMOS and 14.4 µm PMOS (360 µA a
side) the path is -12.5 dB at typ and at most -11.7 dB over the corners (fast_cold).
