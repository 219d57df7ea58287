* channel: analog blocks and level shifters of one readout channel
.subckt channel in test aout trim3 trim2 trim1 trim0 trim_mode gain3 gain2 gain1 gain0 write read reset disc peak vdd_in vdd vddd vss

* analog chain
xcsa in test out pz vref_in vdd_in vdd vss ib_csa ib_sf ib_reset csa
xshaper pz vref_in vbl vsh gain3_hv gain2_hv gain1_hv gain0_hv vdd vss ib_sh shaper
xdisc vsh vbl vthr iref_disc trim_mode_hv disc_hv vdd vss ib_disc discriminator
xdac trim3_hv trim2_hv trim1_hv trim0_hv vthr iref_dac vdd vss trim_dac
xpd vsh hold aout write_hv read_hv reset_hv peak_hv vbl vdd vss ib_pd peak_detector
xbias ib_csa ib_sf ib_reset ib_sh ib_disc ib_pd iref_disc iref_dac vbl vdd vss bias

* wires between blocks, the kit's estimated load at 0.1 fF per um
xcwin in vss cparasitic c=30f          ; 300 um from the input pad
xcwpz pz vss cparasitic c=20f          ; 200 um, charge amplifier to shaper
xcwref vref_in vss cparasitic c=30f    ; 300 um, charge amplifier to shaper

* logic to analog
xup3 trim3 trim3_hv vdd vddd vss level_up
xup2 trim2 trim2_hv vdd vddd vss level_up
xup1 trim1 trim1_hv vdd vddd vss level_up
xup0 trim0 trim0_hv vdd vddd vss level_up
xupgain3 gain3 gain3_hv vdd vddd vss level_up
xupgain2 gain2 gain2_hv vdd vddd vss level_up
xupgain1 gain1 gain1_hv vdd vddd vss level_up
xupgain0 gain0 gain0_hv vdd vddd vss level_up
xupmode trim_mode trim_mode_hv vdd vddd vss level_up
xupwrite write write_hv vdd vddd vss level_up
xupread read read_hv vdd vddd vss level_up
xupreset reset reset_hv vdd vddd vss level_up

* analog to logic
xdowndisc disc_hv disc vdd vddd vss level_down
xdownpeak peak_hv peak vdd vddd vss level_down
.ends channel
