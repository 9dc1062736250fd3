# AC bench spends its time in operating points

The first AC bench took 4 min 18 s at typ for 16 codes. Each `ac` call redoes the operating
point, and Newton from the initial guess does not converge on the 2,200-device amplifier, so
every code falls back to dynamic gmin stepping, about 13 s each. The AC points themselves cost
about 0.1 s. Raising itl1 to 400 did not help. The sweep was left at 10 points a decade from
10 MHz to 10 GHz (the post program refuses coarser sweeps) and the cost was accepted for this
first cut. A faster start (source stepping, a stored operating point) is still open.

The bench now skips the first Newton pass and gmin stepping and goes to source stepping, with
the KLU solver. At typ that brought one operating point from about 18 s to 3.5 s and the whole
bench from 303 s to 60 s of analysis time, and every figure agrees with the gmin-stepped run to
0.001 dB and 0.01°. At slow_cold source stepping fails at code 0, where ngspice's transient
operating point takes over, and is slow at the other codes, so the bench went only from 308 s to
241 s there. Dynamic gmin stepping with the first Newton pass skipped costs about the same at
slow_cold (14 s an operating point in a three-code run). The runs are listed in the note on
bench CPU time.
