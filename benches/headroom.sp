* headroom: saturation margins of the shaper's devices and the baseline against the threshold

* Margin is |vds| less |vdss| from the operating point; a negative margin is a device out of saturation.
* The channel is held as the kick bench holds it at time zero: no charge, trim code 8, gain code 8,
* event mode, peak detector in reset. Its shaper gives the margins at rest and the input pairs'
* margins (R30). A second shaper with its own bias cell, its reference at the channel's vref_in,
* is held by a DC current into pz at vsh 0.33 V and then at 2.2 V (R37).
* The device lists are the channel's shaper's (circuits/shaper.spice).

.include board.inc
.include shunt.inc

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
let xmt1c_margin_v = abs(@n.xchan.xshaper.xmt1c.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmt1c.nsg13_hv_nmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xmt1c_margin_v)
let xmi1a_margin_v = abs(@n.xchan.xshaper.xmi1a.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmi1a.nsg13_hv_nmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xmi1a_margin_v)
let xmi1b_margin_v = abs(@n.xchan.xshaper.xmi1b.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmi1b.nsg13_hv_nmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xmi1b_margin_v)
let xml1a_margin_v = abs(@n.xchan.xshaper.xml1a.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xml1a.nsg13_hv_pmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xml1a_margin_v)
let xml1b_margin_v = abs(@n.xchan.xshaper.xml1b.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xml1b.nsg13_hv_pmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xml1b_margin_v)
let xmo1a_margin_v = abs(@n.xchan.xshaper.xmo1a.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmo1a.nsg13_hv_pmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xmo1a_margin_v)
let xmo1b_margin_v = abs(@n.xchan.xshaper.xmo1b.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmo1b.nsg13_hv_pmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xmo1b_margin_v)
let xms1a_margin_v = abs(@n.xchan.xshaper.xms1a.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xms1a.nsg13_hv_nmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xms1a_margin_v)
let xms1b_margin_v = abs(@n.xchan.xshaper.xms1b.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xms1b.nsg13_hv_nmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xms1b_margin_v)
let xms1c_margin_v = abs(@n.xchan.xshaper.xms1c.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xms1c.nsg13_hv_nmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xms1c_margin_v)
print xmt1a_margin_v xmt1b_margin_v xmt1c_margin_v xmi1a_margin_v xmi1b_margin_v xml1a_margin_v xml1b_margin_v xmo1a_margin_v xmo1b_margin_v xms1a_margin_v
print xms1b_margin_v xms1c_margin_v

let stage2_least_margin_v = 10
let xmt2a_margin_v = abs(@n.xchan.xshaper.xmt2a.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmt2a.nsg13_hv_nmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmt2a_margin_v)
let xmt2b_margin_v = abs(@n.xchan.xshaper.xmt2b.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmt2b.nsg13_hv_nmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmt2b_margin_v)
let xmi2a_margin_v = abs(@n.xchan.xshaper.xmi2a.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmi2a.nsg13_hv_nmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmi2a_margin_v)
let xmi2b_margin_v = abs(@n.xchan.xshaper.xmi2b.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmi2b.nsg13_hv_nmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmi2b_margin_v)
let xml2a_margin_v = abs(@n.xchan.xshaper.xml2a.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xml2a.nsg13_hv_pmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xml2a_margin_v)
let xml2b_margin_v = abs(@n.xchan.xshaper.xml2b.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xml2b.nsg13_hv_pmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xml2b_margin_v)
let xmo2a_margin_v = abs(@n.xchan.xshaper.xmo2a.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmo2a.nsg13_hv_pmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmo2a_margin_v)
let xmo2b_margin_v = abs(@n.xchan.xshaper.xmo2b.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmo2b.nsg13_hv_pmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmo2b_margin_v)
let xmo2c_margin_v = abs(@n.xchan.xshaper.xmo2c.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmo2c.nsg13_hv_pmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmo2c_margin_v)
let xms2a_margin_v = abs(@n.xchan.xshaper.xms2a.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xms2a.nsg13_hv_nmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xms2a_margin_v)
let xms2b_margin_v = abs(@n.xchan.xshaper.xms2b.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xms2b.nsg13_hv_nmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xms2b_margin_v)
let xms2c_margin_v = abs(@n.xchan.xshaper.xms2c.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xms2c.nsg13_hv_nmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xms2c_margin_v)
print xmt2a_margin_v xmt2b_margin_v xmi2a_margin_v xmi2b_margin_v xml2a_margin_v xml2b_margin_v xmo2a_margin_v xmo2b_margin_v xmo2c_margin_v xms2a_margin_v
print xms2b_margin_v xms2c_margin_v

let bias_least_margin_v = 10
let xmb1_margin_v = abs(@n.xchan.xshaper.xmb1.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmb1.nsg13_hv_pmos[vdss])
let bias_least_margin_v = min(bias_least_margin_v, xmb1_margin_v)
let xmb2_margin_v = abs(@n.xchan.xshaper.xmb2.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmb2.nsg13_hv_pmos[vdss])
let bias_least_margin_v = min(bias_least_margin_v, xmb2_margin_v)
let xmb3_margin_v = abs(@n.xchan.xshaper.xmb3.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmb3.nsg13_hv_nmos[vdss])
let bias_least_margin_v = min(bias_least_margin_v, xmb3_margin_v)
print xmb1_margin_v xmb2_margin_v xmb3_margin_v

* input pairs (R30)
let stage1_pair_margin_v = min(xmi1a_margin_v, xmi1b_margin_v)
let stage2_pair_margin_v = min(xmi2a_margin_v, xmi2b_margin_v)
let stage1_input_error_mv = (v(xchan.vref_in) - v(xchan.pz))*1e3
let baseline_above_vbl_mv = (v(xchan.vsh) - v(xchan.vbl))*1e3
let threshold_above_baseline_mv = (v(xchan.vthr) - v(xchan.vsh))*1e3
let vref_in_below_vdd_v = v(vdd) - v(xchan.vref_in)
print stage1_least_margin_v stage2_least_margin_v bias_least_margin_v stage1_pair_margin_v stage2_pair_margin_v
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
let low_xmt1a_margin_v = abs(@n.xheld.xmt1a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmt1a.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmt1a_margin_v)
let low_xmt1b_margin_v = abs(@n.xheld.xmt1b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmt1b.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmt1b_margin_v)
let low_xmt1c_margin_v = abs(@n.xheld.xmt1c.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmt1c.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmt1c_margin_v)
let low_xmi1a_margin_v = abs(@n.xheld.xmi1a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmi1a.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmi1a_margin_v)
let low_xmi1b_margin_v = abs(@n.xheld.xmi1b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmi1b.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmi1b_margin_v)
let low_xml1a_margin_v = abs(@n.xheld.xml1a.nsg13_hv_pmos[vds]) - abs(@n.xheld.xml1a.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xml1a_margin_v)
let low_xml1b_margin_v = abs(@n.xheld.xml1b.nsg13_hv_pmos[vds]) - abs(@n.xheld.xml1b.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xml1b_margin_v)
let low_xmo1a_margin_v = abs(@n.xheld.xmo1a.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmo1a.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmo1a_margin_v)
let low_xmo1b_margin_v = abs(@n.xheld.xmo1b.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmo1b.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmo1b_margin_v)
let low_xms1a_margin_v = abs(@n.xheld.xms1a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xms1a.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xms1a_margin_v)
let low_xms1b_margin_v = abs(@n.xheld.xms1b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xms1b.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xms1b_margin_v)
let low_xms1c_margin_v = abs(@n.xheld.xms1c.nsg13_hv_nmos[vds]) - abs(@n.xheld.xms1c.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xms1c_margin_v)
let low_xmt2a_margin_v = abs(@n.xheld.xmt2a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmt2a.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmt2a_margin_v)
let low_xmt2b_margin_v = abs(@n.xheld.xmt2b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmt2b.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmt2b_margin_v)
let low_xmi2a_margin_v = abs(@n.xheld.xmi2a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmi2a.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmi2a_margin_v)
let low_xmi2b_margin_v = abs(@n.xheld.xmi2b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmi2b.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmi2b_margin_v)
let low_xml2a_margin_v = abs(@n.xheld.xml2a.nsg13_hv_pmos[vds]) - abs(@n.xheld.xml2a.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xml2a_margin_v)
let low_xml2b_margin_v = abs(@n.xheld.xml2b.nsg13_hv_pmos[vds]) - abs(@n.xheld.xml2b.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xml2b_margin_v)
let low_xmo2a_margin_v = abs(@n.xheld.xmo2a.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmo2a.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmo2a_margin_v)
let low_xmo2b_margin_v = abs(@n.xheld.xmo2b.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmo2b.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmo2b_margin_v)
let low_xmo2c_margin_v = abs(@n.xheld.xmo2c.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmo2c.nsg13_hv_pmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xmo2c_margin_v)
let low_xms2a_margin_v = abs(@n.xheld.xms2a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xms2a.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xms2a_margin_v)
let low_xms2b_margin_v = abs(@n.xheld.xms2b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xms2b.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xms2b_margin_v)
let low_xms2c_margin_v = abs(@n.xheld.xms2c.nsg13_hv_nmos[vds]) - abs(@n.xheld.xms2c.nsg13_hv_nmos[vdss])
let low_least_margin_v = min(low_least_margin_v, low_xms2c_margin_v)
print low_xmb1_margin_v low_xmb2_margin_v low_xmb3_margin_v low_xmt1a_margin_v low_xmt1b_margin_v low_xmt1c_margin_v low_xmi1a_margin_v low_xmi1b_margin_v low_xml1a_margin_v low_xml1b_margin_v
print low_xmo1a_margin_v low_xmo1b_margin_v low_xms1a_margin_v low_xms1b_margin_v low_xms1c_margin_v low_xmt2a_margin_v low_xmt2b_margin_v low_xmi2a_margin_v low_xmi2b_margin_v low_xml2a_margin_v
print low_xml2b_margin_v low_xmo2a_margin_v low_xmo2b_margin_v low_xmo2c_margin_v low_xms2a_margin_v low_xms2b_margin_v low_xms2c_margin_v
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
let high_xmt1a_margin_v = abs(@n.xheld.xmt1a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmt1a.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmt1a_margin_v)
let high_xmt1b_margin_v = abs(@n.xheld.xmt1b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmt1b.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmt1b_margin_v)
let high_xmt1c_margin_v = abs(@n.xheld.xmt1c.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmt1c.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmt1c_margin_v)
let high_xmi1a_margin_v = abs(@n.xheld.xmi1a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmi1a.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmi1a_margin_v)
let high_xmi1b_margin_v = abs(@n.xheld.xmi1b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmi1b.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmi1b_margin_v)
let high_xml1a_margin_v = abs(@n.xheld.xml1a.nsg13_hv_pmos[vds]) - abs(@n.xheld.xml1a.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xml1a_margin_v)
let high_xml1b_margin_v = abs(@n.xheld.xml1b.nsg13_hv_pmos[vds]) - abs(@n.xheld.xml1b.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xml1b_margin_v)
let high_xmo1a_margin_v = abs(@n.xheld.xmo1a.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmo1a.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmo1a_margin_v)
let high_xmo1b_margin_v = abs(@n.xheld.xmo1b.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmo1b.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmo1b_margin_v)
let high_xms1a_margin_v = abs(@n.xheld.xms1a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xms1a.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xms1a_margin_v)
let high_xms1b_margin_v = abs(@n.xheld.xms1b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xms1b.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xms1b_margin_v)
let high_xms1c_margin_v = abs(@n.xheld.xms1c.nsg13_hv_nmos[vds]) - abs(@n.xheld.xms1c.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xms1c_margin_v)
let high_xmt2a_margin_v = abs(@n.xheld.xmt2a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmt2a.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmt2a_margin_v)
let high_xmt2b_margin_v = abs(@n.xheld.xmt2b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmt2b.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmt2b_margin_v)
let high_xmi2a_margin_v = abs(@n.xheld.xmi2a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmi2a.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmi2a_margin_v)
let high_xmi2b_margin_v = abs(@n.xheld.xmi2b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xmi2b.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmi2b_margin_v)
let high_xml2a_margin_v = abs(@n.xheld.xml2a.nsg13_hv_pmos[vds]) - abs(@n.xheld.xml2a.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xml2a_margin_v)
let high_xml2b_margin_v = abs(@n.xheld.xml2b.nsg13_hv_pmos[vds]) - abs(@n.xheld.xml2b.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xml2b_margin_v)
let high_xmo2a_margin_v = abs(@n.xheld.xmo2a.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmo2a.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmo2a_margin_v)
let high_xmo2b_margin_v = abs(@n.xheld.xmo2b.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmo2b.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmo2b_margin_v)
let high_xmo2c_margin_v = abs(@n.xheld.xmo2c.nsg13_hv_pmos[vds]) - abs(@n.xheld.xmo2c.nsg13_hv_pmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xmo2c_margin_v)
let high_xms2a_margin_v = abs(@n.xheld.xms2a.nsg13_hv_nmos[vds]) - abs(@n.xheld.xms2a.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xms2a_margin_v)
let high_xms2b_margin_v = abs(@n.xheld.xms2b.nsg13_hv_nmos[vds]) - abs(@n.xheld.xms2b.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xms2b_margin_v)
let high_xms2c_margin_v = abs(@n.xheld.xms2c.nsg13_hv_nmos[vds]) - abs(@n.xheld.xms2c.nsg13_hv_nmos[vdss])
let high_least_margin_v = min(high_least_margin_v, high_xms2c_margin_v)
print high_xmb1_margin_v high_xmb2_margin_v high_xmb3_margin_v high_xmt1a_margin_v high_xmt1b_margin_v high_xmt1c_margin_v high_xmi1a_margin_v high_xmi1b_margin_v high_xml1a_margin_v high_xml1b_margin_v
print high_xmo1a_margin_v high_xmo1b_margin_v high_xms1a_margin_v high_xms1b_margin_v high_xms1c_margin_v high_xmt2a_margin_v high_xmt2b_margin_v high_xmi2a_margin_v high_xmi2b_margin_v high_xml2a_margin_v
print high_xml2b_margin_v high_xmo2a_margin_v high_xmo2b_margin_v high_xmo2c_margin_v high_xms2a_margin_v high_xms2b_margin_v high_xms2c_margin_v
print high_vsh_v high_least_margin_v
.endc
.end
