# AC bench spends its time in operating points

The first AC bench took 4 min 18 s at typ for 16 codes. Each `ac` call redoes the operating
point, and Newton from the initial guess does not converge on the 2,200-device amplifier, so
every code falls back to dynamic gmin stepping, about 13 s each. The AC points themselves cost
about 0.1 s. Raising itl1 to 400 did not help. The sweep was left at 10 points a decade from
10 MHz to 10 GHz (the post program refuses coarser sweeps) and the cost was accepted for this
first cut. A faster start (source stepping, a stored operating point) is still open.

The bench now skips the first Newton pass, which always failed, and goes straight to dynamic
gmin stepping, with the KLU solver. That brought the bench from 303 s to 139 s of analysis time
at typ and from 308 s to 231 s at slow_cold, with the same figures to the last printed digit.
Source stepping (gmin stepping off) was faster at typ, 3.5 s an operating point and 60 s for the
bench, with the response within 0.001 dB. At slow_cold it failed at code 0, where ngspice's
transient operating point took over (53 s for that code), and the bench took 241 s. It was not
kept, so that no corner depends on the transient fallback that the design review (DR19) rules
out for the loop bench. The runs are listed in the note on bench CPU time.
