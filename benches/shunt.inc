* Shunt of 1e14 Ohm from every node to ground, 10 fA per volt
* Without it Newton, gmin and source stepping failed the whole channel at ss_hot, and ngspice's
* 10 us transient fallback ended with the charge amplifier still starting (vsh at 2.43 V). It moved
* vsh there by 0.12 mV, against 1 nA of strip leakage. ngspice crashes on loading a snapshot of a
* circuit with a shunt, so it stays out of the spice options and the trim bench's threshold decks.
.option rshunt=1e14
