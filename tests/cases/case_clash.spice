* two nets that ngspice merges: Vg and vg
.subckt clash in out vdd vss
XM1 out Vg vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XM2 out vg vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XC1 in Vg cap_cmim w=10u l=10u
.ends clash
