* trim_dac: 4-bit current-steering threshold trim
.subckt trim_dac trim3 trim2 trim1 trim0 itrim iref vdd vss

* unit reference, 0.15 uA a unit
XMREF iref iref vdd vdd sg13_hv_pmos w=16u l=10u ng=16 as=10p ad=9p ps=52u pd=48u   ; 16 unit fingers take the 2.4 uA bandgap current

* bit 0, one unit
XMU0A s0 iref vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.5p ad=0.5p ps=3u pd=3u    ; unit, 1 x 10 um for matching at 0.15 uA

* bit 1, two units
XMU1A s1 iref vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMU1B s1 iref vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

* bit 2, four units
XMU2A s2 iref vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMU2B s2 iref vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMU2C s2 iref vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMU2D s2 iref vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

* bit 3, eight units
XMU3A s3 iref vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMU3B s3 iref vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMU3C s3 iref vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMU3D s3 iref vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMU3E s3 iref vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMU3F s3 iref vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMU3G s3 iref vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMU3H s3 iref vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

* code inverters
XMI0P trimb0 trim0 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMI0N trimb0 trim0 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
XMI1P trimb1 trim1 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMI1N trimb1 trim1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
XMI2P trimb2 trim2 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMI2N trimb2 trim2 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
XMI3P trimb3 trim3 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMI3N trimb3 trim3 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.25p ad=0.25p ps=2u pd=2u

* steering pairs, a bit at 1 sends its units to itrim
XMS0T itrim trimb0 s0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u  ; small, leaves the unit's drain near its own level
XMS0D vss trim0 s0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMS1T itrim trimb1 s1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMS1D vss trim1 s1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMS2T itrim trimb2 s2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMS2D vss trim2 s2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMS3T itrim trimb3 s3 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMS3D vss trim3 s3 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

* midscale sink, code 8 gives zero shift
XMO8 nmid iref vdd vdd sg13_hv_pmos w=8u l=10u ng=8 as=5p ad=4p ps=26u pd=24u     ; eight units into the nMOS mirror
XMN8D nmid nmid vss vss sg13_hv_nmos w=2u l=20u ng=1 as=1p ad=1p ps=5u pd=5u       ; long, saturated at 0.2 V on itrim
XMN8S itrim nmid vss vss sg13_hv_nmos w=2u l=20u ng=1 as=1p ad=1p ps=5u pd=5u

* wire loads
XCW1 itrim vss cparasitic c=15f    ; 150 um to the discriminator
XCW2 iref vss cparasitic c=20f     ; 200 um from the bias cell
.ends trim_dac
