* discriminator: leading-edge comparator with its threshold ladder
.subckt discriminator vsh vbl itrim iref trim_mode disc_hv vdd vss ib_disc

* threshold resistor, vthr is the itrim node
XRTH itrim vbl vss rppd w=1u l=64u b=0         ; 16.6 kOhm, 2.5 mV for a 0.15 uA unit

* threshold currents, units of iref / 16
XMREF iref iref vdd vdd sg13_hv_pmos w=16u l=10u ng=16 as=10p ad=9p ps=52u pd=48u     ; same unit fingers as the trim DAC
* One unit moves from Ishift to I1fC, so that the trim-mode threshold (Ishift plus Ihalf)
* lies half an LSB below the code and the search ends on the nearest code. I1fC is 8.5 units,
* short of 20 mV plus one LSB: a 1 fC pulse needs about 1.3 mV more than the static decision.
* With 8 units the trimmed thresholds on the input charge lay at 0.874 to 0.991 fC at tt, an LSB
* wide but centred half an LSB low (trim bench, 20 samples), so I1fC takes half a unit more.
XMSHIFT itrim iref vdd vdd sg13_hv_pmos w=24u l=10u ng=24 as=15p ad=13p ps=74u pd=72u   ; 24 units, 62 mV baseline (1 nA through the 2.0 us shaper's Rf) less one LSB
XMFC sfc iref vdd vdd sg13_hv_pmos w=8u l=10u ng=8 as=5p ad=4.5p ps=26u pd=24u          ; 8 units
XMFHA sfca iref vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.5p ad=0.5p ps=3u pd=3u        ; half a unit more, as Ihalf
XMFHB sfc iref sfca vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMHA shalfa iref vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.5p ad=0.5p ps=3u pd=3u       ; two units in series make half a unit
XMHB shalf iref shalfa vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

* mode inverter
XMIP modeb trim_mode vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMIN modeb trim_mode vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.25p ad=0.25p ps=2u pd=2u

* steering, I1fC in event mode and Ihalf in trim mode
XMFCT itrim trim_mode sfc vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMFCD vss modeb sfc vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMHT itrim modeb shalf vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMHD vss trim_mode shalf vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

* bias, 10 uA in
XMB ib_disc ib_disc vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=6p ad=4p ps=26u pd=17u

* input pair on vsh and vthr
XMT tail ib_disc vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=6p ad=4p ps=26u pd=17u            ; 10 uA tail
XMPA da vsh tail vdd sg13_hv_pmos w=40u l=2u ng=4 as=15p ad=10p ps=60u pd=42u               ; 80 um2 for 1 mV offset sigma
XMPB first itrim tail vdd sg13_hv_pmos w=40u l=2u ng=4 as=15p ad=10p ps=60u pd=42u
XMLA da da vss vss sg13_hv_nmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u
XMLB first da vss vss sg13_hv_nmos w=4u l=4u ng=1 as=2p ad=2p ps=9u pd=9u

* second stage
XMG second first vss vss sg13_hv_nmos w=8u l=4u ng=2 as=3p ad=2p ps=14u pd=10u             ; twice the load, 10 uA with no systematic offset
XMGL second ib_disc vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=6p ad=4p ps=26u pd=17u

* output inverter
XMOP disc_hv second vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
XMON disc_hv second vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

* wire loads
XCW1 vsh vss cparasitic c=10f      ; 100 um of the shaper output line
XCW2 itrim vss cparasitic c=5f
XCW3 disc_hv vss cparasitic c=20f  ; 200 um to the level shifter
.ends discriminator
