* Operating point guesses for the bias cores
* Both start-ups act at DC: with no core current kick and kickbg turn on their start-up devices.
* Without these nodesets the pulse, power, kick, linearity, ripple and headroom decks found the
* running state at tt, ss_cold, ss_hot and ff_hot (the power deck's equal to its nodeset solution
* within 6 nV at tt, ss_hot and ff_hot), so they no longer include this file. The channel, leakage and trim decks still do: their later
* operating points (logic at 0, codes 0 and 15, threshold snapshots) were not checked without it.
.nodeset v(xchan.xbias.bga)=0.75 v(xchan.xbias.bgb)=0.75 v(xchan.xbias.bgq)=0.69
.nodeset v(xchan.xbias.bgo)=0.9 v(xchan.xbias.nbias)=0.95 v(xchan.xbias.nref)=0.8
