* shaper: CR-RC2 shaper, transimpedance stage and two-pole gain stage
.subckt shaper pz vref_in vbl vsh gain2 gain1 gain0 vdd vss ib_sh

* bias
XMB1 ib_sh ib_sh vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u ; takes the 10 uA port current
XMB2 sh_nbias ib_sh vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u
XMB3 sh_nbias sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u ; unit sink, 10 uA

* cascode gates
XRPD vdd sh_pmos_drop vss rppd w=1u l=462u b=0 ; 120 k, sets 0.6 V across the folding sources
XMPD sh_pmos_cascode sh_pmos_cascode sh_pmos_drop vdd sg13_hv_pmos w=8u l=1u ng=1 as=4p ad=4p ps=17u pd=17u ; half a cascode at half its current
XMPS sh_pmos_cascode sh_nbias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u ; 5 uA
XMND sh_nmos_cascode ib_sh vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u ; 5 uA
XMNC sh_nmos_cascode sh_nmos_cascode sh_nmos_drop vss sg13_hv_nmos w=8u l=1u ng=1 as=4p ad=4p ps=17u pd=17u ; half a cascode at half its current
XRND sh_nmos_drop vss vss rppd w=1u l=270u b=0 ; 70 k, 0.35 V across the mirror

* reference buffer
XMRT sh_tail_reference sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u ; 10 uA tail; offset cancels, stage 1 and the divider share the output
XMRP sh_output_reference vref_in sh_tail_reference vss sg13_hv_nmos w=40u l=2u ng=4 as=15p ad=10p ps=63u pd=42u ; only gates on vref_in
XMRN sh_mirror_reference sh_reference sh_tail_reference vss sg13_hv_nmos w=40u l=2u ng=4 as=15p ad=10p ps=63u pd=42u ; drains 0.3 V above the gates at ff_hot
XMRL1 sh_mirror_reference sh_mirror_reference vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=8p ad=4p ps=34u pd=17u ; 5 uA
XMRL2 sh_output_reference sh_mirror_reference vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=8p ad=4p ps=34u pd=17u
XMRO sh_reference sh_output_reference vdd vdd sg13_hv_pmos w=64u l=4u ng=8 as=20p ad=16p ps=85u pd=68u ; four loads, so no systematic offset; second stage takes the 2 uA of the divider
XMRSa sh_reference sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u
XMRSb sh_reference sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u
XCRC sh_output_reference sh_zero_reference cap_cmim w=51.59u l=51.59u ; 4 pF Miller, the stage 1 gate and XCRL load the output
XRRZ sh_zero_reference sh_reference vss rppd w=1u l=45u b=0 ; 12 k
XCRL sh_reference vss cap_cmim w=25.77u l=25.77u ; 1 pF, takes the stage 1 gate charge of a fast edge

* stage 1 amplifier, folded cascode
XMT1a sh_tail1 sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u ; tail 2 units
XMT1b sh_tail1 sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u
XMI1a sh_fold_in1 pz sh_tail1 vss sg13_hv_nmos w=240u l=4u ng=12 as=70p ad=60p ps=287u pd=246u ; 960 um2 for 0.32 mV, moderate inversion, drains 0.6 V below vdd keep it saturated at vref_in
XMI1b sh_fold_out1 sh_reference sh_tail1 vss sg13_hv_nmos w=240u l=4u ng=12 as=70p ad=60p ps=287u pd=246u
XMP1a sh_fold_in1 ib_sh vdd vdd sg13_hv_pmos w=48u l=12u ng=4 as=18p ad=12p ps=75u pd=50u ; 20 uA, not below the tail for slewing; 576 um2, 0.08 mV at the input
XMP1b sh_fold_out1 ib_sh vdd vdd sg13_hv_pmos w=48u l=12u ng=4 as=18p ad=12p ps=75u pd=50u
XMC1a sh_mirror1 sh_pmos_cascode sh_fold_in1 vdd sg13_hv_pmos w=16u l=1u ng=2 as=8p ad=4p ps=34u pd=17u
XMC1b sh_first1 sh_pmos_cascode sh_fold_out1 vdd sg13_hv_pmos w=16u l=1u ng=2 as=8p ad=4p ps=34u pd=17u
XMK1a sh_mirror1 sh_nmos_cascode sh_sink_in1 vss sg13_hv_nmos w=16u l=1u ng=2 as=8p ad=4p ps=34u pd=17u
XMK1b sh_first1 sh_nmos_cascode sh_sink_out1 vss sg13_hv_nmos w=16u l=1u ng=2 as=8p ad=4p ps=34u pd=17u
XMM1a sh_sink_in1 sh_mirror1 vss vss sg13_hv_nmos w=40u l=16u ng=4 as=15p ad=10p ps=63u pd=42u ; 10 uA, 640 um2, 0.1 mV at the input
XMM1b sh_sink_out1 sh_mirror1 vss vss sg13_hv_nmos w=40u l=16u ng=4 as=15p ad=10p ps=63u pd=42u
XMO1 sh_v1 sh_first1 vss vss sg13_hv_nmos w=20u l=2u ng=2 as=10p ad=5p ps=42u pd=21u ; sinks the signal edge, well above its 20 uA
XMS1a sh_v1 ib_sh vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u ; 20 uA load
XMS1b sh_v1 ib_sh vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u
XCC1 sh_first1 sh_zero1 cap_cmim w=16.28u l=16.28u ; 0.4 pF, crossover 7 MHz at a noise gain of 8
XRZ1 sh_zero1 sh_v1 vss rppd w=1u l=150u b=0 ; 39 k, zero below the crossover, 77 deg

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
XCF pz sh_v1 cap_cmim w=20.46u l=20.46u ; 0.63 pF, with the line capacitance of Rsh1 tau near 0.95 us
XCW1 sh_v1 vss cparasitic c=5f ; 50 um internal route

* stage 2 reference divider, 1 : 5
XRD1a sh_reference sh_div1 vss rppd w=1.5u l=393.33u b=0 ; pieces as R1 and R2 so the ratio matches; 1770 um2
XRD1b sh_div1 sh_div2 vss rppd w=1.5u l=393.33u b=0
XRD1c sh_div2 sh_ref2 vss rppd w=1.5u l=393.33u b=0
XRD2 sh_ref2 sh_div3 vss rppd w=1u l=786u b=0 ; 3930 um2, a quarter of the old ratio spread
XRD3 sh_div3 sh_div4 vss rppd w=1u l=786u b=0
XRD4 sh_div4 sh_div5 vss rppd w=1u l=786u b=0
XRD5 sh_div5 sh_div6 vss rppd w=1u l=786u b=0
XRD6 sh_div6 vbl vss rppd w=1u l=786u b=0
XCR sh_ref2 vss cap_cmim w=26u l=26u ; filters divider noise above 1 MHz
XCW3 sh_reference vss cparasitic c=10f ; 100 um to stage 1 and the divider
XCW4 sh_ref2 vss cparasitic c=5f ; 50 um to stage 2
XCW5 sh_first1 vss cparasitic c=2f ; 20 um
XCW6 sh_first2 vss cparasitic c=2f ; 20 um

* stage 2 network, R1 1 unit, R2 5 units, R3 2 units
XR1a sh_v1 sh_r1a vss rppd w=1.5u l=393.33u b=0 ; 204 k in three, wide to match the divider
XR1b sh_r1a sh_r1b vss rppd w=1.5u l=393.33u b=0
XR1c sh_r1b sh_x vss rppd w=1.5u l=393.33u b=0
XR2a sh_x sh_r2a vss rppd w=1u l=786u b=0 ; 1.02 M in five
XR2b sh_r2a sh_r2b vss rppd w=1u l=786u b=0
XR2c sh_r2b sh_r2c vss rppd w=1u l=786u b=0
XR2d sh_r2c sh_r2d vss rppd w=1u l=786u b=0
XR2e sh_r2d vsh vss rppd w=1u l=786u b=0
XR3a sh_x sh_r3 vss rppd w=0.5u l=393u b=0
XR3b sh_r3 sh_n2 vss rppd w=0.5u l=393u b=0
XC1 sh_x vss cap_cmim w=44.42u l=44.42u ; 2.97 pF, 3.49 pF with the code 4 trim pieces and the resistor ends
XC2 sh_n2 vsh cap_cmim w=19.67u l=19.67u ; 0.58 pF, 0.70 pF at code 4
XCW2 sh_x vss cparasitic c=5f ; 50 um internal route

* gain trim
XGI2p sh_gain2_inverted gain2 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; static, no current
XGI2n sh_gain2_inverted gain2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XGI1p sh_gain1_inverted gain1 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XGI1n sh_gain1_inverted gain1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XGI0p sh_gain0_inverted gain0 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XGI0n sh_gain0_inverted gain0 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XCT12 sh_x sh_trim12 cap_cmim w=21.55u l=21.55u ; 4 C1 steps, in while gain2 is low; a higher code takes C1 out and puts C2 in: Q falls, C1 C2 and DC gains stay
XST12n sh_trim12 sh_gain2_inverted vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=2p ad=2p ps=9u pd=9u ; 2 k, 1 ns with its piece
XST12p sh_trim12 sh_gain2_inverted sh_x vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; shorts it when out
XCT11 sh_x sh_trim11 cap_cmim w=15.22u l=15.22u
XST11n sh_trim11 sh_gain1_inverted vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST11p sh_trim11 sh_gain1_inverted sh_x vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XCT10 sh_x sh_trim10 cap_cmim w=10.75u l=10.75u
XST10n sh_trim10 sh_gain0_inverted vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XST10p sh_trim10 sh_gain0_inverted sh_x vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XCT22 sh_n2 sh_trim22 cap_cmim w=8.59u l=8.59u ; 4 steps of C2, in while gain2 is high
XST22n sh_trim22 gain2 vsh vss sg13_hv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u ; transmission gate, vsh swings 0.35 to 2.6 V
XST22p sh_trim22 sh_gain2_inverted vsh vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST22s sh_trim22 gain2 sh_n2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; shorts it when out
XCT21 sh_n2 sh_trim21 cap_cmim w=6.06u l=6.06u
XST21n sh_trim21 gain1 vsh vss sg13_hv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST21p sh_trim21 sh_gain1_inverted vsh vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST21s sh_trim21 gain1 sh_n2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XCT20 sh_n2 sh_trim20 cap_cmim w=4.27u l=4.27u
XST20n sh_trim20 gain0 vsh vss sg13_hv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST20p sh_trim20 sh_gain0_inverted vsh vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST20s sh_trim20 gain0 sh_n2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

* stage 2 amplifier, folded cascode
XMT2a sh_tail2 sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u ; tail 2 units
XMT2b sh_tail2 sh_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u
XMI2a sh_fold_in2 sh_n2 sh_tail2 vss sg13_hv_nmos w=240u l=4u ng=12 as=70p ad=60p ps=287u pd=246u ; same amplifier as stage 1
XMI2b sh_fold_out2 sh_ref2 sh_tail2 vss sg13_hv_nmos w=240u l=4u ng=12 as=70p ad=60p ps=287u pd=246u
XMP2a sh_fold_in2 ib_sh vdd vdd sg13_hv_pmos w=48u l=12u ng=4 as=18p ad=12p ps=75u pd=50u
XMP2b sh_fold_out2 ib_sh vdd vdd sg13_hv_pmos w=48u l=12u ng=4 as=18p ad=12p ps=75u pd=50u
XMC2a sh_mirror2 sh_pmos_cascode sh_fold_in2 vdd sg13_hv_pmos w=16u l=1u ng=2 as=8p ad=4p ps=34u pd=17u
XMC2b sh_first2 sh_pmos_cascode sh_fold_out2 vdd sg13_hv_pmos w=16u l=1u ng=2 as=8p ad=4p ps=34u pd=17u
XMK2a sh_mirror2 sh_nmos_cascode sh_sink_in2 vss sg13_hv_nmos w=16u l=1u ng=2 as=8p ad=4p ps=34u pd=17u
XMK2b sh_first2 sh_nmos_cascode sh_sink_out2 vss sg13_hv_nmos w=16u l=1u ng=2 as=8p ad=4p ps=34u pd=17u
XMM2a sh_sink_in2 sh_mirror2 vss vss sg13_hv_nmos w=40u l=16u ng=4 as=15p ad=10p ps=63u pd=42u
XMM2b sh_sink_out2 sh_mirror2 vss vss sg13_hv_nmos w=40u l=16u ng=4 as=15p ad=10p ps=63u pd=42u
XMO2 vsh sh_first2 vss vss sg13_hv_nmos w=20u l=2u ng=2 as=10p ad=5p ps=42u pd=21u
XMS2a vsh ib_sh vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u ; 20 uA load, drives the rising edge
XMS2b vsh ib_sh vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u
XCC2 sh_first2 sh_zero2 cap_cmim w=21.55u l=21.55u ; 0.7 pF
XRZ2 sh_zero2 vsh vss rppd w=1u l=30u b=0 ; 8 k, near 1/gm of the output

.ends shaper
