# Model bandwidth read low with admittances taken at 100 MHz

The channel model's first cut read every block admittance as g + jωC at 100 MHz. At typ its
top-code gain matched the transistors within 0.002 dB, but its bandwidth read 767 MHz against
874 MHz, and its phase at 400 MHz was 2.0° off (`signoff sim signoff/pga.toml model --corner
typ`, extracted array). The extracted array's transconductances carry an excess phase that grows
with frequency, and a capacitance read at 100 MHz sets the pole pair's damping too high.

The admittances are now read at 200 MHz, between the gain and phase frequencies and a point of
both sweeps' grids. At typ the gain then differs by 0.024 dB at 100 MHz, the phase by 0.02° at
400 MHz, and the bandwidth reads 869 MHz against 874 MHz. Read at 400 MHz, the gain differed by
0.15 dB and the bandwidth read 914 MHz.
