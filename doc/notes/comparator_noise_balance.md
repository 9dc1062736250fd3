# Comparator noise read on a latched operating point

The model bench's comparator deck estimates the decision noise with `.noise` at the latch's
balanced point, clock high. On the extracted comparator it read 26.9 mV at typ against 4.4 mV on
the schematic, and the calibration replay then left 526 of 10,000 residuals above 2 mV. The
operating point before the noise analysis had landed on a latched solution (outm at 0 V, outp at
vdd), where the input reaches the latch's nodes with little gain. The balanced point is a
solution too, but Newton reached it from the schematic's device order only.

The deck now gives Newton a balanced guess (`.nodeset` of outm and outp at 0.45 vdd and of dinm
and dinp at 0.05 vdd) and sets the input difference at the offset that the bisection found. The
extracted comparator then reads 4.35 mV at typ, against 4.43 mV for the schematic. The bisection's
transients start from the reset state, which the guess does not move.
