# Start-up slewed by the X common-mode amplifier

With the coupling capacitors raised to 4 pF, start-up at slow_cold rose from 619 ns to 1118 ns,
over the 1000 ns limit (`signoff sim signoff/pga.toml startup --corner slow_cold`, extracted
array). The X common-mode amplifier drives bias_p, which charges both PMOS gate nets through
their bias resistors, and each gate net now carries 4 pF to the quiet input. Its 4 µA tail
slews about 9 pF, so bias_p took 765 ns to settle.

Halving the bias resistors (about 8.5 kΩ) kept the gate nets' pole where it was but gave only
1022 ns, because the amplifier's current sets the slew rate. The amplifier was then doubled
(`m=2`, 8 µA of tail), so its unity-gain frequency into the doubled load is unchanged. Start-up
is 726 ns at slow_cold and 462 ns at slow_hot, and the lowest loop margin is 60.7° at
fast_cold (`loop` and `startup` benches, extracted array). The 726 ns meets the 1000 ns limit
but stays 26 ns above the 700 ns worst-corner target of the datasheet's design targets (section 5), where the
output's differential settling is now the last to finish.
