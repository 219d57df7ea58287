* shaper: CR-RC2 shaper, transimpedance stage and two-pole gain stage with a 4-bit gain trim
.subckt shaper pz vref_in vbl vsh gain3 gain2 gain1 gain0 vdd vss ib_sh

* bias
XMB1 ib_sh ib_sh vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u ; takes the 10 uA port current
XMB2 sh_ndiode ib_sh vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u
XMB3 sh_ndiode sh_ndiode vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u ; unit sink, 10 uA

* bias gate filter
* Every tail and sink of both stages hangs on this line, so neither the bias cell's output
* device nor the diodes reach a stage current inside the shaper's band.
XRNF1 sh_ndiode sh_nfilter1 vss rppd w=0.5u l=384.6u b=0 ; 2 MOhm in ten pieces
XRNF2 sh_nfilter1 sh_nfilter2 vss rppd w=0.5u l=384.6u b=0
XRNF3 sh_nfilter2 sh_nfilter3 vss rppd w=0.5u l=384.6u b=0
XRNF4 sh_nfilter3 sh_nfilter4 vss rppd w=0.5u l=384.6u b=0
XRNF5 sh_nfilter4 sh_nfilter5 vss rppd w=0.5u l=384.6u b=0
XRNF6 sh_nfilter5 sh_nfilter6 vss rppd w=0.5u l=384.6u b=0
XRNF7 sh_nfilter6 sh_nfilter7 vss rppd w=0.5u l=384.6u b=0
XRNF8 sh_nfilter7 sh_nfilter8 vss rppd w=0.5u l=384.6u b=0
XRNF9 sh_nfilter8 sh_nfilter9 vss rppd w=0.5u l=384.6u b=0
XRNF10 sh_nfilter9 sh_nbias vss rppd w=0.5u l=384.6u b=0
XCNF sh_nbias vss cap_cmim w=208u l=208u ; 72 pF, corner 1.1 kHz

* stage 1 amplifier
XMT1a sh_tail1 sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u ; tail 3 units
XMT1b sh_tail1 sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u
XMT1c sh_tail1 sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u
XMI1a sh_mirror1 pz sh_tail1 vss sg13_hv_nmos w=60u l=10u ng=6 as=20p ad=15p ps=84u pd=63u ; 600 um2 for 0.5 mV offset sigma
XMI1b sh_first1 vref_in sh_tail1 vss sg13_hv_nmos w=60u l=10u ng=6 as=20p ad=15p ps=84u pd=63u
XML1a sh_mirror1 sh_mirror1 vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=8p ad=4p ps=34u pd=17u ; W/L 8 for a low Vsg, which leaves the input pair 0.43 V of margin at ff_hot
XML1b sh_first1 sh_mirror1 vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=8p ad=4p ps=34u pd=17u
XMO1a sh_v1 sh_first1 vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=8p ad=4p ps=34u pd=17u ; same current density as the load
XMO1b sh_v1 sh_first1 vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=8p ad=4p ps=34u pd=17u
XMS1a sh_v1 sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u
XMS1b sh_v1 sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u
XMS1c sh_v1 sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u
XCC1 sh_first1 sh_zero1 cap_cmim w=22u l=22u
XRZ1 sh_zero1 sh_v1 vss rppd w=1u l=20u b=0 ; nulling resistor near 1/gm of output

* stage 1 feedback
XRF1 pz sh_rf1 vss rppd w=0.5u l=243u b=0 ; 10 x 125k, 0.82 of the former 150k for 2.0 us peaking at tt
XRF2 sh_rf1 sh_rf2 vss rppd w=0.5u l=243u b=0
XRF3 sh_rf2 sh_rf3 vss rppd w=0.5u l=243u b=0
XRF4 sh_rf3 sh_rf4 vss rppd w=0.5u l=243u b=0
XRF5 sh_rf4 sh_rf5 vss rppd w=0.5u l=243u b=0
XRF6 sh_rf5 sh_rf6 vss rppd w=0.5u l=243u b=0
XRF7 sh_rf6 sh_rf7 vss rppd w=0.5u l=243u b=0
XRF8 sh_rf7 sh_rf8 vss rppd w=0.5u l=243u b=0
XRF9 sh_rf8 sh_rf9 vss rppd w=0.5u l=243u b=0
XRF10 sh_rf9 sh_v1 vss rppd w=0.5u l=243u b=0
XCF pz sh_v1 cap_cmim w=22u l=22u ; with the resistor's own capacitance, tau 0.82 us (was 1 us); kept, so the gain stays
XCW1 sh_v1 vss cparasitic c=5f ; 50 um internal route

* stage 2 reference network
* A copy of the stage 2 network, driven by vref_in where the signal network has v1 and returned
* to vbl where it has vsh. Supply ripple reaches v1 and vref_in alike, and only an exact copy
* rejects it across the shaper's band: a plain divider with its filter to ground let 1 mV of
* vdd_in ripple through as 1.9 mV at vsh. At DC it is the 1 : 5 divider that sets the baseline.
XRD1 vref_in sh_ref2 vss rppd w=1u l=215u b=0 ; R1 copy at a third of R1, for a third of its noise power; scaled with R1
XRD2 sh_ref2 sh_div1 vss rppd w=1u l=215u b=0 ; R2 copy, five units to vbl
XRD3 sh_div1 sh_div2 vss rppd w=1u l=215u b=0
XRD4 sh_div2 sh_div3 vss rppd w=1u l=215u b=0
XRD5 sh_div3 sh_div4 vss rppd w=1u l=215u b=0
XRD6 sh_div4 vbl vss rppd w=1u l=215u b=0
XRD7 sh_ref2 sh_div5 vss rppd w=1u l=215u b=0 ; R3 copy
XRD8 sh_div5 sh_p2 vss rppd w=1u l=215u b=0
XC1R sh_ref2 vss cap_cmim w=88.01u l=88.01u ; C1 copy at code 8, three times C1 against a third of R
XC2R sh_p2 vbl cap_cmim w=34.48u l=34.48u ; C2 copy at code 8, three times C2
XCWR sh_ref2 vss cparasitic c=5f ; route as XCW2

* stage 2 network, R1 1 unit, R2 5 units, R3 2 units
* Units of 167k, 0.83 of the former 202k, for 2.0 us peaking at tt; the capacitors and so the gain stay.
XR1 sh_v1 sh_x vss rppd w=0.5u l=325u b=0
XR2a sh_x sh_r2a vss rppd w=0.5u l=325u b=0
XR2b sh_r2a sh_r2b vss rppd w=0.5u l=325u b=0
XR2c sh_r2b sh_r2c vss rppd w=0.5u l=325u b=0
XR2d sh_r2c sh_r2d vss rppd w=0.5u l=325u b=0
XR2e sh_r2d vsh vss rppd w=0.5u l=325u b=0
XR3a sh_x sh_r3 vss rppd w=0.5u l=325u b=0
XR3b sh_r3 sh_n2 vss rppd w=0.5u l=325u b=0
XC1 sh_x vss cap_cmim w=45.02u l=45.02u ; C1 at code 15
XC2 sh_n2 vsh cap_cmim w=17.37u l=17.37u ; C2 at code 0
XCW2 sh_x vss cparasitic c=5f ; 50 um internal route

* gain trim
* A higher code takes C1 pieces out and puts C2 pieces in: Q falls and the gain with it, while
* C1 times C2 and the DC gain stay. Binary pieces change both linearly, so their product bows
* by a few percent between the ends. Code 8 gives about the C1 and C2 of the untrimmed stage.
XGI3p sh_gain3_inverted gain3 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; static, no current
XGI3n sh_gain3_inverted gain3 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XGI2p sh_gain2_inverted gain2 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XGI2n sh_gain2_inverted gain2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XGI1p sh_gain1_inverted gain1 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XGI1n sh_gain1_inverted gain1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XGI0p sh_gain0_inverted gain0 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XGI0n sh_gain0_inverted gain0 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XCT13 sh_x sh_trim13 cap_cmim w=25.22u l=25.22u ; C1 piece of bit 3, in while the bit is low
XST13n sh_trim13 sh_gain3_inverted vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=2p ad=2p ps=9u pd=9u ; about 10 ns with its piece
XST13p sh_trim13 sh_gain3_inverted sh_x vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; shorts it when out
XCT12 sh_x sh_trim12 cap_cmim w=17.82u l=17.82u
XST12n sh_trim12 sh_gain2_inverted vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST12p sh_trim12 sh_gain2_inverted sh_x vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XCT11 sh_x sh_trim11 cap_cmim w=12.59u l=12.59u
XST11n sh_trim11 sh_gain1_inverted vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XST11p sh_trim11 sh_gain1_inverted sh_x vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XCT10 sh_x sh_trim10 cap_cmim w=8.9u l=8.9u
XST10n sh_trim10 sh_gain0_inverted vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XST10p sh_trim10 sh_gain0_inverted sh_x vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XCT23 sh_n2 sh_trim23 cap_cmim w=9.72u l=9.72u ; C2 piece of bit 3, in while the bit is high
XST23n sh_trim23 gain3 vsh vss sg13_hv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u ; transmission gate, vsh swings 0.35 to 2.6 V
XST23p sh_trim23 sh_gain3_inverted vsh vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST23s sh_trim23 gain3 sh_n2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; shorts it when out
XCT22 sh_n2 sh_trim22 cap_cmim w=6.86u l=6.86u
XST22n sh_trim22 gain2 vsh vss sg13_hv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST22p sh_trim22 sh_gain2_inverted vsh vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST22s sh_trim22 gain2 sh_n2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XCT21 sh_n2 sh_trim21 cap_cmim w=4.84u l=4.84u
XST21n sh_trim21 gain1 vsh vss sg13_hv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST21p sh_trim21 sh_gain1_inverted vsh vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST21s sh_trim21 gain1 sh_n2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XCT20 sh_n2 sh_trim20 cap_cmim w=3.42u l=3.42u
XST20n sh_trim20 gain0 vsh vss sg13_hv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST20p sh_trim20 sh_gain0_inverted vsh vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST20s sh_trim20 gain0 sh_n2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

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
