* leakage: baseline at vsh against the strip's leakage, 0 to 2 nA
.param leak=1n

* board as in board.inc, with the leakage as a parameter
vsupply vdd_pad 0 {vdd}
rpad vdd_pad vdd 2
vinput vdd_in_pad 0 {vdd}
rpadin vdd_in_pad vdd_in 2
vlogic vddd_pad 0 {vddd}
rpadd vddd_pad vddd 2
rground vss 0 1
cstrip in vdd_in_pad 30p
ileak in 0 {leak}

* test input at rest, trim code 8, event mode, peak detector in reset
vtest test_src 0 1.0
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

* gain code 4
.include gain_code.inc

xchan in test aout trim3 trim2 trim1 trim0 trim_mode gain2 gain1 gain0 write read reset disc peak vdd_in vdd vddd vss channel
.include ../circuits/channel.spice
caout aout 0 2p
cdisc disc 0 5f
cpeak peak 0 5f

.control
foreach current 0 0.5 1 1.5 2
  alterparam leak = ${current}n
  reset
  op
  let baseline_mv = (v(xchan.vsh) - v(xchan.vbl))*1e3
  let threshold_mv = (v(xchan.vthr) - v(xchan.vbl))*1e3
  echo "leakage_na $current baseline_mv $&baseline_mv threshold_mv $&threshold_mv"
  destroy all
end
.endc
.end
