* level_down: one bit from vdd to vddd, no static current
.subckt level_down a y vdd vddd vss
* input inverter on vdd
XMPI a_inverted a vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; 2x nMOS, balanced edges
XMNI a_inverted a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u ; light load: one HV gate
* pull-downs, gates at vdd level
XMN1 latch_inverted a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; 3 V gate drive beats MP1 easily
XMN2 latch a_inverted vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; copy of MN1
* latch on vddd
XMP1 latch_inverted latch vddd vddd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak pull-up, nMOS wins; random state if vddd rises before vdd (R6, logic reset covers it)
XMP2 latch latch_inverted vddd vddd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; copy of MP1
* output inverter on vddd
XMPO y latch_inverted vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u ; 2x nMOS, balanced edges
XMNO y latch_inverted vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; one standard cell input
* wire loads
XCW1 a_inverted vss cparasitic c=3f ; internal net, 30 um
XCW2 latch_inverted vss cparasitic c=3f ; internal net, 30 um
XCW3 latch vss cparasitic c=3f ; internal net, 30 um
XCW4 y vss cparasitic c=20f ; leaving the block, 200 um
.ends level_down
