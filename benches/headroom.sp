* headroom: saturation margins of the shaper's devices and the baseline against the threshold, at rest

* Margin is |vds| less |vdss| from the operating point; a negative margin is a device out of saturation.
* The channel is held as the kick bench holds it at time zero: no charge, trim code 4, event mode,
* peak detector in reset.

.include board.inc

vtest test_src test_return 1.0
rtest test_src test 50

vhigh logic_high 0 {vddd}
rt3 0 trim3 1k
rt2 logic_high trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
rmode 0 trim_mode 1k
rwrite 0 write 1k
rread 0 read 1k
rreset logic_high reset 1k

.include gain_code.inc

xchan in test aout trim3 trim2 trim1 trim0 trim_mode gain3 gain2 gain1 gain0 write read reset disc peak vdd_in vdd vddd vss channel
.include ../circuits/channel.spice
.include operating_point.inc
caout aout 0 2p
cdisc disc 0 5f
cpeak peak 0 5f

.control
op
let stage1_least_margin_v = 10
let xmi1a_margin_v = abs(@n.xchan.xshaper.xmi1a.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmi1a.nsg13_hv_nmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xmi1a_margin_v)
let xmi1b_margin_v = abs(@n.xchan.xshaper.xmi1b.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmi1b.nsg13_hv_nmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xmi1b_margin_v)
let xmt1a_margin_v = abs(@n.xchan.xshaper.xmt1a.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmt1a.nsg13_hv_nmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xmt1a_margin_v)
let xms1a_margin_v = abs(@n.xchan.xshaper.xms1a.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xms1a.nsg13_hv_nmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xms1a_margin_v)
let xml1a_margin_v = abs(@n.xchan.xshaper.xml1a.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xml1a.nsg13_hv_pmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xml1a_margin_v)
let xml1b_margin_v = abs(@n.xchan.xshaper.xml1b.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xml1b.nsg13_hv_pmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xml1b_margin_v)
let xmo1a_margin_v = abs(@n.xchan.xshaper.xmo1a.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmo1a.nsg13_hv_pmos[vdss])
let stage1_least_margin_v = min(stage1_least_margin_v, xmo1a_margin_v)
print xmi1a_margin_v xmi1b_margin_v xmt1a_margin_v xms1a_margin_v xml1a_margin_v xml1b_margin_v xmo1a_margin_v
let stage2_least_margin_v = 10
let xmi2a_margin_v = abs(@n.xchan.xshaper.xmi2a.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmi2a.nsg13_hv_nmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmi2a_margin_v)
let xmi2b_margin_v = abs(@n.xchan.xshaper.xmi2b.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmi2b.nsg13_hv_nmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmi2b_margin_v)
let xmt2a_margin_v = abs(@n.xchan.xshaper.xmt2a.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmt2a.nsg13_hv_nmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmt2a_margin_v)
let xms2a_margin_v = abs(@n.xchan.xshaper.xms2a.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xms2a.nsg13_hv_nmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xms2a_margin_v)
let xml2a_margin_v = abs(@n.xchan.xshaper.xml2a.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xml2a.nsg13_hv_pmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xml2a_margin_v)
let xml2b_margin_v = abs(@n.xchan.xshaper.xml2b.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xml2b.nsg13_hv_pmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xml2b_margin_v)
let xmo2a_margin_v = abs(@n.xchan.xshaper.xmo2a.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.xmo2a.nsg13_hv_pmos[vdss])
let stage2_least_margin_v = min(stage2_least_margin_v, xmo2a_margin_v)
print xmi2a_margin_v xmi2b_margin_v xmt2a_margin_v xms2a_margin_v xml2a_margin_v xml2b_margin_v xmo2a_margin_v
let stage1_input_error_mv = (v(xchan.vref_in) - v(xchan.pz))*1e3
let baseline_above_vbl_mv = (v(xchan.vsh) - v(xchan.vbl))*1e3
let threshold_above_baseline_mv = (v(xchan.vthr) - v(xchan.vsh))*1e3
print stage1_least_margin_v stage2_least_margin_v stage1_input_error_mv baseline_above_vbl_mv threshold_above_baseline_mv
.endc
.end
