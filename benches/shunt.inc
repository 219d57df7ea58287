* Shunt of 1e14 Ohm from every node to ground, 10 fA per volt
* It came in when Newton, gmin and source stepping failed the whole channel at ss_hot with the
* pnpMPA bandgap. With the npn13G2 diodes the model bench at ff_hot still found no operating point
* without it (CI run of 4dab69a), and found it with it. It moves vsh by about 0.1 mV, against 1 nA
* of strip leakage. ngspice crashes on loading a snapshot of a circuit with a shunt, so it stays
* out of the spice options and the trim bench's threshold decks.
.option rshunt=1e14
