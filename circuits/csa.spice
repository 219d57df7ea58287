* csa: dual-cascode charge amplifier with adaptive continuous reset
.subckt csa in test out pz vref_in vdd_in vdd vss ib_csa ib_sf ib_reset

* input device and dual cascode
XM1 drain1 in vdd_in vdd_in sg13_hv_pmos w=2400u l=0.5u ng=60 as=620p ad=600p ps=2511u pd=2430u   ; 2.4 mm, 600 uA, inversion coefficient about 2; 40 um fingers, where bulk and gate noise are least
XMD x vcasd drain1 vdd_in sg13_hv_pmos w=800u l=0.5u ng=40 as=210p ad=200p ps=861u pd=820u   ; W1/3, bandwidth optimum of the dual cascode, full M1 current
XMC gain vcasc x vdd sg13_hv_pmos w=100u l=0.5u ng=10 as=30p ad=25p ps=126u pd=105u   ; 10 % branch into the gain node

* sink at x, 90 % of the M1 current
* The degeneration sets the noise: 4kT/3k is about 5 % of the noise power of M1. Its gate comes
* from a replica through a filter whose corner lies below the shaper's band.
XMSINK x vsink sinksource vss sg13_hv_nmos w=108u l=4u ng=12 as=31.5p ad=27p ps=133u pd=114u   ; 540 uA, long L
XRSINK1 sinksource sinkres1 vss rppd w=5u l=14.5u b=0   ; four in series, 3 kOhm
XRSINK2 sinkres1 sinkres2 vss rppd w=5u l=14.5u b=0
XRSINK3 sinkres2 sinkres3 vss rppd w=5u l=14.5u b=0
XRSINK4 sinkres3 vss vss rppd w=5u l=14.5u b=0

* sink replica, one twenty-seventh
XMSB sinkref ib_csa vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=6p ad=4p ps=26u pd=17u   ; 20 uA, twice the ib_csa diode
XMSR sinkref sinkref sinkrefsource vss sg13_hv_nmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u   ; MSINK over 27
XRSR sinkrefsource vss vss rppd w=1u l=321u b=0   ; 81 kOhm, 27 times RSINK
XRSF1 sinkref sinkfilter1 vss rppd w=0.5u l=384.6u b=0   ; 2 MOhm in ten pieces
XRSF2 sinkfilter1 sinkfilter2 vss rppd w=0.5u l=384.6u b=0
XRSF3 sinkfilter2 sinkfilter3 vss rppd w=0.5u l=384.6u b=0
XRSF4 sinkfilter3 sinkfilter4 vss rppd w=0.5u l=384.6u b=0
XRSF5 sinkfilter4 sinkfilter5 vss rppd w=0.5u l=384.6u b=0
XRSF6 sinkfilter5 sinkfilter6 vss rppd w=0.5u l=384.6u b=0
XRSF7 sinkfilter6 sinkfilter7 vss rppd w=0.5u l=384.6u b=0
XRSF8 sinkfilter7 sinkfilter8 vss rppd w=0.5u l=384.6u b=0
XRSF9 sinkfilter8 sinkfilter9 vss rppd w=0.5u l=384.6u b=0
XRSF10 sinkfilter9 vsink vss rppd w=0.5u l=384.6u b=0
XCSF vsink vss cap_cmim w=190u l=190u   ; 60 pF, corner 1.3 kHz

* cascoded load at the gain node
XMLC gain vcasn loadcascode vss sg13_hv_nmos w=12u l=1u ng=2 as=6p ad=3p ps=26u pd=13u   ; cascode
XML loadcascode vload loadsource vss sg13_hv_nmos w=12u l=2u ng=2 as=6p ad=3p ps=26u pd=13u   ; 60 uA, six times the load replica
XRL loadsource vss vss rppd w=1u l=24u b=0   ; 6.8 kOhm, 0.4 V, halves the load's noise current
XCCOMP gain vss cap_cmim w=76u l=76u   ; dominant pole; output edge about 230 ns, so the shaper's input follows it

* source follower
XMSF vss gain out out sg13_hv_pmos w=200u l=0.5u ng=10 as=60p ad=50p ps=246u pd=205u   ; 30 uA, weak inversion for gm
XMSFS out ib_sf vdd vdd sg13_hv_pmos w=180u l=1u ng=18 as=50p ad=45p ps=210u pd=189u   ; three times the ib_sf diode, weak inversion, saturated at 0.15 V
XMSFD ib_sf ib_sf vdd vdd sg13_hv_pmos w=60u l=1u ng=6 as=20p ad=15p ps=84u pd=63u   ; ib_sf diode, 10 uA

* feedback and reset
XCF out in cap_cmim w=14.14u l=14.14u   ; 300 fF
XMF in vgf out out sg13_hv_pmos w=5u l=20u ng=1 as=2.5p ad=2.5p ps=11u pd=11u   ; 100 um2 for matching against the Mpz copies

* test input
XCTEST test in cap_cmim w=11.55u l=11.55u   ; 200 fF

* pole-zero network, ten copies of MF
XCPZ out pz cap_cmim w=44.7u l=44.7u   ; 3 pF, ten times CF
XMPZ1 pz vgf out out sg13_hv_pmos w=5u l=20u ng=1 as=2.5p ad=2.5p ps=11u pd=11u
XMPZ2 pz vgf out out sg13_hv_pmos w=5u l=20u ng=1 as=2.5p ad=2.5p ps=11u pd=11u
XMPZ3 pz vgf out out sg13_hv_pmos w=5u l=20u ng=1 as=2.5p ad=2.5p ps=11u pd=11u
XMPZ4 pz vgf out out sg13_hv_pmos w=5u l=20u ng=1 as=2.5p ad=2.5p ps=11u pd=11u
XMPZ5 pz vgf out out sg13_hv_pmos w=5u l=20u ng=1 as=2.5p ad=2.5p ps=11u pd=11u
XMPZ6 pz vgf out out sg13_hv_pmos w=5u l=20u ng=1 as=2.5p ad=2.5p ps=11u pd=11u
XMPZ7 pz vgf out out sg13_hv_pmos w=5u l=20u ng=1 as=2.5p ad=2.5p ps=11u pd=11u
XMPZ8 pz vgf out out sg13_hv_pmos w=5u l=20u ng=1 as=2.5p ad=2.5p ps=11u pd=11u
XMPZ9 pz vgf out out sg13_hv_pmos w=5u l=20u ng=1 as=2.5p ad=2.5p ps=11u pd=11u
XMPZ10 pz vgf out out sg13_hv_pmos w=5u l=20u ng=1 as=2.5p ad=2.5p ps=11u pd=11u

* bias references from ib_csa
XMBD ib_csa ib_csa vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=4p ad=4p ps=17u pd=17u   ; ib_csa diode, 10 uA
XMBL vcasn ib_csa vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=4p ad=4p ps=17u pd=17u


* load and cascode references
XMLR2 vcasn vcasn loadref vss sg13_hv_nmos w=2u l=1u ng=1 as=1p ad=1p ps=5u pd=5u   ; stacked diode for vcasn
XMLR loadref loadref vss vss sg13_hv_nmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u   ; 10 uA load reference

* pMOS cascode gates
XMCASD cascodediode cascodediode vdd_in vdd_in sg13_hv_pmos w=4.3u l=4u ng=1 as=2.15p ad=2.15p ps=9.6u pd=9.6u   ; sets Vsd of M1 near 0.25 V
XRCAS cascodediode vcasc vss rppd w=1u l=231u b=0   ; steps vcasc below vcasd
XMCASS vcasc loadref vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; 5 uA

* load replica and filter
XMLB loadreplica ib_csa vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=4p ad=4p ps=17u pd=17u   ; 10 uA
XMLD loadreplica loadreplica loadreplicasource vss sg13_hv_nmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u   ; ML over 6
XRLD loadreplicasource vss vss rppd w=1u l=144u b=0   ; six times RL
XRFL1 loadreplica loadfilter1 vss rppd w=0.5u l=384.6u b=0   ; 2 MOhm in ten pieces
XRFL2 loadfilter1 loadfilter2 vss rppd w=0.5u l=384.6u b=0
XRFL3 loadfilter2 loadfilter3 vss rppd w=0.5u l=384.6u b=0
XRFL4 loadfilter3 loadfilter4 vss rppd w=0.5u l=384.6u b=0
XRFL5 loadfilter4 loadfilter5 vss rppd w=0.5u l=384.6u b=0
XRFL6 loadfilter5 loadfilter6 vss rppd w=0.5u l=384.6u b=0
XRFL7 loadfilter6 loadfilter7 vss rppd w=0.5u l=384.6u b=0
XRFL8 loadfilter7 loadfilter8 vss rppd w=0.5u l=384.6u b=0
XRFL9 loadfilter8 loadfilter9 vss rppd w=0.5u l=384.6u b=0
XRFL10 loadfilter9 vload vss rppd w=0.5u l=384.6u b=0
XCFL vload vss cap_cmim w=190u l=190u   ; 60 pF, corner 1.3 kHz

* cascode gate filters
* M1 has an output resistance of about 1 kOhm, so noise on MD's gate moves its current almost as
* its own gate noise does. MD's gate is therefore filtered below the shaper's band. Mc's gate
* sets no current and needs no filter resistor.
XRFD1 cascodediode casdfilter1 vss rppd w=0.5u l=384.6u b=0   ; 2 MOhm in ten pieces
XRFD2 casdfilter1 casdfilter2 vss rppd w=0.5u l=384.6u b=0
XRFD3 casdfilter2 casdfilter3 vss rppd w=0.5u l=384.6u b=0
XRFD4 casdfilter3 casdfilter4 vss rppd w=0.5u l=384.6u b=0
XRFD5 casdfilter4 casdfilter5 vss rppd w=0.5u l=384.6u b=0
XRFD6 casdfilter5 casdfilter6 vss rppd w=0.5u l=384.6u b=0
XRFD7 casdfilter6 casdfilter7 vss rppd w=0.5u l=384.6u b=0
XRFD8 casdfilter7 casdfilter8 vss rppd w=0.5u l=384.6u b=0
XRFD9 casdfilter8 casdfilter9 vss rppd w=0.5u l=384.6u b=0
XRFD10 casdfilter9 vcasd vss rppd w=0.5u l=384.6u b=0
XCFD vcasd vdd_in cap_cmim w=190u l=190u   ; 60 pF, corner 1.3 kHz
XCFC vcasc vdd cap_cmim w=51.6u l=51.6u   ; 4 pF

* replica of M1 and MD at 1/60
XM1R drain1replica inreplica vdd_in vdd_in sg13_hv_pmos w=44u l=0.5u ng=1 as=22p ad=22p ps=89u pd=89u   ; one M1 finger, 10 uA, widened 10 % for the edge
XMDR inreplica vcasd drain1replica vdd_in sg13_hv_pmos w=13.33u l=0.5u ng=1 as=6.67p ad=6.67p ps=27.7u pd=27.7u   ; MD over 60
XMRS inreplica loadref vss vss sg13_hv_nmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u   ; 10 uA
XRFR1 inreplica replicafilter1 vss rppd w=0.5u l=192.3u b=0   ; 1 MOhm in ten pieces
XRFR2 replicafilter1 replicafilter2 vss rppd w=0.5u l=192.3u b=0
XRFR3 replicafilter2 replicafilter3 vss rppd w=0.5u l=192.3u b=0
XRFR4 replicafilter3 replicafilter4 vss rppd w=0.5u l=192.3u b=0
XRFR5 replicafilter4 replicafilter5 vss rppd w=0.5u l=192.3u b=0
XRFR6 replicafilter5 replicafilter6 vss rppd w=0.5u l=192.3u b=0
XRFR7 replicafilter6 replicafilter7 vss rppd w=0.5u l=192.3u b=0
XRFR8 replicafilter7 replicafilter8 vss rppd w=0.5u l=192.3u b=0
XRFR9 replicafilter8 replicafilter9 vss rppd w=0.5u l=192.3u b=0
XRFR10 replicafilter9 vreffilter vss rppd w=0.5u l=192.3u b=0
XCFR vreffilter vdd_in cap_cmim w=57.7u l=57.7u   ; 5 pF

* vref_in buffer
XMBT buffertail loadref vss vss sg13_hv_nmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u   ; 10 uA tail
XMBP buffer1 vreffilter buffertail vss sg13_hv_nmos w=40u l=2u ng=4 as=15p ad=10p ps=63u pd=42u   ; weak inversion for low noise
XMBN buffermirror vref_in buffertail vss sg13_hv_nmos w=40u l=2u ng=4 as=15p ad=10p ps=63u pd=42u
XMBM1 buffermirror buffermirror vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=5p ad=5p ps=21u pd=21u
XMBM2 buffer1 buffermirror vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=5p ad=5p ps=21u pd=21u
XMBO vref_in buffer1 vdd vdd sg13_hv_pmos w=240u l=1u ng=24 as=65p ad=60p ps=310u pd=280u   ; output, moderate inversion for gm
XMBOS vref_in loadref vss vss sg13_hv_nmos w=48u l=2u ng=24 as=24p ad=12p ps=120u pd=60u   ; 240 uA, low output impedance against the shaper's input current
XCBC buffer1 buffercomp cap_cmim w=57u l=57u   ; Miller, 5 pF
XRBZ buffercomp vref_in vss rppd w=1u l=13u b=0   ; zero
XCBL vref_in vdd_in cap_cmim w=100u l=100u   ; 15 pF decoupling to vdd_in, which in and out follow

* adaptive reset bias
XMRD ib_reset ib_reset vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=5p ad=5p ps=21u pd=21u   ; ib_reset diode, 10 uA
XMRSH resetshift ib_reset vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u   ; 2 uA through RSHIFT into vref_in
XRSHIFT resetshift vref_in vss rppd w=1u l=385u b=0   ; 0.2 V above vref_in
XMRT resettiny1 ib_reset vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; 1 uA
XMRN1 resettiny1 resettiny1 vss vss sg13_hv_nmos w=10u l=2u ng=1 as=5p ad=5p ps=21u pd=21u
XMRN2 vgf resettiny1 vss vss sg13_hv_nmos w=1u l=27u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; about 10 nA
XMFR vgf vgf resetshift resetshift sg13_hv_pmos w=5u l=20u ng=1 as=2.5p ad=2.5p ps=11u pd=11u   ; replica of MF
* CVGF returns to vdd_in, which in, out and vref_in follow. Returned to vref_in it put the reset
* gate's step, about 0.2 V with every 80 fC event, into vref_in.
XCVGF vgf vdd_in cap_cmim w=20u l=20u   ; 0.6 pF

.ends csa
