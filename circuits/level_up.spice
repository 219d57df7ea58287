* level_up: one bit from vddd to vdd, no static current
.subckt level_up a y vdd vddd vss
* input inverter on vddd
XMPI a_inverted a vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; 2x nMOS, balanced edges into MN2 gate
XMNI a_inverted a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.25p ad=0.25p ps=2u pd=2u ; drives one 4 um HV nMOS gate
* pull-downs, gates at vddd level
XMN1 shifted_inverted a vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=2p ad=1p ps=10u pd=5u ; wide: only 1.08 V gate drive must beat MP1 at ss cold
XMN2 shifted a_inverted vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=2p ad=1p ps=10u pd=5u ; copy of MN1
* cross-coupled pull-ups
XMP1 shifted_inverted shifted vdd vdd sg13_hv_pmos w=0.3u l=1.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; long and narrow so the nMOS wins
XMP2 shifted shifted_inverted vdd vdd sg13_hv_pmos w=0.3u l=1.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; copy of MP1
* output inverter
XMPO y shifted_inverted vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u ; drives 20 fF gates plus wire in a few ns
XMNO y shifted_inverted vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; half of MPO, nMOS is stronger
* wire loads
XCW1 a_inverted vss cparasitic c=3f ; internal net, 30 um
XCW2 shifted_inverted vss cparasitic c=3f ; internal net, 30 um
XCW3 shifted vss cparasitic c=3f ; internal net, 30 um
XCW4 y vss cparasitic c=20f ; leaving the block, 200 um
.ends level_up
