# Trim range at the slow and fast corners

The calibration replay ran only at typ until the model bench took it over at every corner, each
corner with its own ten mismatch samples of the output offset and of the comparator's offset.
With the DAC of 109 µA full scale (a 26-element reference diode), the first runs at every corner
(`signoff sim signoff/pga.toml model`, the array extracted and the other blocks as schematics)
left residuals above the 2 mV limit at three corners.

| corner | output offset sigma | trim range at the input | largest residual | above 2 mV | at a rail code |
|---|---|---|---|---|---|
| typ | 68.2 mV | -8.9 to +8.7 mV | 3.08 mV | 4 | 36 |
| slow_cold | 56.8 mV | -6.5 to +6.3 mV | 2.52 mV | 2 | 58 |
| fast_cold | 79.8 mV | -9.3 to +9.0 mV | 4.75 mV | 13 | 91 |

The range covered about 2.5 sigma of the output offset at fast_cold, where the gain is lowest
and the offset largest. The output offset comes from gm2's short devices and the OUT loads, and
ten samples put it above the 57 mV that the first replay at typ had read.

The reference diode was cut from 26 to 12 quarter-unit elements, so a unit carries a third of
the reference and the full scale is about 2.2 times wider. The freed diode slots of the
common-centroid array hold one element each, and the two slots next to the centre two. The
common-mode sinks are fed from the same units, so the output's common mode is kept. The same
runs then left no residual above 2 mV and no code at a rail (1.09 mV at most at slow_cold,
1.55 mV at fast_cold), with the trim step at the input 0.41 mV at slow_cold and 0.60 mV at
fast_cold. The channel run puts the full span 3.5 % under the block run's, because the unit
sources lose some headroom at the range's ends, and the model takes the channel's span.

The replay prints the range's reach in sigma of the output offset (`trim_coverage_sigma`),
which the datasheet gives for every corner.
