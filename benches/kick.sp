* kick: input charge from a discriminator toggle and from each peak detector phase, with no charge

.include board.inc
.include shunt.inc

* test input at rest
vtest test_src test_return 1.0
rtest test_src test 50

* In trim mode, code 15 puts the threshold above the baseline and code 0 below it wherever the
* trim can reach the baseline, so disc goes up at 10 us and down at 20 us. The four code bits and
* the DAC switch with it, which the figure includes.
rmode logic_high trim_mode 1k
vhigh logic_high 0 {vddd}
vcode code_src 0 pwl 0 {vddd} 10u {vddd} 10.001u 0 20u 0 20.001u {vddd}
rt3 code_src trim3 1k
rt2 code_src trim2 1k
rt1 code_src trim1 1k
rt0 code_src trim0 1k

* write 30 to 35 us, read 35 to 40 us, reset again at 40 us
vwrite write_src 0 pwl 0 0 30u 0 30.001u {vddd} 35u {vddd} 35.001u 0
rwrite write_src write 50
vread read_src 0 pwl 0 0 35u 0 35.001u {vddd} 40u {vddd} 40.001u 0
rread read_src read 50
vreset reset_src 0 pwl 0 {vddd} 30u {vddd} 30.001u 0 40u 0 40.001u {vddd}
rreset reset_src reset 50

* gain code 8
.include gain_code.inc

xchan in test aout trim3 trim2 trim1 trim0 trim_mode gain3 gain2 gain1 gain0 write read reset disc peak vdd_in vdd vddd vss channel
.include ../circuits/channel.spice
caout aout 0 2p
cdisc disc 0 5f
cpeak peak 0 5f

* Steps of up to 20 ns: with 100 ns the kick bench stopped with "timestep too small" in the
* bandgap's pnpMPA at slow MOS and -40 C.
.tran 20n 50u
.control
run
meas tran disc_high max v(disc) from=12u to=19u
meas tran disc_low max v(disc) from=22u to=29u
meas tran baseline avg v(xchan.vsh) from=6u to=10u
* Largest move of vsh from 0.5 us after each toggle to the next, as charge at 20 mV/fC. Charge
* on the input comes out shaped, peaking 2 us later; the switches' direct glitch on vsh is over
* within 0.3 us and is printed apart as glitch_mv.
meas tran high1 max v(xchan.vsh) from=10.5u to=20u
meas tran low1 min v(xchan.vsh) from=10.5u to=20u
meas tran high2 max v(xchan.vsh) from=20.5u to=30u
meas tran low2 min v(xchan.vsh) from=20.5u to=30u
meas tran high3 max v(xchan.vsh) from=30.5u to=35u
meas tran low3 min v(xchan.vsh) from=30.5u to=35u
meas tran high4 max v(xchan.vsh) from=35.5u to=40u
meas tran low4 min v(xchan.vsh) from=35.5u to=40u
meas tran high5 max v(xchan.vsh) from=40.5u to=50u
meas tran low5 min v(xchan.vsh) from=40.5u to=50u
meas tran glitch_high max v(xchan.vsh) from=10u to=50u
meas tran glitch_low min v(xchan.vsh) from=10u to=50u
let glitch_mv = max(glitch_high - baseline, baseline - glitch_low)*1e3
let worst = 0
foreach level $&high1 $&high2 $&high3 $&high4 $&high5 $&low1 $&low2 $&low3 $&low4 $&low5
  let move = abs($level - baseline)
  if move > worst
    let worst = move
  end
end
let kick_fc = worst*1e3/20
print disc_high disc_low baseline worst
echo "glitch_mv = $&glitch_mv"
* Without a disc toggle the bench has measured nothing, so it prints no figure.
let toggled = (disc_high gt 0.6) * (disc_low lt 0.6)
if toggled
  echo "kick_fc = $&kick_fc"
else
  echo "disc did not toggle"
end
.endc
.end
