* Operating point guesses for the bias cores, used by the leakage sweep only
* Both start-ups act at DC: with no core current kick and kickbg turn on their start-up devices.
* One node to a line: ngspice takes only the first node of a .nodeset line that names several
* inside a subcircuit and warns that the others do not exist.
* The signoff benches find their operating point without these since the solver's shunt of
* 1e14 Ohm on every node (signoff/channel.toml); the leakage sweep was not run with that shunt.
.nodeset v(xchan.xbias.bga)=0.75
.nodeset v(xchan.xbias.bgb)=0.75
.nodeset v(xchan.xbias.bgq)=0.69
.nodeset v(xchan.xbias.bgo)=0.9
.nodeset v(xchan.xbias.nbias)=0.95
.nodeset v(xchan.xbias.nref)=0.8
