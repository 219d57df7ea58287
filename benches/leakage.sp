* leakage: baseline at vsh against strip leakage, and the trim-mode threshold at codes 0 and 15

.include board.inc
.include shunt.inc

* test input at rest
vtest test_src test_return 1.0
rtest test_src test 50

* logic levels held: code 8, event mode, peak detector in reset; the control section alters them
vtrim3 trim3_src 0 {vddd}
rt3 trim3_src trim3 1k
vtrim2 trim2_src 0 0
rt2 trim2_src trim2 1k
vtrim1 trim1_src 0 0
rt1 trim1_src trim1 1k
vtrim0 trim0_src 0 0
rt0 trim0_src trim0 1k
vmode mode_src 0 0
rmode mode_src trim_mode 1k
vhigh logic_high 0 {vddd}
rwrite 0 write 1k
rread 0 read 1k
rreset logic_high reset 1k

* gain code 8
.include gain_code.inc

xchan in test aout trim3 trim2 trim1 trim0 trim_mode gain3 gain2 gain1 gain0 write read reset disc peak vdd_in vdd vddd vss channel
.include ../circuits/channel.spice

* ADC input on aout, logic inputs on disc and peak
caout aout 0 2p
cdisc disc 0 5f
cpeak peak 0 5f

.control
save v(xchan.vsh) v(xchan.vthr) v(xchan.vbl)
* Two DC sweeps out from the board's 1 nA, each point starting from the one before. At tt a fresh
* op at no leakage failed in every stepping mode, and so did the step from 0.25 nA to no leakage,
* so the lower sweep takes 10 pA steps and prints every 25th.
dc ileak 1n 2n 0.25n
let baseline_mv = v(xchan.vsh)*1e3
let index = 0
while index < length(baseline_mv)
  let leak_pa = 1000 + 250*index
  let value = baseline_mv[index]
  echo "baseline_mv_at_{$&leak_pa}_pa = $&value"
  let index = index + 1
end
destroy all
dc ileak 1n 0 -10p
let baseline_mv = v(xchan.vsh)*1e3
let index = 25
while index < length(baseline_mv)
  let leak_pa = 1000 - 10*index
  let value = baseline_mv[index]
  echo "baseline_mv_at_{$&leak_pa}_pa = $&value"
  let index = index + 25
end
destroy all

* trim-mode threshold at codes 0 and 15, at 1 nA; each plot is destroyed after its read, so that
* an op that fails leaves no vector behind and the read is an error instead of an old value
let logic_level = @vhigh[dc]
alter ileak dc = 1n
alter vmode dc = $&logic_level
alter vtrim3 dc = 0
op
let threshold_mv = v(xchan.vthr)*1e3
let reference_mv = v(xchan.vbl)*1e3
echo "trim_threshold_mv_at_code_0 = $&threshold_mv"
echo "vbl_mv = $&reference_mv"
destroy all
alter vtrim3 dc = $&logic_level
alter vtrim2 dc = $&logic_level
alter vtrim1 dc = $&logic_level
alter vtrim0 dc = $&logic_level
op
let threshold_mv = v(xchan.vthr)*1e3
echo "trim_threshold_mv_at_code_15 = $&threshold_mv"
destroy all
.endc
.end
