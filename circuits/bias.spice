* bias: beta multiplier, bandgap current, vbl buffer and bias mirrors
.subckt bias ib_csa ib_sf ib_reset ib_sh ib_disc ib_pd iref_disc iref_dac vbl vdd vss

* beta multiplier core, 10 uA
XMN1 nbias nbias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u   ; master diode, Vgs about 0.9 V
XMN2A pbias nbias nres vss sg13_hv_nmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u ; K = 4 as four copies of XMN1
XMN2B pbias nbias nres vss sg13_hv_nmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u
XMN2C pbias nbias nres vss sg13_hv_nmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u
XMN2D pbias nbias nres vss sg13_hv_nmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u
XRB nres vss vss rppd w=1u l=54u b=0                                            ; sets 10 uA with K = 4
XMP1 nbias pbias vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=6p ad=4p ps=26u pd=17u ; Vsg about 1 V at 10 uA
XMP2 pbias pbias vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=6p ad=4p ps=26u pd=17u

* beta multiplier start-up
XMS1 pbias kick vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u        ; pulls the pMOS gates down while kick is high
XMS2 kick nbias vss vss sg13_hv_nmos w=4u l=1u ng=1 as=2p ad=2p ps=9u pd=9u            ; turns kick off once the core runs
XMS3 kick vss vdd vdd sg13_hv_pmos w=0.5u l=100u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; weak pull-up, under 0.2 uA

* bias outputs, 10 uA sinks
* The output gates are filtered below the shaper's band, so that the core's noise reaches no
* signal-path current.
XRNF1 nbias nbiasfilter1 vss rppd w=0.5u l=384.6u b=0   ; 2 MOhm in ten pieces
XRNF2 nbiasfilter1 nbiasfilter2 vss rppd w=0.5u l=384.6u b=0
XRNF3 nbiasfilter2 nbiasfilter3 vss rppd w=0.5u l=384.6u b=0
XRNF4 nbiasfilter3 nbiasfilter4 vss rppd w=0.5u l=384.6u b=0
XRNF5 nbiasfilter4 nbiasfilter5 vss rppd w=0.5u l=384.6u b=0
XRNF6 nbiasfilter5 nbiasfilter6 vss rppd w=0.5u l=384.6u b=0
XRNF7 nbiasfilter6 nbiasfilter7 vss rppd w=0.5u l=384.6u b=0
XRNF8 nbiasfilter7 nbiasfilter8 vss rppd w=0.5u l=384.6u b=0
XRNF9 nbiasfilter8 nbiasfilter9 vss rppd w=0.5u l=384.6u b=0
XRNF10 nbiasfilter9 nbiasquiet vss rppd w=0.5u l=384.6u b=0
XCNF nbiasquiet vss cap_cmim w=190u l=190u   ; 60 pF, corner 1.3 kHz
XMOSF ib_sf nbiasquiet vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u
XMORST ib_reset nbiasquiet vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u
XMOSH ib_sh nbiasquiet vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u
XMODISC ib_disc nbiasquiet vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u
XMOPD ib_pd nbiasquiet vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u

* bandgap current, Banba type
XMPA bga pgap vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=4p ad=4p ps=17u pd=17u  ; long for matching between the legs
XMPB bgb pgap vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=4p ad=4p ps=17u pd=17u
XQ1A bga bga vss vss npn13G2 Nx=1 selft=0                                    ; Q1 in four units, collector isolated from the substrate, self-heating off at 0.26 uA a unit
XQ1B bga bga vss vss npn13G2 Nx=1 selft=0
XQ1C bga bga vss vss npn13G2 Nx=1 selft=0
XQ1D bga bga vss vss npn13G2 Nx=1 selft=0
XR1 bgb bgq vss rppd w=1u l=211u b=0                                         ; Ut ln 8 over R1, about 1 uA
XQ2A bgq bgq vss vss npn13G2 Nx=1 selft=0                                    ; eight times Q1 in 32 units, so that their area mismatch averages
XQ2B bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2C bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2D bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2E bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2F bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2G bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2H bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2I bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2J bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2K bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2L bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2M bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2N bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2O bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2P bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2Q bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2R bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2S bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2T bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2U bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2V bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2W bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2X bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2Y bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2Z bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2AA bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2AB bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2AC bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2AD bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2AE bgq bgq vss vss npn13G2 Nx=1 selft=0
XQ2AF bgq bgq vss vss npn13G2 Nx=1 selft=0
XR2A bga vss vss rppd w=1u l=1827u b=0                                       ; Vbe over R2, R2/R1 for a flat current from -40 to 85 C
XR2B bgb vss vss rppd w=1u l=1827u b=0

* bandgap amplifier
XMBT bgtail pbias vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=4p ad=4p ps=17u pd=17u    ; 5 uA tail
XMBP bgm bga bgtail vdd sg13_hv_pmos w=20u l=2u ng=2 as=7.5p ad=5p ps=31u pd=21u   ; wide for low offset
XMBN bgo bgb bgtail vdd sg13_hv_pmos w=20u l=2u ng=2 as=7.5p ad=5p ps=31u pd=21u
XMBL1 bgm bgm vss vss sg13_hv_nmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XMBL2 bgo bgm vss vss sg13_hv_nmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XCBG bgo vss cap_cmim w=63u l=63u                                           ; 6.5 pF dominant pole, crossover a decade below the gate line's pole
XMBG pgap bgo vss vss sg13_hv_nmos w=2u l=4u ng=1 as=1p ad=1p ps=5u pd=5u        ; turns the pMOS input range into the legs' gate level
XMBD pgap pgap vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=4p ad=4p ps=17u pd=17u

* bandgap start-up
XMS4 bgo kickbg vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u        ; lifts the amplifier output while kickbg is low
XMS5 kickbg pgap vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=4p ad=4p ps=17u pd=17u          ; copy of a leg, raises kickbg once the core runs
XMS6 kickbg nbias vss vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.25p ad=0.25p ps=2u pd=2u    ; pull-down of about 0.1 uA from the core, well under a leg

* reference currents, sinks
XMPR nref pgap vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=4p ad=4p ps=17u pd=17u
XMNR nref nref vss vss sg13_hv_nmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
* The charge amplifier's current and its vref_in buffer's sinks follow ib_csa, so nref is
* filtered below the shaper's band before the output mirrors.
XRRF1 nref nreffilter1 vss rppd w=0.5u l=384.6u b=0   ; 2 MOhm in ten pieces
XRRF2 nreffilter1 nreffilter2 vss rppd w=0.5u l=384.6u b=0
XRRF3 nreffilter2 nreffilter3 vss rppd w=0.5u l=384.6u b=0
XRRF4 nreffilter3 nreffilter4 vss rppd w=0.5u l=384.6u b=0
XRRF5 nreffilter4 nreffilter5 vss rppd w=0.5u l=384.6u b=0
XRRF6 nreffilter5 nreffilter6 vss rppd w=0.5u l=384.6u b=0
XRRF7 nreffilter6 nreffilter7 vss rppd w=0.5u l=384.6u b=0
XRRF8 nreffilter7 nreffilter8 vss rppd w=0.5u l=384.6u b=0
XRRF9 nreffilter8 nreffilter9 vss rppd w=0.5u l=384.6u b=0
XRRF10 nreffilter9 nrefquiet vss rppd w=0.5u l=384.6u b=0
XCRF nrefquiet vss cap_cmim w=190u l=190u   ; 60 pF, corner 1.3 kHz
XMIDISC iref_disc nrefquiet vss vss sg13_hv_nmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XMIDAC iref_dac nrefquiet vss vss sg13_hv_nmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XMOCSA ib_csa nrefquiet vss vss sg13_hv_nmos w=16u l=4u ng=4 as=8p ad=6p ps=26u pd=18u   ; 9.6 uA from the bandgap, so that M1's current follows neither vdd nor the MOS corner

* vbl reference
XMPV vblref pgap vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=4p ad=4p ps=17u pd=17u
XRV vblref vss vss rppd w=1u l=580u b=0                                     ; 0.35 V at the bandgap current

* vbl reference filter
* The shaper carries vbl to vsh one to one, so the bandgap's and this mirror's noise on vblref
* is filtered below the shaper's band before the buffer.
XRVF1 vblref vblfilter1 vss rppd w=0.5u l=384.6u b=0   ; 2 MOhm in ten pieces
XRVF2 vblfilter1 vblfilter2 vss rppd w=0.5u l=384.6u b=0
XRVF3 vblfilter2 vblfilter3 vss rppd w=0.5u l=384.6u b=0
XRVF4 vblfilter3 vblfilter4 vss rppd w=0.5u l=384.6u b=0
XRVF5 vblfilter4 vblfilter5 vss rppd w=0.5u l=384.6u b=0
XRVF6 vblfilter5 vblfilter6 vss rppd w=0.5u l=384.6u b=0
XRVF7 vblfilter6 vblfilter7 vss rppd w=0.5u l=384.6u b=0
XRVF8 vblfilter7 vblfilter8 vss rppd w=0.5u l=384.6u b=0
XRVF9 vblfilter8 vblfilter9 vss rppd w=0.5u l=384.6u b=0
XRVF10 vblfilter9 vblquiet vss rppd w=0.5u l=384.6u b=0
XCVF vblquiet vss cap_cmim w=190u l=190u   ; 60 pF, corner 1.3 kHz

* vbl pull-up gate filter
* The buffer's output impedance leaves the pull-up's current noise on vbl, so its gate is
* filtered below the shaper's band.
XRPF1 pbias pbiasfilter1 vss rppd w=0.5u l=384.6u b=0   ; 2 MOhm in ten pieces
XRPF2 pbiasfilter1 pbiasfilter2 vss rppd w=0.5u l=384.6u b=0
XRPF3 pbiasfilter2 pbiasfilter3 vss rppd w=0.5u l=384.6u b=0
XRPF4 pbiasfilter3 pbiasfilter4 vss rppd w=0.5u l=384.6u b=0
XRPF5 pbiasfilter4 pbiasfilter5 vss rppd w=0.5u l=384.6u b=0
XRPF6 pbiasfilter5 pbiasfilter6 vss rppd w=0.5u l=384.6u b=0
XRPF7 pbiasfilter6 pbiasfilter7 vss rppd w=0.5u l=384.6u b=0
XRPF8 pbiasfilter7 pbiasfilter8 vss rppd w=0.5u l=384.6u b=0
XRPF9 pbiasfilter8 pbiasfilter9 vss rppd w=0.5u l=384.6u b=0
XRPF10 pbiasfilter9 pbiasquiet vss rppd w=0.5u l=384.6u b=0
XCPF pbiasquiet vdd cap_cmim w=190u l=190u   ; 60 pF to vdd, corner 1.3 kHz

* vbl buffer
XMVT vbtail pbias vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=4p ad=4p ps=17u pd=17u    ; 5 uA tail
XMVP vbm vbl vbtail vdd sg13_hv_pmos w=20u l=2u ng=2 as=7.5p ad=5p ps=31u pd=21u
XMVN vbo vblquiet vbtail vdd sg13_hv_pmos w=20u l=2u ng=2 as=7.5p ad=5p ps=31u pd=21u
XMVL1 vbm vbm vss vss sg13_hv_nmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XMVL2 vbo vbm vss vss sg13_hv_nmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XMVS vbl vbo vss vss sg13_hv_nmos w=8u l=1u ng=2 as=3p ad=2p ps=14u pd=10u        ; sink stage, about 30 uA
XMVU vbl pbiasquiet vdd vdd sg13_hv_pmos w=32u l=2u ng=4 as=10p ad=8p ps=45u pd=36u    ; 20 uA pull-up, its gate filtered as vblref
XCVM vbl vbo cap_cmim w=25u l=25u                                                 ; Miller, 0.95 pF
XCVL vbl vss cap_cmim w=30u l=30u                                                 ; 1.35 pF local decoupling

* wire loads
XCW1 vbl vss cparasitic c=30f      ; 300 um to the shaper, discriminator and peak detector
XCW2 nbiasquiet vss cparasitic c=20f    ; 200 um of gate line to the output mirrors
.ends bias
