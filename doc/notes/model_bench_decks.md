# Model bench decks and their simulator traps

The model bench writes its own decks around `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and two
things failed on the first runs.

The kit's `.spiceinit` names its OSDI libraries through `$PDK`, which points at another kit on
this machine, so ngspice found no PSP model and stopped. The bench writes its own `.spiceinit`
into the run folder with the ihp-sg13g2 libraries by full path.

ngspice has no noise analysis under KLU ("Noise simulation is not (yet) supported"). The array's
deck runs its 32 operating points and ac sweeps on KLU and switches to the sparse solver
(`option sparse`) for its one `.noise` run at the top code. A one-point noise run leaves only
its spectrum plot, so the density is read from the current plot.

Each deck that holds the extracted array spends about 10 s reading and expanding it, so the
array has a deck of its own and the small blocks share one. The bench takes 86 to 94 CPU-seconds
at a corner.
