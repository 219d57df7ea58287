* loop: charge amplifier loop gain at 30 pF detector capacitance
*
* The feedback (CF, MF) runs from out to in inside the cell, so no port cuts the loop.
* We use Blackman's relation at the in port instead. The admittance seen at in with the
* loop working is Yclosed = Yopen (1 + T), and Yopen is the same admittance with out held
* at AC ground by a huge capacitor (DC untouched). With 1 A of AC current into in on both
* copies, T = v(in_open) / v(in_closed) - 1.

* supplies and bias
Vdd vdd 0 {vdd}
Xbias ib_csa ib_sf ib_reset ib_sh ib_disc ib_pd iref_disc iref_dac vbl vdd 0 bias
Xbias2 ib_csa2 ib_sf2 ib_reset2 ib_sh2 ib_disc2 ib_pd2 iref_disc2 iref_dac2 vbl2 vdd 0 bias

* loads of the unused bias outputs
Vdisc ib_disc_load 0 {vdd}
Rdisc ib_disc ib_disc_load 1k
Rpd ib_pd ib_disc_load 1k
Rrefdisc iref_disc ib_disc_load 1k
Rrefdac iref_dac ib_disc_load 1k
Rdisc2 ib_disc2 ib_disc_load 1k
Rpd2 ib_pd2 ib_disc_load 1k
Rrefdisc2 iref_disc2 ib_disc_load 1k
Rrefdac2 iref_dac2 ib_disc_load 1k

* closed loop copy
Cdet in 0 30p
Ileak in 0 1n
Iinj 0 in dc 0 ac 1
Rtest test 0 50
Xcsa in test out pz vref_in vdd vdd 0 ib_csa ib_sf ib_reset csa
Xsh pz vref_in vbl vsh vdd 0 0 0 vdd 0 ib_sh shaper

* open loop copy, out held at AC ground
Cdet2 in2 0 30p
Ileak2 in2 0 1n
Iinj2 0 in2 dc 0 ac 1
Rtest2 test2 0 50
Xcsa2 in2 test2 out2 pz2 vref_in2 vdd vdd 0 ib_csa2 ib_sf2 ib_reset2 csa
Xsh2 pz2 vref_in2 vbl2 vsh2 vdd 0 0 0 vdd 0 ib_sh2 shaper
Cbreak out2 0 1

* Where Newton and both steppings fail, as at tt, ngspice's transient operating point runs 1 ms
* instead of its default 10 us, so that the bias cell's 140 us filters have settled.
.control
optran 1 1 1 1u 1m 0
op
let vsg1 = v(vdd) - v(in)
let out_in_mv = 1000 * (v(out) - v(in))
echo "vsg1_v = $&vsg1"
echo "out_minus_in_mv = $&out_in_mv"
ac dec 40 1 1g
let a0 = mag(v(out) / v(in))
let a0_db = 20 * log10(a0[0])
echo "open_loop_gain_db = $&a0_db"
let t = v(in2) / v(in) - 1
let tmag = mag(t)
let tph = 180 / pi * cph(t)
meas ac ugf_hz when tmag=1 fall=1
meas ac ph_ugf find tph at=ugf_hz
* cph can start a full turn away, so the phase is folded into (-360, 0]
let ph_folded = ph_ugf - 360 * ceil(ph_ugf / 360)
let pm = 180 + ph_folded
meas ac t1k find tmag at=1k
let dc_loop_db = 20 * log10(t1k)
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf_hz"
echo "loop_gain_1khz_db = $&dc_loop_db"
.endc
.end
