* ripple: input charge from a 1 mV, 100 kHz ripple on vdd, then on vdd_in
.include shunt.inc
.param on_vdd=1 on_vdd_in=0

* board as in board.inc, with the ripple in series with one supply
vsupply vdd_pad 0 dc {vdd} sin({vdd} {1m*on_vdd} 100k 0 0 0)
rpad vdd_pad vdd 2
vinput vdd_in_pad 0 dc {vdd} sin({vdd} {1m*on_vdd_in} 100k 0 0 0)
rpadin vdd_in_pad vdd_in 2
vlogic vddd_pad 0 {vddd}
rpadd vddd_pad vddd 2
rground vss 0 1
cstrip in vdd_in_pad 30p
ileak in 0 1n
vtestreturn test_return vdd_in_pad {-vdd}

* test input at rest
vtest test_src test_return 1.0
rtest test_src test 50

* trim code 8, event mode, peak detector in reset
vhigh logic_high 0 {vddd}
rt3 logic_high trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
rmode 0 trim_mode 1k
rwrite 0 write 1k
rread 0 read 1k
rreset logic_high reset 1k

* gain code 8
.include gain_code.inc

xchan in test aout trim3 trim2 trim1 trim0 trim_mode gain3 gain2 gain1 gain0 write read reset disc peak vdd_in vdd vddd vss channel
.include ../circuits/channel.spice
caout aout 0 2p
cdisc disc 0 5f
cpeak peak 0 5f

* Steps of up to 20 ns: with 100 ns the kick bench stopped with "timestep too small" in the
* bandgap's pnpMPA at slow MOS and -40 C.
.tran 20n 60u
.control
* The sine starts at 0 s; 30 us lets the shaper's response settle before the amplitude is read.
foreach on_vdd 1 0
  alterparam on_vdd = $on_vdd
  alterparam on_vdd_in = {1 - $on_vdd}
  reset
  run
  meas tran top max v(xchan.vsh) from=30u to=60u
  meas tran bottom min v(xchan.vsh) from=30u to=60u
  * 20 mV at vsh for each fC at the input
  let charge = (top - bottom)/2*1e3/20
  if $on_vdd
    echo "ripple_vdd_fc = $&charge"
  else
    echo "ripple_vdd_in_fc = $&charge"
  end
  destroy all
end
.endc
.end
