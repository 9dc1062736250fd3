# Offset before trim read during a settling tail

The calibration bench takes the offset before trim as the mean output over 100 to 150 ns, with
the trim at mid-scale. The output is still settling there. The operating point is solved before
the co-simulated logic has run, so it holds a trim code other than mid-scale, and the output
starts at -162 mV at typ. Once the logic's reset state reaches the DAC, the output relaxes with a
time constant of about 68 ns towards about +31 mV (an exponential fit over 60 to 250 ns). The
window catches the tail as it crosses zero, which gives 0.015 mV at the input where the settled
offset is about 1.4 mV (typ, schematic, `signoff sim signoff/pga.toml calibration --corner typ
--samples 0`, run `build/sim/cal_typ_before`). The stretch row's figures over the ten samples
read low for the same reason.

A window that gives the settled offset would have to start about 7 time constants (470 ns)
after the start, which lengthens every calibration run by a third. The bench instead gives the
operating point the logic's reset state with `.ic` on the logic's outputs (trim at mid-scale,
short open, every segment on, comparator clock and done low). ngspice holds those nodes only
while it solves the operating point, and the logic drives them from the first time step. The
output then starts at its settled 2.54 mV and holds it over the window, so the offset before
trim reads 0.109 mV at the input at typ where it read 0.015 mV (`signoff sim signoff/pga.toml
calibration --corner typ --samples 0`, extracted array). The calibration time (424.27 ns) and
the trim code (31) are unchanged.
