# Second path in the X common-mode loop

In the first current-biased version of the X loads, the loads' PMOS gates took their bias from
bias_p, the output of the X common-mode amplifier. The loop bench breaks that loop at the
bias_p port of the load, so the path through the loads stayed closed inside the block. The
measured low-frequency gain of the X loop fell from 30.0 dB to 18.5 dB at typ (17.6 to 19.1 dB
over the corners), which is the gain seen through a break that the loop does not wholly pass,
not the loop's own gain. Its phase margin could no longer be trusted.

The loads' PMOS gates now take a local diode (2.4 µm PMOS at 60 µA, the units' PMOS density)
through their bias resistors. The X loop has one path again, through the units' PMOS gates,
and its gain read 37.2 dB at typ with 81.7° of phase margin. The few percent of current by
which the loads' NMOS and PMOS differ is taken up by the loop.
