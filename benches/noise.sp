* noise: equivalent noise charge of strip, charge amplifier and shaper at vsh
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

* Shot noise of the leakage, 2 q 1 nA. Current sources are silent in ngspice, so a
* resistor held at 300 K drives a transconductance that carries no DC current:
* gshot^2 4 k 300 K rshot = 2 q 1 nA.
Rshot shot 0 1meg temp=26.85
Gshot in 0 shot 0 {sqrt(2 * 1.602177e-19 * 1e-9 / (4 * 1.380649e-23 * 300 * 1e6))}

* test input held by its 50 ohm source; Vtest is the reference source of .noise
Vtest testsource 0 dc 0 ac 1
Rtest testsource test 50

* Gain from the strip's own 8 fC at 2 us, a current pulse out of the input of known area (0.8 uA
* for 10 ns with 1 ns edges), as in the pulse bench. A test charge through Ctest loses part of
* itself to the test track's capacitance to the rails.
istrip strip 0 pwl(0 0 2u 0 2.001u 0.8u 2.010u 0.8u 2.011u 0)
vstrip in strip 0

* channel front end
Xcsa in test out pz vref_in vdd vdd 0 ib_csa ib_sf ib_reset csa
Xsh pz vref_in vbl vsh vdd 0 0 0 vdd 0 ib_sh shaper

* rppd noise check, a lone resistor and a copy carrying 1 uA for its value
Xrcheck rcheck 0 0 rppd w=1u l=100u b=0
Xrvalue rvalue 0 0 rppd w=1u l=100u b=0
Ivalue 0 rvalue 1u
Btemp tempnode 0 V=temper


.control
op
let rcheck_ohm = v(rvalue) / 1u
let tk = v(tempnode) + 273.15
set rcheck_ohm = $&rcheck_ohm
set tk = $&tk

* gain from the transient: shaped peak per electron of the strip charge
tran 5n 8u 0 10n
meas tran base avg v(vsh) from=1.5u to=1.99u
meas tran peak max v(vsh) from=2u to=8u
meas tran qstrip integ i(vstrip) from=1.9u to=2.1u
let q_e = abs(qstrip) / 1.602177e-19
let gain_v_e = (peak - base) / q_e
let gain_mv_fc = (peak - base) / (abs(qstrip) * 1e15) * 1000
let strip_charge_fc = abs(qstrip) * 1e15
set gain_v_e = $&gain_v_e
echo "gain_mv_fc = $&gain_mv_fc"
echo "strip_charge_fc = $&strip_charge_fc"
* peaking from the 99.9 % crossings on either side of the peak
let level = base + 0.999*(peak - base)
meas tran top_rise when v(vsh)=$&level rise=1 from=2u to=8u
meas tran top_fall when v(vsh)=$&level fall=1 from=2u to=8u
let peaking_us = ((top_rise + top_fall)/2 - 2.005u)*1e6
echo "peaking_us = $&peaking_us"
echo "gain_v_per_electron = $&gain_v_e"

* noise at vsh
noise v(vsh) Vtest dec 20 10 100meg 1
setplot noise2
let enc = onoise_total / $gain_v_e
echo "enc_e = $&enc"

* Every source's integrated noise goes to a file for the post step, which sums them by device.
set filetype=ascii
write noise_sources.raw

* rppd thermal noise against 4kT/R
noise v(rcheck) Vtest lin 11 1k 2k 1
setplot noise3
let s = mean(onoise_spectrum * onoise_spectrum)
let rppd_noise_ratio = s / (4 * 1.380649e-23 * $tk * $rcheck_ohm)
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
