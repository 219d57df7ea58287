* pulse: 20 fC and 80 fC events with 50 us after each

.include board.inc

* 100 mV (20 fC) at 2 us, 400 mV (80 fC) at 52 us, into 200 fF
vtest test_src 0 pwl 0 1.0 2u 1.0 2.01u 0.9 52u 0.9 52.01u 0.5
rtest test_src test 50

* peak detector phases as the sequencer gives them, trim code 8
vhigh logic_high 0 {vddd}
rt3 logic_high trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
rmode 0 trim_mode 1k
vwrite write_src 0 pwl 0 0 2.3u 0 2.301u {vddd} 5u {vddd} 5.001u 0 52.3u 0 52.301u {vddd} 55u {vddd} 55.001u 0
rwrite write_src write 50
vread read_src 0 pwl 0 0 5u 0 5.001u {vddd} 12u {vddd} 12.001u 0 55u 0 55.001u {vddd} 62u {vddd} 62.001u 0
rread read_src read 50
vreset reset_src 0 pwl 0 {vddd} 2.2u {vddd} 2.201u 0 12.1u 0 12.101u {vddd} 52.2u {vddd} 52.201u 0 62.1u 0 62.101u {vddd}
rreset reset_src reset 50

* gain code from a calibration event, see the control section
.include gain_code.inc

xchan in test aout trim3 trim2 trim1 trim0 trim_mode gain2 gain1 gain0 write read reset disc peak vdd_in vdd vddd vss channel
.include ../circuits/channel.spice
.include bias_start.inc
caout aout 0 2p
cdisc disc 0 5f
cpeak peak 0 5f

.tran 20n 102u
.control
* Calibration: the 20 fC event at gain code 4, charge taken as the integral of the current into
* Ctest, then the code nearest 20 mV/fC at about 3 % a step (a higher code lowers the gain).
tran 20n 10u
meas tran base4 avg v(xchan.vsh) from=1u to=2u
meas tran peak4 max v(xchan.vsh) from=2u to=10u
meas tran charge4 integ i(vtest) from=1.9u to=3u
let gain_code4_mv_fc = (peak4 - base4)/(charge4*1e15)*1e3
let code = 4 + floor((gain_code4_mv_fc/20 - 1)/0.03 + 0.5)
if code > 7
  let code = 7
end
if code < 0
  let code = 0
end
let bit2 = floor(code/4)
let bit1 = floor(code/2) - 2*bit2
let bit0 = code - 2*floor(code/2)
alterparam gain_bit2 = $&bit2
alterparam gain_bit1 = $&bit1
alterparam gain_bit0 = $&bit0
set calibration_gain = $&gain_code4_mv_fc
set calibrated_code = $&code
destroy all
reset

* events at the calibrated code
run
meas tran baseline avg v(xchan.vsh) from=1u to=2u
meas tran small_peak max v(xchan.vsh) from=2u to=10u
meas tran large_peak max v(xchan.vsh) from=52u to=60u
meas tran tail_low min v(xchan.vsh) from=56u to=102u
meas tran small_charge integ i(vtest) from=1.9u to=3u
meas tran large_charge integ i(vtest) from=51.9u to=53u
meas tran pz_rest avg v(xchan.pz) from=1u to=2u
meas tran pz_high max v(xchan.pz) from=52u to=53u
meas tran pz_low min v(xchan.pz) from=52u to=53u
meas tran out_rest avg v(xchan.out) from=1u to=2u
meas tran out_step find v(xchan.out) at=53u
* peak time from the 99.9 % crossings on either side
let small_level = baseline + 0.999*(small_peak - baseline)
let large_level = baseline + 0.999*(large_peak - baseline)
meas tran small_before when v(xchan.vsh)=$&small_level rise=1 from=2u to=10u
meas tran small_after when v(xchan.vsh)=$&small_level fall=1 from=2u to=10u
meas tran large_before when v(xchan.vsh)=$&large_level rise=1 from=52u to=60u
meas tran large_after when v(xchan.vsh)=$&large_level fall=1 from=52u to=60u
let large_read = (large_before + large_after)/2 + 5u
meas tran large_held find v(aout) at=$&large_read
let gain_mv_fc = (small_peak - baseline)/(small_charge*1e15)*1e3
let large_gain_mv_fc = (large_peak - baseline)/(large_charge*1e15)*1e3
let small_charge_fc = small_charge*1e15
let large_charge_fc = large_charge*1e15
let gain_code4_mv_fc = $calibration_gain
let gain_code = $calibrated_code
let peaking_us = ((small_before + small_after)/2 - 2.01u)*1e6
let undershoot = (baseline - tail_low)/(large_peak - baseline)*100
let undershoot_pct = undershoot
if undershoot < 0
  let undershoot_pct = 0
end
let hold_error_mv = abs(large_held - large_peak)*1e3
* pz excursion during the 80 fC edge, as a share of the charge amplifier's step
let pz_excursion_pct = max(pz_high - pz_rest, pz_rest - pz_low)/(out_step - out_rest)*100
print gain_code4_mv_fc gain_code gain_mv_fc large_gain_mv_fc small_charge_fc large_charge_fc
print peaking_us undershoot_pct hold_error_mv pz_excursion_pct baseline
.endc
.end
