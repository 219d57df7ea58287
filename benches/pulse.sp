* pulse: 20 fC from the strip, then 20 fC and 80 fC through Ctest, 15 us apart, with 30 us after the last

.include board.inc
.include shunt.inc

* The strip's own 20 fC at 12 us, a current pulse out of the input of known area (2 uA for 10 ns
* with 1 ns edges), as a line of known energy gives it in the product. Gain is calibrated on it.
istrip strip 0 pwl 0 0 12u 0 12.001u 2u 12.010u 2u 12.011u 0
vstrip in strip 0

* 100 mV (20 fC) at 27 us, 400 mV (80 fC) at 42 us, into 200 fF. Each 10 ns edge has a corner
* every 1 ns, so that the time steps resolve the current into Ctest, whose integral is the charge.
vtest test_src test_return pwl 0 1.0 27u 1.0 27.001u 0.99 27.002u 0.98 27.003u 0.97 27.004u 0.96 27.005u 0.95 27.006u 0.94 27.007u 0.93 27.008u 0.92 27.009u 0.91 27.010u 0.90 42u 0.9 42.001u 0.86 42.002u 0.82 42.003u 0.78 42.004u 0.74 42.005u 0.70 42.006u 0.66 42.007u 0.62 42.008u 0.58 42.009u 0.54 42.010u 0.50
rtest test_src test 50

* peak detector phases as the sequencer gives them, trim code 8
vhigh logic_high 0 {vddd}
rt3 logic_high trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
rmode 0 trim_mode 1k
vwrite write_src 0 pwl 0 0 12.3u 0 12.301u {vddd} 15u {vddd} 15.001u 0 42.3u 0 42.301u {vddd} 45u {vddd} 45.001u 0
rwrite write_src write 50
vread read_src 0 pwl 0 0 15u 0 15.001u {vddd} 22u {vddd} 22.001u 0 45u 0 45.001u {vddd} 52u {vddd} 52.001u 0
rread read_src read 50
vreset reset_src 0 pwl 0 {vddd} 12.2u {vddd} 12.201u 0 22.1u 0 22.101u {vddd} 42.2u {vddd} 42.201u 0 52.1u 0 52.101u {vddd}
rreset reset_src reset 50

* gain code from a calibration event, see the control section
.include gain_code.inc

xchan in test aout trim3 trim2 trim1 trim0 trim_mode gain3 gain2 gain1 gain0 write read reset disc peak vdd_in vdd vddd vss channel
.include ../circuits/channel.spice
caout aout 0 2p
cdisc disc 0 5f
cpeak peak 0 5f

.tran 20n 72u
.control
* Calibration: the strip's 20 fC at gain code 8, then the code nearest 20 mV/fC at about 2 % a
* step (a higher code lowers the gain).
tran 20n 20u
meas tran base8 avg v(xchan.vsh) from=11u to=12u
meas tran peak8 max v(xchan.vsh) from=12u to=20u
meas tran charge8 integ i(vstrip) from=11.9u to=13u
let gain_code8_mv_fc = (peak8 - base8)/(charge8*1e15)*1e3
let code = 8 + floor((gain_code8_mv_fc/20 - 1)/0.02 + 0.5)
if code > 15
  let code = 15
end
if code < 0
  let code = 0
end
let bit3 = floor(code/8)
let bit2 = floor(code/4) - 2*bit3
let bit1 = floor(code/2) - 2*floor(code/4)
let bit0 = code - 2*floor(code/2)
* The code is written at 0.2 us, after an operating point at code 8, as a register would be after
* power-up, and the events wait 12 us for the shaper to settle. Its edges take 100 ns: with 10 ns
* edges the run at ff_hot stopped at the write on "timestep too small" in the bandgap's pnpMPA.
let logic = @vlogic[dc]
let level3 = bit3*logic
let level2 = bit2*logic
let level1 = bit1*logic
let level0 = bit0*logic
alter @vgain3[pwl] = [ 0 $&logic 0.2u $&logic 0.3u $&level3 ]
alter @vgain2[pwl] = [ 0 0 0.2u 0 0.3u $&level2 ]
alter @vgain1[pwl] = [ 0 0 0.2u 0 0.3u $&level1 ]
alter @vgain0[pwl] = [ 0 0 0.2u 0 0.3u $&level0 ]
set calibration_gain = $&gain_code8_mv_fc
set calibrated_code = $&code
destroy all

* events at the calibrated code
run
meas tran baseline avg v(xchan.vsh) from=11u to=12u
meas tran strip_peak max v(xchan.vsh) from=12u to=20u
meas tran test_baseline avg v(xchan.vsh) from=26u to=27u
meas tran test_peak max v(xchan.vsh) from=27u to=35u
meas tran large_baseline avg v(xchan.vsh) from=41u to=42u
meas tran large_peak max v(xchan.vsh) from=42u to=50u
meas tran strip_charge integ i(vstrip) from=11.9u to=13u
meas tran test_charge integ i(vtest) from=26.9u to=28u
meas tran large_charge integ i(vtest) from=41.9u to=43u
meas tran pz_rest avg v(xchan.pz) from=41u to=42u
meas tran pz_high max v(xchan.pz) from=42u to=43u
meas tran pz_low min v(xchan.pz) from=42u to=43u
meas tran out_rest avg v(xchan.out) from=41u to=42u
meas tran out_step find v(xchan.out) at=43u
* peak time from the 99.9 % crossings on either side
let strip_level = baseline + 0.999*(strip_peak - baseline)
let large_level = large_baseline + 0.999*(large_peak - large_baseline)
meas tran strip_before when v(xchan.vsh)=$&strip_level rise=1 from=12u to=20u
meas tran strip_after when v(xchan.vsh)=$&strip_level fall=1 from=12u to=20u
meas tran large_before when v(xchan.vsh)=$&large_level rise=1 from=42u to=50u
meas tran large_after when v(xchan.vsh)=$&large_level fall=1 from=42u to=50u
let peaking_us = ((strip_before + strip_after)/2 - 12.005u)*1e6
let large_read = (large_before + large_after)/2 + 5u
meas tran large_held find v(aout) at=$&large_read
meas tran tail_low min v(xchan.vsh) from=$&large_after to=72u
let tail_time = 42.005u + 7*peaking_us*1e-6
meas tran tail_level find v(xchan.vsh) at=$&tail_time
let gain_mv_fc = (strip_peak - baseline)/(strip_charge*1e15)*1e3
let test_gain_mv_fc = (test_peak - test_baseline)/(test_charge*1e15)*1e3
let large_gain_mv_fc = (large_peak - large_baseline)/(large_charge*1e15)*1e3
let strip_charge_fc = strip_charge*1e15
let test_charge_fc = test_charge*1e15
let large_charge_fc = large_charge*1e15
let gain_code8_mv_fc = $calibration_gain
let gain_code = $calibrated_code
* Undershoot is the lowest point of vsh below its baseline from the 80 fC peak onward, as a share
* of the peak. A negative value is a tail that stays above the baseline.
let undershoot_pct = (large_baseline - tail_low)/(large_peak - large_baseline)*100
let tail_7tp_pct = (tail_level - large_baseline)/(large_peak - large_baseline)*100
let hold_error_mv = abs(large_held - large_peak)*1e3
* pz excursion during the 80 fC edge, as a share of the charge amplifier's step
let pz_excursion_pct = max(pz_high - pz_rest, pz_rest - pz_low)/(out_step - out_rest)*100
print gain_code8_mv_fc gain_code gain_mv_fc test_gain_mv_fc large_gain_mv_fc strip_charge_fc test_charge_fc large_charge_fc
print peaking_us undershoot_pct tail_7tp_pct hold_error_mv pz_excursion_pct baseline
* vref_in during the 80 fC event
meas tran vref_in_high max v(xchan.vref_in) from=41.9u to=50u
meas tran vref_in_low min v(xchan.vref_in) from=41.9u to=50u
let vref_in_swing_mv = (vref_in_high - vref_in_low)*1e3
print vref_in_swing_mv
.endc
.end
