* linearity: held amplitude 5 us after the peak, 2 to 100 fC
.param qfc=2

.include board.inc
.include shunt.inc

* one event of qfc at 1.5 us, 5 mV per fC into 200 fF
* The 10 ns edge has a corner every 1 ns, so that the time steps resolve the current into Ctest
* and its integral gives the charge to 0.1 %; with the 20 ns maximum step alone it erred by 1 to 2 %.
vtest test_src test_return pwl 0 1.0 1.5u 1.0 1.501u {1.0 - qfc*0.5m} 1.502u {1.0 - qfc*1m} 1.503u {1.0 - qfc*1.5m} 1.504u {1.0 - qfc*2m} 1.505u {1.0 - qfc*2.5m} 1.506u {1.0 - qfc*3m} 1.507u {1.0 - qfc*3.5m} 1.508u {1.0 - qfc*4m} 1.509u {1.0 - qfc*4.5m} 1.510u {1.0 - qfc*5m}
rtest test_src test 50

* peak detector phases as the sequencer gives them, trim code 8
vhigh logic_high 0 {vddd}
rt3 logic_high trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
rmode 0 trim_mode 1k
vwrite write_src 0 pwl 0 0 1.4u 0 1.401u {vddd} 5u {vddd} 5.001u 0
rwrite write_src write 50
vread read_src 0 pwl 0 0 5u 0 5.001u {vddd}
rread read_src read 50
vreset reset_src 0 pwl 0 {vddd} 1.3u {vddd} 1.301u 0
rreset reset_src reset 50

* gain code 8; the fit's slope does not enter the nonlinearity
.include gain_code.inc

xchan in test aout trim3 trim2 trim1 trim0 trim_mode gain3 gain2 gain1 gain0 write read reset disc peak vdd_in vdd vddd vss channel
.include ../circuits/channel.spice
caout aout 0 2p
cdisc disc 0 5f
cpeak peak 0 5f

.tran 20n 9.5u
.control
* Only the pulser's step depends on the charge, so every point has the operating point of the first.
* Each later point alters the step in place and starts its operating point from the last solution,
* which skips the gmin stepping that a reset would repeat.
set charges = ( 2 5 10 20 40 60 80 90 100 )
echo charges $charges
foreach charge $charges
  let pulse_step = $charge*0.5m
  let s1 = 1.0 - pulse_step
  let s2 = 1.0 - 2*pulse_step
  let s3 = 1.0 - 3*pulse_step
  let s4 = 1.0 - 4*pulse_step
  let s5 = 1.0 - 5*pulse_step
  let s6 = 1.0 - 6*pulse_step
  let s7 = 1.0 - 7*pulse_step
  let s8 = 1.0 - 8*pulse_step
  let s9 = 1.0 - 9*pulse_step
  let s10 = 1.0 - 10*pulse_step
  alter @vtest[pwl] = [ 0 1.0 1.5u 1.0 1.501u $&s1 1.502u $&s2 1.503u $&s3 1.504u $&s4 1.505u $&s5 1.506u $&s6 1.507u $&s7 1.508u $&s8 1.509u $&s9 1.510u $&s10 ]
  * A run without an operating point leaves no time vector, so n_points keeps the 0 set here.
  let n_points = 0
  run
  let n_points = length(time)
  if n_points eq 0
    echo "no operating point at $charge fC; the sweep stops, because every point shares it"
    break
  end
  meas tran base avg v(xchan.vsh) from=1u to=1.5u
  meas tran top max v(xchan.vsh) from=1.5u to=5u
  let level = base + 0.999*(top - base)
  meas tran before when v(xchan.vsh)=$&level rise=1 from=1.5u to=5u
  meas tran after when v(xchan.vsh)=$&level fall=1 from=1.5u to=6u
  let read_time = (before + after)/2 + 5u
  meas tran held find v(aout) at=$&read_time
  meas tran injected integ i(vtest) from=1.45u to=2.5u
  let true_charge = injected*1e15
  let shaped = top - base
  let held_amplitude = held - base
  echo "point $charge $&true_charge $&shaped $&held_amplitude"
  * shaped pulse for the datasheet's plot
  wrdata vsh_$charge v(xchan.vsh)
  destroy all
end
.endc
.end
