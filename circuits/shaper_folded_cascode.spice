* shaper: CR-RC2 shaper, transimpedance stage and two-pole gain stage, both folded cascodes
.subckt shaper_folded_cascode pz vref_in vbl vsh gain3 gain2 gain1 gain0 vdd vss ib_sh

* bias diodes
XMB1 ib_sh ib_sh vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u ; takes the 10 uA port current; pMOS unit 4/4 at 5 uA
XMB2 sh_ndiode sh_pgate vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u
XMB3 sh_ndiode sh_ndiode vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u ; nMOS unit 4/2 at 5 uA

* bias gate filters
* Every gate that sets a shaper current hangs on one of these two lines, so neither the bias
* cell's output device nor the diodes reach the folding currents inside the shaper's band.
XRPF1 ib_sh sh_pfilter1 vss rppd w=0.5u l=384.6u b=0 ; 2 MOhm in ten pieces
XRPF2 sh_pfilter1 sh_pfilter2 vss rppd w=0.5u l=384.6u b=0
XRPF3 sh_pfilter2 sh_pfilter3 vss rppd w=0.5u l=384.6u b=0
XRPF4 sh_pfilter3 sh_pfilter4 vss rppd w=0.5u l=384.6u b=0
XRPF5 sh_pfilter4 sh_pfilter5 vss rppd w=0.5u l=384.6u b=0
XRPF6 sh_pfilter5 sh_pfilter6 vss rppd w=0.5u l=384.6u b=0
XRPF7 sh_pfilter6 sh_pfilter7 vss rppd w=0.5u l=384.6u b=0
XRPF8 sh_pfilter7 sh_pfilter8 vss rppd w=0.5u l=384.6u b=0
XRPF9 sh_pfilter8 sh_pfilter9 vss rppd w=0.5u l=384.6u b=0
XRPF10 sh_pfilter9 sh_pgate vss rppd w=0.5u l=384.6u b=0
XCPF sh_pgate vdd cap_cmim w=208u l=208u ; 72 pF, corner 1.1 kHz, 1.4 kHz at res and cap bcs
XRNF1 sh_ndiode sh_nfilter1 vss rppd w=0.5u l=384.6u b=0 ; 2 MOhm in ten pieces
XRNF2 sh_nfilter1 sh_nfilter2 vss rppd w=0.5u l=384.6u b=0
XRNF3 sh_nfilter2 sh_nfilter3 vss rppd w=0.5u l=384.6u b=0
XRNF4 sh_nfilter3 sh_nfilter4 vss rppd w=0.5u l=384.6u b=0
XRNF5 sh_nfilter4 sh_nfilter5 vss rppd w=0.5u l=384.6u b=0
XRNF6 sh_nfilter5 sh_nfilter6 vss rppd w=0.5u l=384.6u b=0
XRNF7 sh_nfilter6 sh_nfilter7 vss rppd w=0.5u l=384.6u b=0
XRNF8 sh_nfilter7 sh_nfilter8 vss rppd w=0.5u l=384.6u b=0
XRNF9 sh_nfilter8 sh_nfilter9 vss rppd w=0.5u l=384.6u b=0
XRNF10 sh_nfilter9 sh_ngate vss rppd w=0.5u l=384.6u b=0
XCNF sh_ngate vss cap_cmim w=208u l=208u ; 72 pF

* cascode gates
XRPD vdd sh_pmos_drop vss rppd w=1u l=462u b=0 ; 120 k, 0.6 V across the folding sources
XMPD sh_pmos_cascode sh_pmos_cascode sh_pmos_drop vdd sg13_hv_pmos w=4u l=1u ng=1 as=2p ad=2p ps=9u pd=9u ; cascode density
XMPS sh_pmos_cascode sh_ngate vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u ; 5 uA

* reference buffer, folded cascode, unity gain
XMTra sh_tailr sh_ngate vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u ; 10 uA; its offset cancels at DC, as stage 1 and the copy network share its output
XMIra sh_fold_inr sh_reference sh_tailr vss sg13_hv_nmos w=40u l=2u ng=4 as=15p ad=10p ps=63u pd=42u ; only gates on vref_in
XMIrb sh_fold_outr vref_in sh_tailr vss sg13_hv_nmos w=40u l=2u ng=4 as=15p ad=10p ps=63u pd=42u
XMPra sh_fold_inr sh_pgate vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u ; 10 uA
XMPrb sh_fold_outr sh_pgate vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u
XMCra sh_mirrorr sh_pmos_cascode sh_fold_inr vdd sg13_hv_pmos w=8u l=1u ng=2 as=4p ad=2p ps=18u pd=9u
XMCrb sh_firstr sh_pmos_cascode sh_fold_outr vdd sg13_hv_pmos w=8u l=1u ng=2 as=4p ad=2p ps=18u pd=9u
XMMra sh_mirrorr sh_mirrorr vss vss sg13_hv_nmos w=40u l=16u ng=4 as=15p ad=10p ps=63u pd=42u ; 640 um2, its offset is a tenth of the pair's
XMMrb sh_firstr sh_mirrorr vss vss sg13_hv_nmos w=40u l=16u ng=4 as=15p ad=10p ps=63u pd=42u
XMOr sh_reference sh_firstr vss vss sg13_hv_nmos w=20u l=2u ng=2 as=10p ad=5p ps=42u pd=21u
XMSr sh_reference sh_pgate vdd vdd sg13_hv_pmos w=16u l=4u ng=4 as=6p ad=4p ps=27u pd=18u ; 20 uA, sources the copy network's current
XCCr sh_firstr sh_zeror cap_cmim w=36.46u l=36.46u ; 2 pF Miller
XRZr sh_zeror sh_reference vss rppd w=1u l=80u b=0 ; 21 k

XCRL sh_reference vss cap_cmim w=25.77u l=25.77u ; 1 pF, takes the stage 1 gate charge of a fast edge
XCW3 sh_reference vss cparasitic c=10f ; 100 um to stage 1 and the copy network

* stage 1 amplifier, folded cascode
XMT1a sh_tail1 sh_ngate vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u ; tail 20 uA
XMT1b sh_tail1 sh_ngate vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u
XMI1a sh_fold_in1 pz sh_tail1 vss sg13_hv_nmos w=240u l=4u ng=12 as=70p ad=60p ps=287u pd=246u ; 960 um2 for 0.32 mV offset sigma; drains 0.6 V below vdd keep it saturated at vref_in
XMI1b sh_fold_out1 sh_reference sh_tail1 vss sg13_hv_nmos w=240u l=4u ng=12 as=70p ad=60p ps=287u pd=246u
XMP1a sh_fold_in1 sh_pgate vdd vdd sg13_hv_pmos w=12u l=4u ng=3 as=4p ad=2p ps=18u pd=9u ; 15 uA
XMP1b sh_fold_out1 sh_pgate vdd vdd sg13_hv_pmos w=12u l=4u ng=3 as=4p ad=2p ps=18u pd=9u
XMC1a sh_mirror1 sh_pmos_cascode sh_fold_in1 vdd sg13_hv_pmos w=8u l=1u ng=2 as=4p ad=2p ps=18u pd=9u
XMC1b sh_first1 sh_pmos_cascode sh_fold_out1 vdd sg13_hv_pmos w=8u l=1u ng=2 as=4p ad=2p ps=18u pd=9u
XMM1a sh_mirror1 sh_mirror1 vss vss sg13_hv_nmos w=40u l=16u ng=4 as=15p ad=10p ps=63u pd=42u ; no nMOS cascode: the output gate's Vgs, 0.59 V at ff_hot, leaves no room for one; 16 um long for the gain
XMM1b sh_first1 sh_mirror1 vss vss sg13_hv_nmos w=40u l=16u ng=4 as=15p ad=10p ps=63u pd=42u
XMO1 sh_v1 sh_first1 vss vss sg13_hv_nmos w=20u l=2u ng=2 as=10p ad=5p ps=42u pd=21u ; sinks the signal edge
XMS1 sh_v1 sh_pgate vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u ; 10 uA
XCC1 sh_first1 sh_zero1 cap_cmim w=16.28u l=16.28u ; 0.4 pF, for a noise gain of 8
XRZ1 sh_zero1 sh_v1 vss rppd w=1u l=150u b=0 ; 39 k, zero below the crossover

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
XCF pz sh_v1 cap_cmim w=21.66u l=21.66u ; 0.71 pF, with the line capacitance of Rsh1 tau near 1 us
XCW1 sh_v1 vss cparasitic c=5f ; 50 um internal route

* stage 2 reference network
* A copy of the stage 2 network at code 8, driven by the reference buffer where the signal network
* has v1 and returned to vbl where it has vsh. Supply ripple reaches v1 and the buffer alike, and
* only an exact copy rejects it across the shaper's band. At DC it is the 1 : 5 divider that sets
* the baseline, and the buffer's offset reaches v1 and the divider's top alike.
XRD1 sh_reference sh_ref2 vss rppd w=1u l=262u b=0 ; R1 copy
XRD2 sh_ref2 sh_div1 vss rppd w=1u l=262u b=0 ; R2 copy, five units to vbl
XRD3 sh_div1 sh_div2 vss rppd w=1u l=262u b=0
XRD4 sh_div2 sh_div3 vss rppd w=1u l=262u b=0
XRD5 sh_div3 sh_div4 vss rppd w=1u l=262u b=0
XRD6 sh_div4 vbl vss rppd w=1u l=262u b=0
XRD7 sh_ref2 sh_div5 vss rppd w=1u l=262u b=0 ; R3 copy
XRD8 sh_div5 sh_p2 vss rppd w=1u l=262u b=0
XC1R sh_ref2 vss cap_cmim w=88.05u l=88.05u ; C1 copy at code 8
XC2R sh_p2 vbl cap_cmim w=34.5u l=34.5u ; C2 copy at code 8
XCWR sh_ref2 vss cparasitic c=5f ; route as XCW2

* stage 2 network, R1 1 unit, R2 5 units, R3 2 units
* A third of the first shaper's impedance with three times its capacitance, for a third of the
* resistors' noise power.
XR1 sh_v1 sh_x vss rppd w=1u l=262u b=0 ; 68 k unit
XR2a sh_x sh_r2a vss rppd w=1u l=262u b=0
XR2b sh_r2a sh_r2b vss rppd w=1u l=262u b=0
XR2c sh_r2b sh_r2c vss rppd w=1u l=262u b=0
XR2d sh_r2c sh_r2d vss rppd w=1u l=262u b=0
XR2e sh_r2d vsh vss rppd w=1u l=262u b=0
XR3a sh_x sh_r3 vss rppd w=1u l=262u b=0
XR3b sh_r3 sh_n2 vss rppd w=1u l=262u b=0
XC1 sh_x vss cap_cmim w=77.98u l=77.98u ; C1 at code 15
XC2 sh_n2 vsh cap_cmim w=30.09u l=30.09u ; C2 at code 0
XCW2 sh_x vss cparasitic c=5f ; 50 um internal route

* gain trim
* A higher code takes C1 pieces out and puts C2 pieces in: Q falls and the gain with it, while
* C1 times C2 and the DC gain stay. Binary pieces change both linearly, so their product bows
* by a few percent between the ends.
XGI3p sh_gain3_inverted gain3 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; static, no current
XGI3n sh_gain3_inverted gain3 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XGI2p sh_gain2_inverted gain2 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XGI2n sh_gain2_inverted gain2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XGI1p sh_gain1_inverted gain1 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XGI1n sh_gain1_inverted gain1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XGI0p sh_gain0_inverted gain0 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XGI0n sh_gain0_inverted gain0 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XCT13 sh_x sh_trim13 cap_cmim w=43.68u l=43.68u ; C1 piece of bit 3, in while the bit is low
XST13n sh_trim13 sh_gain3_inverted vss vss sg13_hv_nmos w=8u l=0.5u ng=1 as=4p ad=4p ps=17u pd=17u ; about 10 ns with its piece
XST13p sh_trim13 sh_gain3_inverted sh_x vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; shorts it when out
XCT12 sh_x sh_trim12 cap_cmim w=30.87u l=30.87u
XST12n sh_trim12 sh_gain2_inverted vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=2p ad=2p ps=9u pd=9u
XST12p sh_trim12 sh_gain2_inverted sh_x vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XCT11 sh_x sh_trim11 cap_cmim w=21.81u l=21.81u
XST11n sh_trim11 sh_gain1_inverted vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST11p sh_trim11 sh_gain1_inverted sh_x vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XCT10 sh_x sh_trim10 cap_cmim w=15.41u l=15.41u
XST10n sh_trim10 sh_gain0_inverted vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XST10p sh_trim10 sh_gain0_inverted sh_x vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XCT23 sh_n2 sh_trim23 cap_cmim w=16.84u l=16.84u ; C2 piece of bit 3, in while the bit is high
XST23n sh_trim23 gain3 vsh vss sg13_hv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u ; transmission gate, vsh swings 0.35 to 2.6 V
XST23p sh_trim23 sh_gain3_inverted vsh vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST23s sh_trim23 gain3 sh_n2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; shorts it when out
XCT22 sh_n2 sh_trim22 cap_cmim w=11.89u l=11.89u
XST22n sh_trim22 gain2 vsh vss sg13_hv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST22p sh_trim22 sh_gain2_inverted vsh vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST22s sh_trim22 gain2 sh_n2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XCT21 sh_n2 sh_trim21 cap_cmim w=8.39u l=8.39u
XST21n sh_trim21 gain1 vsh vss sg13_hv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST21p sh_trim21 sh_gain1_inverted vsh vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST21s sh_trim21 gain1 sh_n2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XCT20 sh_n2 sh_trim20 cap_cmim w=5.92u l=5.92u
XST20n sh_trim20 gain0 vsh vss sg13_hv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST20p sh_trim20 sh_gain0_inverted vsh vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XST20s sh_trim20 gain0 sh_n2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

* stage 2 amplifier, folded cascode and class-A output
XMT2a sh_tail2 sh_ngate vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u ; tail 20 uA
XMT2b sh_tail2 sh_ngate vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u
XMI2a sh_fold_in2 sh_n2 sh_tail2 vss sg13_hv_nmos w=240u l=4u ng=12 as=70p ad=60p ps=287u pd=246u ; same pair as stage 1
XMI2b sh_fold_out2 sh_p2 sh_tail2 vss sg13_hv_nmos w=240u l=4u ng=12 as=70p ad=60p ps=287u pd=246u
XMP2a sh_fold_in2 sh_pgate vdd vdd sg13_hv_pmos w=12u l=4u ng=3 as=4p ad=2p ps=18u pd=9u ; 15 uA
XMP2b sh_fold_out2 sh_pgate vdd vdd sg13_hv_pmos w=12u l=4u ng=3 as=4p ad=2p ps=18u pd=9u
XMC2a sh_mirror2 sh_pmos_cascode sh_fold_in2 vdd sg13_hv_pmos w=8u l=1u ng=2 as=4p ad=2p ps=18u pd=9u
XMC2b sh_first2 sh_pmos_cascode sh_fold_out2 vdd sg13_hv_pmos w=8u l=1u ng=2 as=4p ad=2p ps=18u pd=9u
XMM2a sh_mirror2 sh_mirror2 vss vss sg13_hv_nmos w=40u l=16u ng=4 as=15p ad=10p ps=63u pd=42u ; 640 um2, its offset is a tenth of the pair's
XMM2b sh_first2 sh_mirror2 vss vss sg13_hv_nmos w=40u l=16u ng=4 as=15p ad=10p ps=63u pd=42u
XMO2 vsh sh_first2 vss vss sg13_hv_nmos w=40u l=2u ng=4 as=15p ad=10p ps=63u pd=42u ; one nMOS under vsh, saturated at 0.33 V
XMS2 vsh sh_pgate vdd vdd sg13_hv_pmos w=16u l=4u ng=4 as=6p ad=4p ps=27u pd=18u ; 20 uA, drives the rising edge
XCC2 sh_first2 sh_zero2 cap_cmim w=21.55u l=21.55u ; 0.7 pF
XRZ2 sh_zero2 vsh vss rppd w=1u l=30u b=0 ; 8 k, near 1/gm of the output

.ends shaper_folded_cascode
