.subckt csa in test out pz vref_in vdd_in vdd vss ib_csa ib_sf ib_reset
X0 drain1 in vdd_in vdd_in sg13_hv_pmos w=40u l=0.5u
.ends csa
