* folded-cascode shaper: gain, peaking and baseline at five gain codes, behind the charge amplifier

.include shunt.inc

* supplies and bias
Vdd vdd 0 {vdd}
Xbias ib_csa ib_sf ib_reset ib_sh ib_disc ib_pd iref_disc iref_dac vbl vdd 0 bias
Vunused unused_load 0 {vdd}
Rdisc ib_disc unused_load 1k
Rpd ib_pd unused_load 1k
Rrefdisc iref_disc unused_load 1k
Rrefdac iref_dac unused_load 1k

* strip: 30 pF and 1 nA of leakage out of in
Cdet in vdd 30p
Ileak in 0 1n

* 8 fC current pulse out of the input at 2 us, 10 ns with 1 ns edges
Istrip strip 0 pwl 0 0 2u 0 2.001u 0.8u 2.010u 0.8u 2.011u 0
Vstrip in strip 0

* front end, gain code from the parameter
.param code=8
Xcsa in test out pz vref_in vdd vdd 0 ib_csa ib_sf ib_reset csa
Vtest test 0 0
Xsh pz vref_in vbl vsh gain3 gain2 gain1 gain0 vdd 0 ib_sh shaper_folded_cascode
Vgain3 gain3 0 {floor(code/8)*vdd}
Vgain2 gain2 0 {(floor(code/4) - 2*floor(code/8))*vdd}
Vgain1 gain1 0 {(floor(code/2) - 2*floor(code/4))*vdd}
Vgain0 gain0 0 {(code - 2*floor(code/2))*vdd}
.include ../circuits/shaper_folded_cascode.spice

.control
foreach code 0 4 8 12 15
  alterparam code = $code
  reset
  tran 5n 8u 0 10n
  meas tran base avg v(vsh) from=1.5u to=1.99u
  meas tran peak max v(vsh) from=2u to=8u
  meas tran charge integ i(Vstrip) from=1.9u to=3u
  let level = base + 0.999*(peak - base)
  meas tran before when v(vsh)=$&level rise=1 from=2u to=8u
  meas tran after when v(vsh)=$&level fall=1 from=2u to=8u
  let gain = (peak - base)/(charge*1e15)*1e3
  let peaking = ((before + after)/2 - 2.005u)*1e6
  let baseline = base*1e3
  echo "gain_mv_fc_code$code = $&gain"
  echo "peaking_us_code$code = $&peaking"
  echo "baseline_mv_code$code = $&baseline"
  destroy all
end
.endc
.end
