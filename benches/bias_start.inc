* Operating point guess for the bias cell
* The beta multiplier and the bandgap each have a second operating point with no current, and
* their start-up devices act only in time. From an all-zero guess Newton can wander there, and at
* ss_cold, ss_hot and ff_hot the whole channel's operating point then failed in every stepping
* mode. These guesses put the cores near their running state for the first iteration only; the
* startup bench, which has none, shows that the cell starts by itself.
.nodeset v(xchan.xbias.bga)=0.75 v(xchan.xbias.bgb)=0.75 v(xchan.xbias.bgq)=0.69
.nodeset v(xchan.xbias.bgo)=0.9 v(xchan.xbias.nbias)=0.95 v(xchan.xbias.nref)=0.8
