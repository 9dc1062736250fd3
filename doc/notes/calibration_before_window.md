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

The bench was left as it is, so that the figures before and after the CPU-time changes can be
compared. A window that gives the settled offset must start about 7 time constants (470 ns)
after the start, or the operating point must see the logic's reset state. Either is a change to
the bench that moves the stretch row's figures, and the row's results must then be re-run.
