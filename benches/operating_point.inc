* Operating point guesses for the bias cores
* The beta multiplier and the bandgap each have a second operating point with no current, and
* their start-up devices act only in time. From an all-zero start Newton did not find the running
* state at ss_cold, ss_hot and ff_hot, and ended with NaN on every node. These guesses hold for the
* first iteration only. The startup bench has none and shows the cores starting by themselves.
.nodeset v(xchan.xbias.bga)=0.75 v(xchan.xbias.bgb)=0.75 v(xchan.xbias.bgq)=0.69
.nodeset v(xchan.xbias.bgo)=0.9 v(xchan.xbias.nbias)=0.95 v(xchan.xbias.nref)=0.8
