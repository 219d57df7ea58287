* shaper: CR-RC2 shaper, transimpedance stage and two-pole gain stage
.subckt shaper pz vref_in vbl vsh gain3 gain2 gain1 gain0 vdd vss ib_sh
* The gain code pins are left open: this shaper has no gain trim, the folded-cascode one has.

* bias
XMB1 ib_sh ib_sh vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u ; takes the 10 uA port current
XMB2 sh_nbias ib_sh vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u
XMB3 sh_nbias sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u ; unit sink, 10 uA

* stage 1 amplifier
XMT1a sh_tail1 sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u ; tail 3 units
XMT1b sh_tail1 sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u
XMT1c sh_tail1 sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u
XMI1a sh_mirror1 pz sh_tail1 vss sg13_hv_nmos w=60u l=10u ng=6 as=20p ad=15p ps=84u pd=63u ; 600 um2 for 0.5 mV offset sigma
XMI1b sh_first1 vref_in sh_tail1 vss sg13_hv_nmos w=60u l=10u ng=6 as=20p ad=15p ps=84u pd=63u
XML1a sh_mirror1 sh_mirror1 vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u
XML1b sh_first1 sh_mirror1 vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u
XMO1a sh_v1 sh_first1 vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u ; same current density as the load
XMO1b sh_v1 sh_first1 vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u
XMS1a sh_v1 sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u
XMS1b sh_v1 sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u
XMS1c sh_v1 sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u
XCC1 sh_first1 sh_zero1 cap_cmim w=22u l=22u
XRZ1 sh_zero1 sh_v1 vss rppd w=1u l=20u b=0 ; nulling resistor near 1/gm of output

* stage 1 feedback
XRF1 pz sh_rf1 vss rppd w=0.5u l=295u b=0 ; 10 x 150k
XRF2 sh_rf1 sh_rf2 vss rppd w=0.5u l=295u b=0
XRF3 sh_rf2 sh_rf3 vss rppd w=0.5u l=295u b=0
XRF4 sh_rf3 sh_rf4 vss rppd w=0.5u l=295u b=0
XRF5 sh_rf4 sh_rf5 vss rppd w=0.5u l=295u b=0
XRF6 sh_rf5 sh_rf6 vss rppd w=0.5u l=295u b=0
XRF7 sh_rf6 sh_rf7 vss rppd w=0.5u l=295u b=0
XRF8 sh_rf7 sh_rf8 vss rppd w=0.5u l=295u b=0
XRF9 sh_rf8 sh_rf9 vss rppd w=0.5u l=295u b=0
XRF10 sh_rf9 sh_v1 vss rppd w=0.5u l=295u b=0
XCF pz sh_v1 cap_cmim w=22u l=22u ; with the resistor's own capacitance, tau 1 us
XCW1 sh_v1 vss cparasitic c=5f ; 50 um internal route

* stage 2 reference network
* A copy of the stage 2 network, driven by vref_in where the signal network has v1 and returned
* to vbl where it has vsh. Supply ripple reaches v1 and vref_in alike, and only an exact copy
* rejects it across the shaper's band: a plain divider with its filter to ground let 1 mV of
* vdd_in ripple through as 1.9 mV at vsh. At DC it is the 1 : 5 divider that sets the baseline.
XRD1 vref_in sh_ref2 vss rppd w=0.5u l=393u b=0 ; R1 copy
XRD2 sh_ref2 sh_div1 vss rppd w=0.5u l=393u b=0 ; R2 copy, five units to vbl
XRD3 sh_div1 sh_div2 vss rppd w=0.5u l=393u b=0
XRD4 sh_div2 sh_div3 vss rppd w=0.5u l=393u b=0
XRD5 sh_div3 sh_div4 vss rppd w=0.5u l=393u b=0
XRD6 sh_div4 vbl vss rppd w=0.5u l=393u b=0
XRD7 sh_ref2 sh_div5 vss rppd w=0.5u l=393u b=0 ; R3 copy
XRD8 sh_div5 sh_p2 vss rppd w=0.5u l=393u b=0
XC1R sh_ref2 vss cap_cmim w=53u l=53u ; C1 copy
XC2R sh_p2 vbl cap_cmim w=20u l=20u ; C2 copy
XCWR sh_ref2 vss cparasitic c=5f ; route as XCW2

* stage 2 network, R1 1 unit, R2 5 units, R3 2 units
XR1 sh_v1 sh_x vss rppd w=0.5u l=393u b=0
XR2a sh_x sh_r2a vss rppd w=0.5u l=393u b=0
XR2b sh_r2a sh_r2b vss rppd w=0.5u l=393u b=0
XR2c sh_r2b sh_r2c vss rppd w=0.5u l=393u b=0
XR2d sh_r2c sh_r2d vss rppd w=0.5u l=393u b=0
XR2e sh_r2d vsh vss rppd w=0.5u l=393u b=0
XR3a sh_x sh_r3 vss rppd w=0.5u l=393u b=0
XR3b sh_r3 sh_n2 vss rppd w=0.5u l=393u b=0
XC1 sh_x vss cap_cmim w=53u l=53u
XC2 sh_n2 vsh cap_cmim w=20u l=20u
XCW2 sh_x vss cparasitic c=5f ; 50 um internal route

* stage 2 amplifier
XMT2a sh_tail2 sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u ; tail 2 units
XMT2b sh_tail2 sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u
XMI2a sh_mirror2 sh_n2 sh_tail2 vss sg13_hv_nmos w=60u l=10u ng=6 as=20p ad=15p ps=84u pd=63u ; 600 um2 for 0.5 mV offset sigma
XMI2b sh_first2 sh_p2 sh_tail2 vss sg13_hv_nmos w=60u l=10u ng=6 as=20p ad=15p ps=84u pd=63u
XML2a sh_mirror2 sh_mirror2 vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u
XML2b sh_first2 sh_mirror2 vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u
XMO2a vsh sh_first2 vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u ; same current density as the load
XMO2b vsh sh_first2 vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u
XMO2c vsh sh_first2 vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u
XMS2a vsh sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u
XMS2b vsh sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u
XMS2c vsh sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u
XCC2 sh_first2 sh_zero2 cap_cmim w=45u l=45u
XRZ2 sh_zero2 vsh vss rppd w=1u l=20u b=0 ; nulling resistor near 1/gm of output

.ends shaper
