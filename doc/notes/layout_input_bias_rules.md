# Rules met in the first DRC runs of the input network and the bias

Two rhigh gate-bias resistors mirrored about their shared bias head left their pSD and
EXTBlock 0.22 µm apart, under the 0.31 µm of pSD.b and EXTB.b that the PCell cannot see from
inside one device. Each resistor was moved 0.11 µm away from the axis, and the pins are reached
where they now stand.

In the bias core the via stacks of the reference device sat in a gap between two Metal2 buses,
and their upright Metal2 landings came 0.16 to 0.19 µm from the buses (M2.b). The landings were
turned along the buses, in the gap that each bus leaves around the reference device.

The extraction of the input network puts 20.9 fF between gp_n and gn_n and 7.5 fF between gp_p
and gn_p. Nearly all of it is the side coupling of the interleaved source and drain strips of
the two shorts, about 0.1 fF per µm of finger, which the schematic's devices do not carry. The
strips are the PCell's minimum, so only fewer or shorter fingers would lower it.
