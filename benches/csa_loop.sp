* csa_loop: charge amplifier loop gain at 30 pF detector capacitance, on the block alone
*
* As benches/loop.sp (Blackman's relation at the in port), with the bias cell and shaper
* replaced: bench currents pulled out of the block's pMOS diodes, as the bias cell's nMOS
* sinks do, and pz held at AC ground at vref_in's DC level, an ideal virtual ground for the
* shaper's input. Tied to vref_in instead, the margin reads about 11 degrees higher.
* With 1 A of AC current into in on both copies, T = v(in_open) / v(in_closed) - 1.

* supplies
Vdd vdd 0 {vdd}
Vdd_in vdd_in vdd 0

* closed loop copy
Cdet in vdd_in 30p
Ileak in 0 1n
Iinj 0 in dc 0 ac 1
Rtest test 0 50
Ibias_csa ib_csa 0 9.6u
Ibias_sf ib_sf 0 10u
Ibias_reset ib_reset 0 10u
Rpz pz vref_in 10k
Cpz_ground pz 0 1
Xcsa in test out pz vref_in vdd_in vdd 0 ib_csa ib_sf ib_reset csa

* open loop copy, out held at AC ground
Cdet2 in2 vdd_in 30p
Ileak2 in2 0 1n
Iinj2 0 in2 dc 0 ac 1
Rtest2 test2 0 50
Ibias_csa2 ib_csa2 0 9.6u
Ibias_sf2 ib_sf2 0 10u
Ibias_reset2 ib_reset2 0 10u
Rpz2 pz2 vref_in2 10k
Cpz_ground2 pz2 0 1
Xcsa2 in2 test2 out2 pz2 vref_in2 vdd_in vdd 0 ib_csa2 ib_sf2 ib_reset2 csa
Cbreak out2 0 1

.control
op
let vsg1 = v(vdd_in) - v(in)
let out_in_mv = 1000 * (v(out) - v(in))
echo "vsg1_v = $&vsg1"
echo "out_minus_in_mv = $&out_in_mv"
ac dec 40 1 1g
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
