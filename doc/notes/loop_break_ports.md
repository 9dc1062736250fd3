# Loops inside the load could not be broken

The differential gm2-gm3 loop and the OUT common-mode loop both closed inside the load, so no
bench could insert the series and shunt probes that a loop-gain measurement needs. The load now
has gm3's input (`fbp`, `fbn`) and the OUT common-mode amplifier's output and gm2's PMOS bias
input (`cm_out`, `cm_gate`) as ports, which the amplifier joins to outp, outn and to each other.
The loop bench builds the amplifier from the same leaf blocks with the probes in those joins.

The loop bench then missed the top level's wire estimates (16 fF on cm_bias, 30 fF on bias_p,
12 fF on each output among them), which sit in the amplifier subcircuit. The blocks and the
wire estimates now live in `amplifier_core` in `circuits/channel.spice`, with the three loops'
port pairs (outp, outn to fbp, fbn; bias_p to bias_p_network; cm_out to cm_gate) as ports.
`amplifier` instantiates it as `xcore` with each pair joined, and the loop bench instantiates it
with its probes between the pairs, so each capacitor is written once and the loop rows judge the
amplifier that every other bench runs. Inside an amplifier instance `XAMP`, the joined nets are
`XAMP.bias_p` and `XAMP.cm_bias` and every other node is `XAMP.xcore.NAME`; the benches and
the planted fault on the trim DAC's reference name them so. A wire estimate on a broken net
sits on its driving side, which the ideal probes make no difference to.
