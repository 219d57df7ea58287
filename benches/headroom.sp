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

* The margin of each listed device, echoed by name, and the least of each group.
set stage1_nmos = ( xmt1a xmt1b xmt1c xmi1a xmi1b xms1a xms1b xms1c )
set stage1_pmos = ( xml1a xml1b xmo1a xmo1b )
set stage2_nmos = ( xmt2a xmt2b xmi2a xmi2b xms2a xms2b xms2c )
set stage2_pmos = ( xml2a xml2b xmo2a xmo2b xmo2c )
set bias_nmos = ( xmb3 )
set bias_pmos = ( xmb1 xmb2 )

* channel's shaper at rest
let stage1_least_margin_v = 10
foreach device $stage1_nmos
  let margin = abs(@n.xchan.xshaper.{$device}.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.{$device}.nsg13_hv_nmos[vdss])
  echo {$device}_margin_v = $&margin
  let stage1_least_margin_v = min(stage1_least_margin_v, margin)
end
foreach device $stage1_pmos
  let margin = abs(@n.xchan.xshaper.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.{$device}.nsg13_hv_pmos[vdss])
  echo {$device}_margin_v = $&margin
  let stage1_least_margin_v = min(stage1_least_margin_v, margin)
end
let stage2_least_margin_v = 10
foreach device $stage2_nmos
  let margin = abs(@n.xchan.xshaper.{$device}.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.{$device}.nsg13_hv_nmos[vdss])
  echo {$device}_margin_v = $&margin
  let stage2_least_margin_v = min(stage2_least_margin_v, margin)
end
foreach device $stage2_pmos
  let margin = abs(@n.xchan.xshaper.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.{$device}.nsg13_hv_pmos[vdss])
  echo {$device}_margin_v = $&margin
  let stage2_least_margin_v = min(stage2_least_margin_v, margin)
end
let bias_least_margin_v = 10
foreach device $bias_nmos
  let margin = abs(@n.xchan.xshaper.{$device}.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.{$device}.nsg13_hv_nmos[vdss])
  echo {$device}_margin_v = $&margin
  let bias_least_margin_v = min(bias_least_margin_v, margin)
end
foreach device $bias_pmos
  let margin = abs(@n.xchan.xshaper.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xchan.xshaper.{$device}.nsg13_hv_pmos[vdss])
  echo {$device}_margin_v = $&margin
  let bias_least_margin_v = min(bias_least_margin_v, margin)
end

* input pairs (R30)
let stage1_pair_margin_v = min(abs(@n.xchan.xshaper.xmi1a.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmi1a.nsg13_hv_nmos[vdss]), abs(@n.xchan.xshaper.xmi1b.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmi1b.nsg13_hv_nmos[vdss]))
let stage2_pair_margin_v = min(abs(@n.xchan.xshaper.xmi2a.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmi2a.nsg13_hv_nmos[vdss]), abs(@n.xchan.xshaper.xmi2b.nsg13_hv_nmos[vds]) - abs(@n.xchan.xshaper.xmi2b.nsg13_hv_nmos[vdss]))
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
foreach target 0.33 2.2
  if $target < 1
    set level = low
  else
    set level = high
  end
  let current = ($target - $vsh_rest)/$slope
  set first_current = $&current
  alter iheld dc = $&current
  op
  let vsh_now = v(held_vsh)
  let current = $first_current + ($target - vsh_now)/$slope
  alter iheld dc = $&current
  op
  let vsh_now = v(held_vsh)
  echo {$level}_vsh_v = $&vsh_now
  let least = 10
  foreach device $stage1_nmos $stage2_nmos $bias_nmos
    let margin = abs(@n.xheld.{$device}.nsg13_hv_nmos[vds]) - abs(@n.xheld.{$device}.nsg13_hv_nmos[vdss])
    echo {$level}_{$device}_margin_v = $&margin
    let least = min(least, margin)
  end
  foreach device $stage1_pmos $stage2_pmos $bias_pmos
    let margin = abs(@n.xheld.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xheld.{$device}.nsg13_hv_pmos[vdss])
    echo {$level}_{$device}_margin_v = $&margin
    let least = min(least, margin)
  end
  echo {$level}_least_margin_v = $&least
end
.endc
.end
