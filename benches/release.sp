* release: whether the bias cell's start-up devices let go after a slow supply ramp
* The startup bench's ramp and loads; the figures are the start-up devices' currents and the
* bandgap amplifier's input difference once the ramp is over.
.param tramp=1m

* supply ramp through the pad resistance
vsupply vramp 0 pwl 0 0 {tramp} {vdd} {2*tramp} {vdd}
rpad vramp vdd 2

xbias ib_csa ib_sf ib_reset ib_sh ib_disc ib_pd iref_disc iref_dac vbl vdd 0 bias

* each output into a pMOS diode, as in the blocks, through an ammeter
xlcsa ib_csa ib_csa vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=6p ad=4p ps=26u pd=17u
vmsf vdd lsf 0
xlsf ib_sf ib_sf lsf lsf sg13_hv_pmos w=16u l=2u ng=2 as=6p ad=4p ps=26u pd=17u
xlrst ib_reset ib_reset vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=6p ad=4p ps=26u pd=17u
xlsh ib_sh ib_sh vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=6p ad=4p ps=26u pd=17u
xldisc ib_disc ib_disc vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=6p ad=4p ps=26u pd=17u
xlpd ib_pd ib_pd vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=6p ad=4p ps=26u pd=17u
vmref vdd lref 0
xlref iref_disc iref_disc lref lref sg13_hv_pmos w=16u l=10u ng=16 as=10p ad=9p ps=52u pd=48u
xldac iref_dac iref_dac vdd vdd sg13_hv_pmos w=16u l=10u ng=16 as=10p ad=9p ps=52u pd=48u

* vbl load, the shaper divider and the threshold resistor
xrload vdd vbl 0 rppd w=1u l=1000u b=0

.tran 5u {1.6*tramp}
.control
run
meas tran iref_amp avg i(vmref) from=1.5m to=1.6m
meas tran vbl_v avg v(vbl) from=1.5m to=1.6m
meas tran kick_v avg v(xbias.kick) from=1.5m to=1.6m
meas tran kickbg_v avg v(xbias.kickbg) from=1.5m to=1.6m
let difference = v(xbias.bgb) - v(xbias.bga)
meas tran input_difference avg difference from=1.5m to=1.6m
* currents at the last time point
let core_startup_ua = abs(@n.xbias.xms1.nsg13_hv_nmos[ids])*1e6
let bandgap_startup_ua = abs(@n.xbias.xms4.nsg13_hv_pmos[ids])*1e6
let iref_ua = iref_amp*1e6
let bandgap_input_mv = input_difference*1e3
print iref_ua vbl_v kick_v kickbg_v
print core_startup_ua bandgap_startup_ua bandgap_input_mv
.endc
.end
