# Misses at the crossed corners

`make crossed` (extracted array) missed five of its 95 judged rows. They are not mended and
stand in `signoff/pending`.

At ff, 1.08 V and 85 °C the top-code gain is 25.90 dB and the bottom-code gain -0.12 dB, so both
gain rows miss. The loop gain falls when hot, as at slow_hot (26.65 dB), and falls further at the
low supply. Over the whole range of supply, temperature and process the top-code gain spans 25.90
to 27.50 dB, 1.6 dB of the 2.0 dB window, so the centre of the window would have to move up by
about 0.2 dB, which leaves slow_cold's bottom-code gain near 1.7 dB. A fix at the cause would hold
the loop gain over temperature and supply, for example a larger share of g_X in the silicided
resistor.

The input short's PMOS reaches 51.5 Ω at ff, 1.32 V, -20 °C with wcs passives and 56.3 Ω at fs,
against the 40 Ω that case DR7 sets at slow_cold. The cause was not
traced; lower NMOS gate nets with fast NMOS bias would leave the PMOS switch less gate drive. The tone-calibration run has not been made at those
crossings, so it is not known whether a 1 mV tone moves the trim there.
