* Operating point guesses for the bias cores
* Both start-ups act at DC: with no core current kick and kickbg turn on their start-up devices.
* The pulse, power, kick, linearity, ripple and headroom decks do without these nodesets. With the
* earlier charge amplifier they found the running state at every locked corner without them. With
* the present one the pulse and linearity decks find a state with vsh at 2.43 V at ss_hot, and with
* the nodesets the pulse deck found no operating point there (see the design failures). The channel,
* leakage and trim decks still include this file: their later operating points (logic at 0, codes
* 0 and 15, threshold snapshots) were not checked without it.
.nodeset v(xchan.xbias.bga)=0.75 v(xchan.xbias.bgb)=0.75 v(xchan.xbias.bgq)=0.69
.nodeset v(xchan.xbias.bgo)=0.9 v(xchan.xbias.nbias)=0.95 v(xchan.xbias.nref)=0.8
