# Trim range short of the output offset's spread

The first trim DAC delivered 86 µA of full scale, ±163 mV at the output, and every fixed-seed
calibration sample ended inside its range (the ten samples of the offset row, and `make
trim-range`, where one slow_cold sample ended at code 1). The calibration replay drew 10,000
output offsets from the spread of ten mismatch samples at mid-scale trim (sigma 57 mV at the
output, `benches/common_mode_dc.sp`) and left 3 residuals above the 2 mV limit, each at a rail
code: the range covered only 2.9 sigma, which ten samples seldom reach.

The DAC's unit current was raised from 4/33 to 4/26 of its reference by taking the PMOS diode
from 33 to 26 elements, so the full scale is 109 µA and covers 3.6 sigma. The common-mode sinks
are fed from the same units, so the output's common mode is kept. The replay then gives no
residual above 2 mV and 1.04 mV at most, with the trim step at the input raised from 0.23 mV to
0.28 mV (`make replay`, model at typ). The calibration bench at typ still ends at code 31 in
424.3 ns.

The first replay passed the comparator's noise estimate alone to the search, while the model
defines the decision noise as the comparator's and the OUT node's together. The replay now
draws the decision noise, which moved its percentiles by 0.005 mV at most.
