* peak_detector: two-phase peak detector with hold capacitor
.subckt peak_detector vsh hold aout write read reset peak_hv vbl vdd vss ib_pd

* phase inversions
XIWn pd_write_b write vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XIWp pd_write_b write vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XIRn pd_read_b read vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XIRp pd_read_b read vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u

* bias
XPB1 ib_pd ib_pd vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u ; takes the 10 uA port current
XPB2 pd_nbias ib_pd vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u ; 5 uA
XNB1 pd_nbias pd_nbias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u

* complementary input pair, in+ on hold, in- on pd_ina
XNT pd_ntail pd_nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u ; 10 uA
XNI1 pd_dp1 pd_ina pd_ntail vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u ; W/L 4, switches within about 0.2 V
XNI2 pd_dp2 hold pd_ntail vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u
XPT pd_ptail ib_pd vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=4p ad=2p ps=18u pd=9u ; 10 uA
XPI1 pd_dn1 pd_ina pd_ptail pd_ptail sg13_hv_pmos w=16u l=2u ng=2 as=8p ad=4p ps=34u pd=17u ; body on source for input range
XPI2 pd_dn2 hold pd_ptail pd_ptail sg13_hv_pmos w=16u l=2u ng=2 as=8p ad=4p ps=34u pd=17u

* loads and current summing
XPD1 pd_dp1 pd_dp1 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=8p ad=4p ps=34u pd=17u ; W/L 4, so that XPO can pull the charger gate to vdd at ff_hot
XPD2 pd_dp2 pd_dp2 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=8p ad=4p ps=34u pd=17u
XPC pd_dn2 pd_dp1 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=8p ad=4p ps=34u pd=17u ; nMOS pair minus side into the pull-down
XND1 pd_dn1 pd_dn1 vss vss sg13_hv_nmos w=8u l=4u ng=1 as=4p ad=4p ps=17u pd=17u ; W/L 2, gates small enough to keep read at 60 degrees
XND2 pd_dn2 pd_dn2 vss vss sg13_hv_nmos w=8u l=4u ng=1 as=4p ad=4p ps=17u pd=17u
XNC pd_dp2 pd_dn1 vss vss sg13_hv_nmos w=8u l=4u ng=1 as=4p ad=4p ps=17u pd=17u ; pMOS pair plus side into the pull-up
XPO pd_out pd_dp2 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=8p ad=4p ps=34u pd=17u
XNO pd_out pd_dn2 vss vss sg13_hv_nmos w=8u l=4u ng=1 as=4p ad=4p ps=17u pd=17u
XCW1 pd_out vss cparasitic c=5f ; 50 um internal route

* input selection
XSAn vsh pd_read_b pd_ina vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; signal in except in read
XSAp vsh read pd_ina vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XSBn aout read pd_ina vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; buffer feedback in read
XSBp aout pd_read_b pd_ina vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u

* output selection
XSGn pd_out write pd_gate vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; charger drive in write
XSGp pd_out pd_write_b pd_gate vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XSOn pd_out pd_show aout vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; buffer output in read, after the charger drive opens
XSOp pd_out pd_show_b aout vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XPU pd_gate ib_pd vdd vdd sg13_hv_pmos w=0.2u l=4u ng=1 as=0.1p ad=0.1p ps=1.4u pd=1.4u ; 0.25 uA pull-up: once the amplifier sinks less, the charger gate goes to vdd, charger fully off
XPG pd_gate write vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; charger off outside write

* Write falls on the edge where read rises. Closing the read output together with read let aout's
* old level pull pd_gate down through the still closed drive switch, the charger at its cap for a
* few ns (+11 mV at ff_hot). The read output now closes a slow inverter later, opens at once.
XSHn pd_show_b read vss vss sg13_hv_nmos w=0.5u l=8u ng=1 as=0.25p ad=0.25p ps=2u pd=2u ; slow pull-down delays the read output
XSHp pd_show_b read vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u ; fast pull-up opens it
XSHC pd_show_b vss cap_cmim w=6u l=6u ; about 55 fF for the delay
XSIn pd_show pd_show_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; read output enable
XSIp pd_show pd_show_b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u

* charger, one way
XPDG pd_gate pd_gate vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; diode keeps the write loop single-pole
XPCH hold pd_gate pd_charge vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; copy of the diode into Ch
* The amplifier output sits at a rail outside write and dumps into the charger when write
* closes, so the charge current is capped at 5 uA (2.5 V/us on Ch) to stop hold overshooting.
* With XPU the charger is off unless the amplifier sinks more than 0.25 uA, so near the peak the
* loop tracks below the cap and hold meets vsh at under 0.1 uA. Turn-off delay, from hold passing
* vsh to the end of charge: 137 ns at ff_hot (+2.1 mV), under 30 ns at tt and ss (was 286 ns and
* +17 mV at ff_hot, 161 ns and +7 mV at tt). XPU's current also stops hold below vsh: 1.5 mV at tt,
* 5 to 6 mV at ss_cold and ss_hot (peak 2.24 V on a 3.0 V supply).
XPL pd_charge ib_pd vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u ; half the 10 uA bias diode
XCH hold vss cap_cmim w=36.3u l=36.3u ; Ch 2 pF

* peak-found comparator
XPCM pd_cmp pd_gate vdd vdd sg13_hv_pmos w=8u l=0.5u ng=4 as=3p ad=2p ps=15u pd=10u ; 8 x charger, trips near 8 nA of charge
XNCM pd_cmp pd_nbias vss vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.25p ad=0.25p ps=2u pd=2u ; about 60 nA
XPNR1 pd_nor pd_write_b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u ; no charge and in write
XPNR2 pd_found pd_cmp pd_nor vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XNNR1 pd_found pd_write_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XNNR2 pd_found pd_cmp vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XIP1n pd_found_b pd_found vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XIP1p pd_found_b pd_found vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XIP2n peak_hv pd_found_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XIP2p peak_hv pd_found_b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u

* local reset level
XRT pd_rtail ib_pd vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u ; 5 uA
XRI1 pd_rmirror vbl pd_rtail pd_rtail sg13_hv_pmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u
XRI2 pd_rst pd_rst pd_rtail pd_rtail sg13_hv_pmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u ; unity-gain follower of vbl
XRN1 pd_rmirror pd_rmirror vss vss sg13_hv_nmos w=2u l=4u ng=1 as=1p ad=1p ps=5u pd=5u
XRN2 pd_rst pd_rmirror vss vss sg13_hv_nmos w=2u l=4u ng=1 as=1p ad=1p ps=5u pd=5u
XCR pd_rst vss cap_cmim w=10u l=10u ; holds the level while Ch is switched in
XSR hold reset pd_rst vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; reset switch

.ends peak_detector
