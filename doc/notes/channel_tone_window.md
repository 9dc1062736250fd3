# Channel gain still settling in its tone window

The channel bench's top-code gain moves while it is measured. At slow_cold the 100 MHz tone's
gain is 28.862 dB from 100 to 200 ns after the tone starts and 28.818 dB from 200 to 300 ns,
and at typ 26.815 dB and 26.806 dB (schematic, first-cut deck, runs
`build/hand/chan_slow_cold_before` and `build/sim/chan_typ_before`). The figure therefore
depends on where its window sits, not only on how long it is.

A shorter record first cut both tone windows to their first 100 ns. That read the early, higher
gain and moved the top-code gain by +0.023 dB at slow_cold, more than the 0.02 dB allowed for
the change. The shorter windows are now centred where the 200 ns windows of the first cut were
centred, 200 ns after the tone starts and 200 ns after the change to code 0, which gives the
first cut's figures within 0.007 dB on its own records. The slow part of the response has not
been traced to a block yet.
