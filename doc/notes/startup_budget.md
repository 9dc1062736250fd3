# Start-up against its 700 ns budget

Start-up at slow_cold is 763 ns on the extracted array with the 3.1 kΩ X resistor, against the
700 ns worst-corner target of the datasheet's design targets (section 5). The 1000 ns limit is met at every
corner. Each loop settles only after the one that biases it: bias_n settles at 391 ns after the
supply reaches 90 %, bias_p at 469 ns, the X common mode at 621 ns, cm_bias at 679 ns and the
output difference at 763 ns (`signoff sim signoff/pga.toml startup --corner slow_cold`). The
output difference follows the OUT common-mode loop by about 80 ns.

Three attempts were made, each a single change from the same design. Each run is the startup
bench at slow_cold on the extracted array.

| attempt | change | settling |
|---|---|---|
| 1 | X common-mode amplifier doubled (`m=2`), after the gate-bias resistors were halved, before the X resistor change | 1022 ns to 726 ns, adopted |
| 2 | OUT common-mode amplifier doubled (`m=2`) | 763 ns to 761 ns, cm_bias unchanged at 679 ns |
| 3 | gm3's coupling time constant halved (gate resistors 120 µm to 60 µm) | 763 ns to 752 ns |

Attempt 2 shows that the OUT loop is not limited by its own amplifier but waits for the X
common mode, and attempt 3 shortens only the last tail. The chain starts at the bias block,
whose output needs 391 ns at slow_cold, so the budget would need a faster bias start-up and a
shorter X common-mode settling together. Attempts 2 and 3 were not adopted, because neither
meets the budget and each moves a loop's margin (the OUT loop already has the lowest phase
margin, at fast_cold). The budget is listed as out of reach in the pending list, with the
limit met.

With every block drawn and the release case added to the bench, the start-up row's figure is the
release case's: 894 ns at slow_cold, against 751 ns for the supply ramp on the same design
(`signoff run signoff/pga.toml`, every block extracted). The release starts the chain at the
bias block's core, which the ramp has already started by the time the supply reaches 90 %, so
the chain's whole length shows. The same three causes set it, and no further attempt was made.
