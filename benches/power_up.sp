* power_up: supplies ramped from 0 with no strip leakage, to find whether the channel settles in its running state

* The board of the other benches, with each supply rising from 0 over 20 us. The operating
* point at t = 0 has every supply at 0 V.
vsupply vdd_pad 0 pwl 0 0 20u {vdd}
rpad vdd_pad vdd 2
vinput vdd_in_pad 0 pwl 0 0 20u {vdd}
rpadin vdd_in_pad vdd_in 2
vlogic vddd_pad 0 pwl 0 0 20u {vddd}
rpadd vddd_pad vddd 2
rground vss 0 1
cstrip in vdd_in_pad 30p
vtestreturn test_return vdd_in_pad pwl 0 0 20u {-vdd}
.include shunt.inc

* test input at rest
vtest test_src test_return pwl 0 0 20u 1.0
rtest test_src test 50

* trim and gain code 8, peak detector held in reset
vhigh logic_high 0 pwl 0 0 20u {vddd}
rt3 logic_high trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
rmode 0 trim_mode 1k
rwrite 0 write 1k
rread 0 read 1k
rreset logic_high reset 1k
rg3 logic_high gain3 1k
rg2 0 gain2 1k
rg1 0 gain1 1k
rg0 0 gain0 1k

xchan in test aout trim3 trim2 trim1 trim0 trim_mode gain3 gain2 gain1 gain0 write read reset disc peak vdd_in vdd vddd vss channel
.include ../circuits/channel.spice
caout aout 0 2p
cdisc disc 0 5f
cpeak peak 0 5f

* The bias filters settle with about 150 us, and with no leakage the charge amplifier's reset
* device carries no current, so its output settles much more slowly.
.tran 100n 2m
.control
run
meas tran vsh_end avg v(xchan.vsh) from=1.98m to=2m
meas tran vsh_before avg v(xchan.vsh) from=1.88m to=1.9m
meas tran out_end avg v(xchan.out) from=1.98m to=2m
meas tran vref_in_end avg v(xchan.vref_in) from=1.98m to=2m
meas tran vbl_end avg v(xchan.vbl) from=1.98m to=2m
meas tran running_from_us when v(xchan.vsh)=1.0 fall=last
let running_from_us = running_from_us*1e6
let vsh_drift_mv = (vsh_end - vsh_before)*1e3
print running_from_us vsh_end out_end vref_in_end vbl_end vsh_drift_mv
wrdata power_up.txt v(xchan.vsh) v(xchan.out) v(xchan.vref_in) v(xchan.vbl) v(xchan.xbias.nbias)
.endc
.end
