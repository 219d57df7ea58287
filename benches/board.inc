* board: each supply through its own pad, vss returned through 1 ohm, strip on vdd_in
vsupply vdd_pad 0 {vdd}
rpad vdd_pad vdd 2
vinput vdd_in_pad 0 {vdd}
rpadin vdd_in_pad vdd_in 2
vlogic vddd_pad 0 {vddd}
rpadd vddd_pad vddd 2
rground vss 0 1

* The strip's 30 pF returns to vdd_in on the board side of its pad, where its backplane
* decoupling sits. Returned to ground it would turn supply ripple into input charge.
cstrip in vdd_in_pad 30p
ileak in 0 1n
