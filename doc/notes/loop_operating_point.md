# Loop bench operating point at slow_cold

At slow_cold the loop bench's source stepping failed and ngspice fell back to its transient
operating point, which the sign-off tool notes. Node sets on the idle comparator's SR latch
did not help, and neither did more source steps or a higher iteration limit. The cause was
the source nodes of the disabled pairs: in the load's gm3 cells and in every unit of the
transconductor they connect only to devices that are off, so at -20 °C they float. A 1 TΩ
shunt on every node (`rshunt`) made source stepping converge, in 13 s instead of 86 s for the
first operating point.

The SR latch then sat at its metastable point, with decision and its complement both at
0.54 V. A 10 MΩ pull-down on the decision line in the bench favours one state, and source
stepping now ends with the latch decided. The bench draws at most 0.13 µA through it.
