* stability: loop phase margins of the shaper stages, the peak detector phases, the bias and the vref_in buffer
.include shunt.inc

* Each loop is opened for AC only by driving the amplifier's reference input with the AC source and
* reading the fed-back input: T = v(feedback) / (v(reference) - v(feedback)), taken at the operating point.

vsupply vdd 0 {vdd}

* bias, one cell for each amplifier under test; unused mirror outputs return to vdd
xbias1 vdd vdd vdd ib_sh1 vdd vdd vdd vdd vbl vdd 0 bias
xbias2 vdd vdd vdd ib_sh2 vdd vdd vdd vdd vbl_b2 vdd 0 bias
xbias3 vdd vdd vdd vdd vdd ib_pdw vdd vdd vbl_b3 vdd 0 bias
xbias4 vdd vdd vdd vdd vdd ib_pdr vdd vdd vbl_b4 vdd 0 bias
xbias5 vdd vdd vdd vdd vdd ib_pdz vdd vdd vbl_b5 vdd 0 bias

* shaper stage 1, AC on the reference input
vref1 vref1 0 dc {vdd-0.66} ac 1
xcpz1 csa1 pz1 cap_cmim w=44.5u l=44.5u
vcsa1 csa1 0 0
ipz1 0 pz1 10n
xsh1 pz1 vref1 vbl vsh1 vdd 0 0 0 vdd 0 ib_sh1 shaper
xcwsh1 vsh1 0 cparasitic c=20f
csh1load vsh1 0 0.1p

* shaper stage 2, AC on vbl, which moves the stage 2 reference
vref2 vref2 0 {vdd-0.66}
vbl2 vbl2 vbl_b2 dc 0 ac 1
xcpz2 csa2 pz2 cap_cmim w=44.5u l=44.5u
vcsa2 csa2 0 0
ipz2 0 pz2 10n
xsh2 pz2 vref2 vbl2 vsh2 vdd 0 0 0 vdd 0 ib_sh2 shaper
xcwsh2 vsh2 0 cparasitic c=20f
csh2load vsh2 0 0.1p

* peak detector in write, charger carrying 1 uA of tracking current
vshw vshw 0 dc 1.2 ac 1
vwrw wrw 0 {vdd}
xpdw vshw holdw aoutw wrw 0 0 peakw vbl_b3 vdd 0 ib_pdw peak_detector
itrack holdw 0 1u
caoutw aoutw 0 2p

* peak detector in read, AC on the held level
vholdr holdr 0 dc 1.2 ac 1
vrdr rdr 0 {vdd}
xpdr vshr holdr aoutr 0 rdr 0 peakr vbl_b4 vdd 0 ib_pdr peak_detector
vshr vshr 0 0.43
caoutr aoutr 0 2p

* peak detector reset buffer, AC on its vbl
vblz vblz vbl_b5 dc 0 ac 1
vrsz rsz 0 {vdd}
xpdz vshz holdz aoutz 0 0 rsz peakz vblz vdd 0 ib_pdz peak_detector
vshz vshz 0 0.43
caoutz aoutz 0 2p

* vbl buffer, AC current into its reference node
xbias6 vdd vdd vdd vdd vdd vdd vdd vdd vbl6 vdd 0 bias
ivbl 0 xbias6.vblref dc 0 ac 1
xrvbl6 vdd vbl6 0 rppd w=1u l=1000u b=0

* Bandgap amplifier by Blackman's relation at its output bgo: the impedance there with the loop
* working, against a copy whose amplifier inputs are held at AC ground (DC untouched).
xbias7 vdd vdd vdd vdd vdd vdd vdd vdd vbl7 vdd 0 bias
ibg7 0 xbias7.bgo dc 0 ac 1
xbias8 vdd vdd vdd vdd vdd vdd vdd vdd vbl8 vdd 0 bias
ibg8 0 xbias8.bgo dc 0 ac 1
cbga8 xbias8.bga 0 1
cbgb8 xbias8.bgb 0 1

* vref_in buffer of the charge amplifier, AC current into its filtered reference
xbias9 ib_csa9 ib_sf9 ib_reset9 ib_sh9 vdd vdd vdd vdd vbl9 vdd 0 bias
xcsa9 in9 test9 out9 pz9 vref9 vdd vdd 0 ib_csa9 ib_sf9 ib_reset9 csa
cstrip9 in9 vdd 30p
ileak9 in9 0 1n
rtest9 test9 0 50
xsh9 pz9 vref9 vbl9 vsh9 vdd 0 0 0 vdd 0 ib_sh9 shaper
iref9 0 xcsa9.vreffilter dc 0 ac 1

.control
op
ac dec 20 10 1g

let t_sh1 = v(pz1) / (v(vref1) - v(pz1))
let t_sh2 = v(xsh2.sh_n2) / (v(xsh2.sh_p2) - v(xsh2.sh_n2))
let t_pdw = v(holdw) / (v(xpdw.pd_ina) - v(holdw))
let t_pdr = v(xpdr.pd_ina) / (v(holdr) - v(xpdr.pd_ina))
let t_pdz = v(xpdz.pd_rst) / (v(vblz) - v(xpdz.pd_rst))
let t_vbl = v(vbl6) / (v(xbias6.vblref) - v(vbl6))
let t_bg = v(xbias8.bgo) / v(xbias7.bgo) - 1
let t_ref = v(vref9) / (v(xcsa9.vreffilter) - v(vref9))

let m_sh1 = mag(t_sh1)
let m_sh2 = mag(t_sh2)
let m_pdw = mag(t_pdw)
let m_pdr = mag(t_pdr)
let m_pdz = mag(t_pdz)
let m_vbl = mag(t_vbl)
let m_bg = mag(t_bg)
let m_ref = mag(t_ref)
let p_sh1 = 180/pi*cph(t_sh1)
let p_sh2 = 180/pi*cph(t_sh2)
let p_pdw = 180/pi*cph(t_pdw)
let p_pdr = 180/pi*cph(t_pdr)
let p_pdz = 180/pi*cph(t_pdz)
let p_vbl = 180/pi*cph(t_vbl)
let p_bg = 180/pi*cph(t_bg)
let p_ref = 180/pi*cph(t_ref)

meas ac f_sh1 when m_sh1=1 fall=1
meas ac f_sh2 when m_sh2=1 fall=1
meas ac f_pdw when m_pdw=1 fall=1
meas ac f_pdr when m_pdr=1 fall=1
meas ac f_pdz when m_pdz=1 fall=1
meas ac f_vbl when m_vbl=1 fall=1
meas ac f_bg when m_bg=1 fall=1
meas ac f_ref when m_ref=1 fall=1
meas ac ph_sh1 find p_sh1 at=f_sh1
meas ac ph_sh2 find p_sh2 at=f_sh2
meas ac ph_pdw find p_pdw at=f_pdw
meas ac ph_pdr find p_pdr at=f_pdr
meas ac ph_pdz find p_pdz at=f_pdz
meas ac ph_vbl find p_vbl at=f_vbl
meas ac ph_bg find p_bg at=f_bg
meas ac ph_ref find p_ref at=f_ref
meas ac dc_sh1 find m_sh1 at=10
meas ac dc_sh2 find m_sh2 at=10
meas ac dc_pdw find m_pdw at=10
meas ac dc_pdr find m_pdr at=10
meas ac dc_pdz find m_pdz at=10
meas ac dc_vbl find m_vbl at=10
meas ac dc_bg find m_bg at=10
meas ac dc_ref find m_ref at=10

let pm_shaper1 = 180 + ph_sh1
let pm_shaper2 = 180 + ph_sh2
let pm_pd_write = 180 + ph_pdw
let pm_pd_read = 180 + ph_pdr
let pm_pd_reset = 180 + ph_pdz
* cph can start a full turn away, so each bias phase is folded into (-360, 0]
let pm_vbl = 180 + ph_vbl - 360 * ceil(ph_vbl / 360)
let pm_bandgap = 180 + ph_bg - 360 * ceil(ph_bg / 360)
let pm_vref_in = 180 + ph_ref - 360 * ceil(ph_ref / 360)
let fc_shaper1_mhz = f_sh1/1e6
let fc_shaper2_mhz = f_sh2/1e6
let fc_pd_write_mhz = f_pdw/1e6
let fc_pd_read_mhz = f_pdr/1e6
let fc_pd_reset_mhz = f_pdz/1e6
let fc_vbl_mhz = f_vbl/1e6
let fc_bandgap_mhz = f_bg/1e6
let fc_vref_in_mhz = f_ref/1e6
let pm_min_deg = pm_shaper1
if pm_shaper2 < pm_min_deg
  let pm_min_deg = pm_shaper2
end
if pm_pd_write < pm_min_deg
  let pm_min_deg = pm_pd_write
end
if pm_pd_read < pm_min_deg
  let pm_min_deg = pm_pd_read
end
if pm_pd_reset < pm_min_deg
  let pm_min_deg = pm_pd_reset
end
if pm_vbl < pm_min_deg
  let pm_min_deg = pm_vbl
end
if pm_bandgap < pm_min_deg
  let pm_min_deg = pm_bandgap
end
if pm_vref_in < pm_min_deg
  let pm_min_deg = pm_vref_in
end
print pm_shaper1 pm_shaper2 pm_pd_write pm_pd_read pm_pd_reset pm_vbl pm_bandgap pm_vref_in
print fc_shaper1_mhz fc_shaper2_mhz fc_pd_write_mhz fc_pd_read_mhz fc_pd_reset_mhz fc_vbl_mhz fc_bandgap_mhz fc_vref_in_mhz
print dc_sh1 dc_sh2 dc_pdw dc_pdr dc_pdz dc_vbl dc_bg dc_ref
print pm_min_deg
.endc
.end
