# Noise bench operating point

With the redesigned load the noise bench's operating point at typ took 554 s of analysis by
ngspice's default gmin stepping, against about 25 s before, and `signoff run` stopped the
bench at its 10 minute limit while other benches shared the machine. The bench now takes its
operating point as the ac and loop benches do: source stepping alone with a 1 TΩ shunt on
every node, and the idle comparator's latch held in one state by 10 MΩ on its decision output.
The run then took 15 s of analysis at typ, and the input noise moved from 1.64217 to
1.64219 nV/√Hz (typ), 1.59685 to 1.59703 (slow_cold) and 1.8244 to 1.8248 (fast_hot)
(`signoff sim signoff/pga.toml noise`, every block extracted).
