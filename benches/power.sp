* power: quiescent supply power of the whole channel

.include board.inc

* test input at rest
vtest test_src test_return 1.0
rtest test_src test 50

* logic levels held: code 8, event mode, peak detector in reset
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

* ADC input on aout, logic inputs on disc and peak
caout aout 0 2p
cdisc disc 0 5f
cpeak peak 0 5f

.tran 100n 40u
.meas tran ivdd avg i(vsupply) from=30u to=40u
.meas tran ivddin avg i(vinput) from=30u to=40u
.meas tran ivddd avg i(vlogic) from=30u to=40u
.meas tran power_mw param='-((ivdd + ivddin)*vdd + ivddd*vddd)*1e3'
.end
