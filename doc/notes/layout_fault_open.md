# Planted layout fault that made an open instead of a swap

The first planted layout fault exchanged the names en and enb in the loop that draws the
segment drivers' output stubs. The stubs take their height from the net name, so they moved off
the drivers' vias, and LVS caught two open nets for every segment rather than the swapped pair
that the patch described. The fault was redrawn as a slip in the stub table of the units, which
takes the NMOS switch gates to the other enable track. LVS reports the switches' source nets as
wired differently, and the patch text says what it does.
