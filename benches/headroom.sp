* headroom: saturation margins of the shaper's devices and the baseline against the threshold

* Margin is |vds| less |vdss| from the operating point; a negative margin is a device out of saturation.
* The channel is held as the kick bench holds it at time zero: no charge, trim code 8, gain code 8,
* event mode, peak detector in reset. Its shaper gives the margins at rest and the input pairs'
* margins (R30). A second shaper with its own bias cell, its reference at the channel's vref_in,
* is held by a DC current into pz at vsh 0.33 V and then at 2.2 V (R37).

.include board.inc

vtest test_src test_return 1.0
rtest test_src test 50

vhigh logic_high 0 {vddd}
rt3 logic_high trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
rmode 0 trim_mode 1k
rwrite 0 write 1k
rread 0 read 1k
rreset logic_high reset 1k

.include gain_code.inc

xchan in test aout trim3 trim2 trim1 trim0 trim_mode gain3 gain2 gain1 gain0 write read reset disc peak vdd_in vdd vddd vss channel
.include ../circuits/channel.spice
caout aout 0 2p
cdisc disc 0 5f
cpeak peak 0 5f

* shaper held at a set output by a DC current into pz, found in the control section
xbiash held_ib_csa held_ib_sf held_ib_reset held_ib_sh held_ib_disc held_ib_pd held_iref_disc held_iref_dac held_vbl vdd vss bias
rheld1 held_ib_csa vdd 1k
rheld2 held_ib_sf vdd 1k
rheld3 held_ib_reset vdd 1k
rheld4 held_ib_disc vdd 1k
rheld5 held_ib_pd vdd 1k
rheld6 held_iref_disc vdd 1k
rheld7 held_iref_dac vdd 1k
vheldref held_vref vss {vdd-0.66}
iheld 0 held_pz dc 0
xheld held_pz held_vref held_vbl held_vsh vdd 0 0 0 vdd vss held_ib_sh shaper
cheldpz held_pz vss 3p

.control
op

let stage1_least_margin_v = 10
let xmt1a_margin_v = abs(@n.xchan.xshaper.xmt1a.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmt1a.nsg13_hv_nmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xmt1a_margin_v)
let xmt1b_margin_v = abs(@n.xchan.xshaper.xmt1b.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmt1b.nsg13_hv_nmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xmt1b_margin_v)
let xmi1a_margin_v = abs(@n.xchan.xshaper.xmi1a.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmi1a.nsg13_hv_nmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xmi1a_margin_v)
let xmi1b_margin_v = abs(@n.xchan.xshaper.xmi1b.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmi1b.nsg13_hv_nmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xmi1b_margin_v)
let xmp1a_margin_v = abs(@n.xchan.xshaper.xmp1a.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmp1a.nsg13_hv_pmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xmp1a_margin_v)
let xmp1b_margin_v = abs(@n.xchan.xshaper.xmp1b.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmp1b.nsg13_hv_pmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xmp1b_margin_v)
let xmc1a_margin_v = abs(@n.xchan.xshaper.xmc1a.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmc1a.nsg13_hv_pmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xmc1a_margin_v)
let xmc1b_margin_v = abs(@n.xchan.xshaper.xmc1b.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmc1b.nsg13_hv_pmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xmc1b_margin_v)
let xmm1a_margin_v = abs(@n.xchan.xshaper.xmm1a.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmm1a.nsg13_hv_nmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xmm1a_margin_v)
let xmm1b_margin_v = abs(@n.xchan.xshaper.xmm1b.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmm1b.nsg13_hv_nmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xmm1b_margin_v)
let xmo1_margin_v = abs(@n.xchan.xshaper.xmo1.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmo1.nsg13_hv_nmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xmo1_margin_v)
let xms1_margin_v = abs(@n.xchan.xshaper.xms1.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xms1.nsg13_hv_pmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xms1_margin_v)
print xmt1a_margin_v xmt1b_margin_v xmi1a_margin_v xmi1b_margin_v xmp1a_margin_v xmp1b_margin_v xmc1a_margin_v xmc1b_margin_v xmm1a_margin_v xmm1b_margin_v xmo1_margin_v xms1_margin_v
let stage2_least_margin_v = 10
let xmt2a_margin_v = abs(@n.xchan.xshaper.xmt2a.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmt2a.nsg13_hv_nmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmt2a_margin_v)
let xmt2b_margin_v = abs(@n.xchan.xshaper.xmt2b.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmt2b.nsg13_hv_nmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmt2b_margin_v)
let xmi2a_margin_v = abs(@n.xchan.xshaper.xmi2a.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmi2a.nsg13_hv_nmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmi2a_margin_v)
let xmi2b_margin_v = abs(@n.xchan.xshaper.xmi2b.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmi2b.nsg13_hv_nmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmi2b_margin_v)
let xmp2a_margin_v = abs(@n.xchan.xshaper.xmp2a.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmp2a.nsg13_hv_pmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmp2a_margin_v)
let xmp2b_margin_v = abs(@n.xchan.xshaper.xmp2b.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmp2b.nsg13_hv_pmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmp2b_margin_v)
let xmc2a_margin_v = abs(@n.xchan.xshaper.xmc2a.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmc2a.nsg13_hv_pmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmc2a_margin_v)
let xmc2b_margin_v = abs(@n.xchan.xshaper.xmc2b.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmc2b.nsg13_hv_pmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmc2b_margin_v)
let xmm2a_margin_v = abs(@n.xchan.xshaper.xmm2a.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmm2a.nsg13_hv_nmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmm2a_margin_v)
let xmm2b_margin_v = abs(@n.xchan.xshaper.xmm2b.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmm2b.nsg13_hv_nmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmm2b_margin_v)
let xmo2_margin_v = abs(@n.xchan.xshaper.xmo2.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmo2.nsg13_hv_nmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmo2_margin_v)
let xms2_margin_v = abs(@n.xchan.xshaper.xms2.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xms2.nsg13_hv_pmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xms2_margin_v)
print xmt2a_margin_v xmt2b_margin_v xmi2a_margin_v xmi2b_margin_v xmp2a_margin_v xmp2b_margin_v xmc2a_margin_v xmc2b_margin_v xmm2a_margin_v xmm2b_margin_v xmo2_margin_v xms2_margin_v
let buffer_least_margin_v = 10
let xmtra_margin_v = abs(@n.xchan.xshaper.xmtra.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmtra.nsg13_hv_nmos[vdss])
let buffer_least_margin_v = min(buffer_least_margin_v, xmtra_margin_v)
let xmira_margin_v = abs(@n.xchan.xshaper.xmira.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmira.nsg13_hv_nmos[vdss])
let buffer_least_margin_v = min(buffer_least_margin_v, xmira_margin_v)
let xmirb_margin_v = abs(@n.xchan.xshaper.xmirb.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmirb.nsg13_hv_nmos[vdss])
let buffer_least_margin_v = min(buffer_least_margin_v, xmirb_margin_v)
let xmpra_margin_v = abs(@n.xchan.xshaper.xmpra.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmpra.nsg13_hv_pmos[vdss])
let buffer_least_margin_v = min(buffer_least_margin_v, xmpra_margin_v)
let xmprb_margin_v = abs(@n.xchan.xshaper.xmprb.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmprb.nsg13_hv_pmos[vdss])
let buffer_least_margin_v = min(buffer_least_margin_v, xmprb_margin_v)
let xmcra_margin_v = abs(@n.xchan.xshaper.xmcra.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmcra.nsg13_hv_pmos[vdss])
let buffer_least_margin_v = min(buffer_least_margin_v, xmcra_margin_v)
let xmcrb_margin_v = abs(@n.xchan.xshaper.xmcrb.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmcrb.nsg13_hv_pmos[vdss])
let buffer_least_margin_v = min(buffer_least_margin_v, xmcrb_margin_v)
let xmmra_margin_v = abs(@n.xchan.xshaper.xmmra.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmmra.nsg13_hv_nmos[vdss])
let buffer_least_margin_v = min(buffer_least_margin_v, xmmra_margin_v)
let xmmrb_margin_v = abs(@n.xchan.xshaper.xmmrb.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmmrb.nsg13_hv_nmos[vdss])
let buffer_least_margin_v = min(buffer_least_margin_v, xmmrb_margin_v)
let xmor_margin_v = abs(@n.xchan.xshaper.xmor.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmor.nsg13_hv_nmos[vdss])
let buffer_least_margin_v = min(buffer_least_margin_v, xmor_margin_v)
let xmsr_margin_v = abs(@n.xchan.xshaper.xmsr.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmsr.nsg13_hv_pmos[vdss])
let buffer_least_margin_v = min(buffer_least_margin_v, xmsr_margin_v)
let xmb1_margin_v = abs(@n.xchan.xshaper.xmb1.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmb1.nsg13_hv_pmos[vdss])
let buffer_least_margin_v = min(buffer_least_margin_v, xmb1_margin_v)
let xmb2_margin_v = abs(@n.xchan.xshaper.xmb2.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmb2.nsg13_hv_pmos[vdss])
let buffer_least_margin_v = min(buffer_least_margin_v, xmb2_margin_v)
let xmb3_margin_v = abs(@n.xchan.xshaper.xmb3.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmb3.nsg13_hv_nmos[vdss])
let buffer_least_margin_v = min(buffer_least_margin_v, xmb3_margin_v)
let xmpd_margin_v = abs(@n.xchan.xshaper.xmpd.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmpd.nsg13_hv_pmos[vdss])
let buffer_least_margin_v = min(buffer_least_margin_v, xmpd_margin_v)
let xmps_margin_v = abs(@n.xchan.xshaper.xmps.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmps.nsg13_hv_nmos[vdss])
let buffer_least_margin_v = min(buffer_least_margin_v, xmps_margin_v)
print xmtra_margin_v xmira_margin_v xmirb_margin_v xmpra_margin_v xmprb_margin_v xmcra_margin_v xmcrb_margin_v xmmra_margin_v xmmrb_margin_v xmor_margin_v xmsr_margin_v xmb1_margin_v xmb2_margin_v xmb3_margin_v xmpd_margin_v xmps_margin_v
* input pairs (R30)
let stage1_pair_margin_v = min(xmi1a_margin_v, xmi1b_margin_v)
let stage2_pair_margin_v = min(xmi2a_margin_v, xmi2b_margin_v)
let buffer_pair_margin_v = min(xmira_margin_v, xmirb_margin_v)
let stage1_input_error_mv = (v(xchan.vref_in) - v(xchan.pz))*1e3
let baseline_above_vbl_mv = (v(xchan.vsh) - v(xchan.vbl))*1e3
let threshold_above_baseline_mv = (v(xchan.vthr) - v(xchan.vsh))*1e3
let vref_in_below_vdd_v = v(vdd) - v(xchan.vref_in)
print stage1_least_margin_v stage2_least_margin_v buffer_least_margin_v stage1_pair_margin_v stage2_pair_margin_v buffer_pair_margin_v
print stage1_input_error_mv baseline_above_vbl_mv threshold_above_baseline_mv vref_in_below_vdd_v
* the held shaper, its reference at the channel's vref_in
let channel_vref = v(xchan.vref_in)
alter vheldref dc = $&channel_vref
op
let vsh_now = v(held_vsh)
set vsh_rest = $&vsh_now
* about 7.5 MOhm from the current into pz to vsh, refined once on the slope
let current = (0.33 - $vsh_rest)/7.5e6
set first_current = $&current
alter iheld dc = $&current
op
let vsh_now = v(held_vsh)
let slope = (vsh_now - $vsh_rest)/$first_current
set slope = $&slope
let current = $first_current + (0.33 - vsh_now)/$slope
alter iheld dc = $&current
op
let low_vsh_v = v(held_vsh)
let low_least_margin_v = 10
let low_xmb1_margin_v = abs(@n.xheld.xmb1.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmb1.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmb1_margin_v)
let low_xmb2_margin_v = abs(@n.xheld.xmb2.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmb2.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmb2_margin_v)
let low_xmb3_margin_v = abs(@n.xheld.xmb3.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmb3.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmb3_margin_v)
let low_xmpd_margin_v = abs(@n.xheld.xmpd.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmpd.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmpd_margin_v)
let low_xmps_margin_v = abs(@n.xheld.xmps.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmps.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmps_margin_v)
let low_xmtra_margin_v = abs(@n.xheld.xmtra.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmtra.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmtra_margin_v)
let low_xmira_margin_v = abs(@n.xheld.xmira.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmira.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmira_margin_v)
let low_xmirb_margin_v = abs(@n.xheld.xmirb.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmirb.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmirb_margin_v)
let low_xmpra_margin_v = abs(@n.xheld.xmpra.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmpra.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmpra_margin_v)
let low_xmprb_margin_v = abs(@n.xheld.xmprb.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmprb.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmprb_margin_v)
let low_xmcra_margin_v = abs(@n.xheld.xmcra.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmcra.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmcra_margin_v)
let low_xmcrb_margin_v = abs(@n.xheld.xmcrb.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmcrb.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmcrb_margin_v)
let low_xmmra_margin_v = abs(@n.xheld.xmmra.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmmra.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmmra_margin_v)
let low_xmmrb_margin_v = abs(@n.xheld.xmmrb.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmmrb.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmmrb_margin_v)
let low_xmor_margin_v = abs(@n.xheld.xmor.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmor.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmor_margin_v)
let low_xmsr_margin_v = abs(@n.xheld.xmsr.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmsr.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmsr_margin_v)
let low_xmt1a_margin_v = abs(@n.xheld.xmt1a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmt1a.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmt1a_margin_v)
let low_xmt1b_margin_v = abs(@n.xheld.xmt1b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmt1b.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmt1b_margin_v)
let low_xmi1a_margin_v = abs(@n.xheld.xmi1a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmi1a.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmi1a_margin_v)
let low_xmi1b_margin_v = abs(@n.xheld.xmi1b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmi1b.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmi1b_margin_v)
let low_xmp1a_margin_v = abs(@n.xheld.xmp1a.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmp1a.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmp1a_margin_v)
let low_xmp1b_margin_v = abs(@n.xheld.xmp1b.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmp1b.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmp1b_margin_v)
let low_xmc1a_margin_v = abs(@n.xheld.xmc1a.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmc1a.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmc1a_margin_v)
let low_xmc1b_margin_v = abs(@n.xheld.xmc1b.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmc1b.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmc1b_margin_v)
let low_xmm1a_margin_v = abs(@n.xheld.xmm1a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmm1a.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmm1a_margin_v)
let low_xmm1b_margin_v = abs(@n.xheld.xmm1b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmm1b.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmm1b_margin_v)
let low_xmo1_margin_v = abs(@n.xheld.xmo1.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmo1.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmo1_margin_v)
let low_xms1_margin_v = abs(@n.xheld.xms1.nsg13_hv_pmos[vds]) - abs(@n.xheld.xms1.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xms1_margin_v)
let low_xmt2a_margin_v = abs(@n.xheld.xmt2a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmt2a.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmt2a_margin_v)
let low_xmt2b_margin_v = abs(@n.xheld.xmt2b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmt2b.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmt2b_margin_v)
let low_xmi2a_margin_v = abs(@n.xheld.xmi2a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmi2a.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmi2a_margin_v)
let low_xmi2b_margin_v = abs(@n.xheld.xmi2b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmi2b.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmi2b_margin_v)
let low_xmp2a_margin_v = abs(@n.xheld.xmp2a.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmp2a.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmp2a_margin_v)
let low_xmp2b_margin_v = abs(@n.xheld.xmp2b.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmp2b.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmp2b_margin_v)
let low_xmc2a_margin_v = abs(@n.xheld.xmc2a.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmc2a.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmc2a_margin_v)
let low_xmc2b_margin_v = abs(@n.xheld.xmc2b.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmc2b.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmc2b_margin_v)
let low_xmm2a_margin_v = abs(@n.xheld.xmm2a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmm2a.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmm2a_margin_v)
let low_xmm2b_margin_v = abs(@n.xheld.xmm2b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmm2b.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmm2b_margin_v)
let low_xmo2_margin_v = abs(@n.xheld.xmo2.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmo2.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmo2_margin_v)
let low_xms2_margin_v = abs(@n.xheld.xms2.nsg13_hv_pmos[vds]) - abs(@n.xheld.xms2.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xms2_margin_v)
print low_xmb1_margin_v low_xmb2_margin_v low_xmb3_margin_v low_xmpd_margin_v low_xmps_margin_v low_xmtra_margin_v low_xmira_margin_v low_xmirb_margin_v low_xmpra_margin_v low_xmprb_margin_v
print low_xmcra_margin_v low_xmcrb_margin_v low_xmmra_margin_v low_xmmrb_margin_v low_xmor_margin_v low_xmsr_margin_v low_xmt1a_margin_v low_xmt1b_margin_v low_xmi1a_margin_v low_xmi1b_margin_v
print low_xmp1a_margin_v low_xmp1b_margin_v low_xmc1a_margin_v low_xmc1b_margin_v low_xmm1a_margin_v low_xmm1b_margin_v low_xmo1_margin_v low_xms1_margin_v low_xmt2a_margin_v low_xmt2b_margin_v
print low_xmi2a_margin_v low_xmi2b_margin_v low_xmp2a_margin_v low_xmp2b_margin_v low_xmc2a_margin_v low_xmc2b_margin_v low_xmm2a_margin_v low_xmm2b_margin_v low_xmo2_margin_v low_xms2_margin_v
print low_vsh_v low_least_margin_v
let current = (2.2 - $vsh_rest)/$slope
set first_current = $&current
alter iheld dc = $&current
op
let vsh_now = v(held_vsh)
let current = $first_current + (2.2 - vsh_now)/$slope
alter iheld dc = $&current
op
let high_vsh_v = v(held_vsh)
let high_least_margin_v = 10
let high_xmb1_margin_v = abs(@n.xheld.xmb1.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmb1.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmb1_margin_v)
let high_xmb2_margin_v = abs(@n.xheld.xmb2.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmb2.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmb2_margin_v)
let high_xmb3_margin_v = abs(@n.xheld.xmb3.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmb3.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmb3_margin_v)
let high_xmpd_margin_v = abs(@n.xheld.xmpd.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmpd.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmpd_margin_v)
let high_xmps_margin_v = abs(@n.xheld.xmps.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmps.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmps_margin_v)
let high_xmtra_margin_v = abs(@n.xheld.xmtra.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmtra.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmtra_margin_v)
let high_xmira_margin_v = abs(@n.xheld.xmira.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmira.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmira_margin_v)
let high_xmirb_margin_v = abs(@n.xheld.xmirb.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmirb.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmirb_margin_v)
let high_xmpra_margin_v = abs(@n.xheld.xmpra.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmpra.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmpra_margin_v)
let high_xmprb_margin_v = abs(@n.xheld.xmprb.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmprb.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmprb_margin_v)
let high_xmcra_margin_v = abs(@n.xheld.xmcra.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmcra.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmcra_margin_v)
let high_xmcrb_margin_v = abs(@n.xheld.xmcrb.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmcrb.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmcrb_margin_v)
let high_xmmra_margin_v = abs(@n.xheld.xmmra.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmmra.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmmra_margin_v)
let high_xmmrb_margin_v = abs(@n.xheld.xmmrb.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmmrb.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmmrb_margin_v)
let high_xmor_margin_v = abs(@n.xheld.xmor.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmor.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmor_margin_v)
let high_xmsr_margin_v = abs(@n.xheld.xmsr.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmsr.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmsr_margin_v)
let high_xmt1a_margin_v = abs(@n.xheld.xmt1a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmt1a.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmt1a_margin_v)
let high_xmt1b_margin_v = abs(@n.xheld.xmt1b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmt1b.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmt1b_margin_v)
let high_xmi1a_margin_v = abs(@n.xheld.xmi1a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmi1a.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmi1a_margin_v)
let high_xmi1b_margin_v = abs(@n.xheld.xmi1b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmi1b.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmi1b_margin_v)
let high_xmp1a_margin_v = abs(@n.xheld.xmp1a.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmp1a.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmp1a_margin_v)
let high_xmp1b_margin_v = abs(@n.xheld.xmp1b.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmp1b.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmp1b_margin_v)
let high_xmc1a_margin_v = abs(@n.xheld.xmc1a.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmc1a.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmc1a_margin_v)
let high_xmc1b_margin_v = abs(@n.xheld.xmc1b.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmc1b.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmc1b_margin_v)
let high_xmm1a_margin_v = abs(@n.xheld.xmm1a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmm1a.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmm1a_margin_v)
let high_xmm1b_margin_v = abs(@n.xheld.xmm1b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmm1b.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmm1b_margin_v)
let high_xmo1_margin_v = abs(@n.xheld.xmo1.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmo1.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmo1_margin_v)
let high_xms1_margin_v = abs(@n.xheld.xms1.nsg13_hv_pmos[vds]) - abs(@n.xheld.xms1.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xms1_margin_v)
let high_xmt2a_margin_v = abs(@n.xheld.xmt2a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmt2a.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmt2a_margin_v)
let high_xmt2b_margin_v = abs(@n.xheld.xmt2b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmt2b.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmt2b_margin_v)
let high_xmi2a_margin_v = abs(@n.xheld.xmi2a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmi2a.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmi2a_margin_v)
let high_xmi2b_margin_v = abs(@n.xheld.xmi2b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmi2b.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmi2b_margin_v)
let high_xmp2a_margin_v = abs(@n.xheld.xmp2a.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmp2a.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmp2a_margin_v)
let high_xmp2b_margin_v = abs(@n.xheld.xmp2b.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmp2b.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmp2b_margin_v)
let high_xmc2a_margin_v = abs(@n.xheld.xmc2a.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmc2a.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmc2a_margin_v)
let high_xmc2b_margin_v = abs(@n.xheld.xmc2b.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmc2b.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmc2b_margin_v)
let high_xmm2a_margin_v = abs(@n.xheld.xmm2a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmm2a.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmm2a_margin_v)
let high_xmm2b_margin_v = abs(@n.xheld.xmm2b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmm2b.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmm2b_margin_v)
let high_xmo2_margin_v = abs(@n.xheld.xmo2.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmo2.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmo2_margin_v)
let high_xms2_margin_v = abs(@n.xheld.xms2.nsg13_hv_pmos[vds]) - abs(@n.xheld.xms2.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xms2_margin_v)
print high_xmb1_margin_v high_xmb2_margin_v high_xmb3_margin_v high_xmpd_margin_v high_xmps_margin_v high_xmtra_margin_v high_xmira_margin_v high_xmirb_margin_v high_xmpra_margin_v high_xmprb_margin_v
print high_xmcra_margin_v high_xmcrb_margin_v high_xmmra_margin_v high_xmmrb_margin_v high_xmor_margin_v high_xmsr_margin_v high_xmt1a_margin_v high_xmt1b_margin_v high_xmi1a_margin_v high_xmi1b_margin_v
print high_xmp1a_margin_v high_xmp1b_margin_v high_xmc1a_margin_v high_xmc1b_margin_v high_xmm1a_margin_v high_xmm1b_margin_v high_xmo1_margin_v high_xms1_margin_v high_xmt2a_margin_v high_xmt2b_margin_v
print high_xmi2a_margin_v high_xmi2b_margin_v high_xmp2a_margin_v high_xmp2b_margin_v high_xmc2a_margin_v high_xmc2b_margin_v high_xmm2a_margin_v high_xmm2b_margin_v high_xmo2_margin_v high_xms2_margin_v
print high_vsh_v high_least_margin_v
.endc
.end
