# Start-up slowed by the X load coupling

With the gate-bias resistors of the X loads and of the common-mode pair at 120 µm of rhigh
(about 390 kΩ with 0.3 pF, 117 ns at typ), start-up took 704 ns at slow_cold and 607 ns at
slow_hot, against the 700 ns worst-corner budget (startup bench, schematic). X's common mode
settled last. Every gate starts from 0 V, so the PMOS devices of the loads conduct fully until
their gates have charged to vbl, and the X loop has to hold X against them for several time
constants. rhigh is slowest at slow_cold, being at its highest sheet resistance and, with its
negative temperature coefficient, higher still at -20 °C.

The resistors were shortened to 40 µm, about 130 kΩ and 39 ns at typ. Start-up then took
590 ns at slow_cold, where the OUT loop's bias now settles last, and 619 ns with the final
common-mode pair. The coupling corner moves to
about 4 MHz, still 25 times below the 100 MHz where the gain is measured.
