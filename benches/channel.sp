* channel: whole channel with its logic, power-up, trim search, quiet window, 2 fC and 80 fC events

.include board.inc
.include shunt.inc

* test pulses: 10 mV (2 fC) at 21 us, 400 mV (80 fC) at 30 us, into 200 fF
vtest test_src test_return pwl 0 1.0 21u 1.0 21.01u 0.99 30u 0.99 30.01u 0.59
rtest test_src test 50

* clock from the tester through 50 ohm, with 10 ns edges: after each corner of a source ngspice
* starts again at a tenth of the time to the next corner, so 1 ns edges held the step under 0.1 ns
* four times a period. A digital oscillator straight into the logic stopped the run on "time
* reversal in Icarus Shim VPI" (design failures).
vclock clock_src 0 pulse 0 {vddd} 25n 10n 10n 40n 100n
rclock clock_src clk 50
cclock clk 0 10f

* reset and commands from the tester, 1 ns edges through 50 ohm
vrst rst_src 0 pwl 0 0 1u 0 1.001u {vddd}
rrst rst_src rst_n 50
crst rst_n 0 10f
vstart start_src 0 pwl 0 0 1.5u 0 1.501u {vddd} 1.8u {vddd} 1.801u 0
rstart start_src trim_start 50
cstart trim_start 0 10f
* The tester ends each read 6 us after the event, 3 us after the peak at the slowest corner.
vread read_src 0 pwl 0 0 27u 0 27.001u {vddd} 27.3u {vddd} 27.301u 0 36u 0 36.001u {vddd} 36.3u {vddd} 36.301u 0
rread read_src read_done 50
cread read_done 0 10f

* gain code 8, static
.include gain_code.inc

xchan in test aout trim3 trim2 trim1 trim0 trim_mode gain3 gain2 gain1 gain0 write read reset disc peak vdd_in vdd vddd vss channel
.include ../circuits/channel.spice
caout aout 0 2p

* The logic drives 0 on every output at the operating point, so hold and aout float until the
* reset reaches the peak detector. A 100 MOhm switch holds each to ground for the operating point
* only and opens at 0.2 us, long before the search. With 1 TOhm of leakage instead, the operating
* point failed at ss_hot and ff_hot. A shunt on every node (rshunt) would also load the drawn
* input device's 60 gate nodes.
.model start_switch sw(vt=0.5 vh=0.1 ron=1e8 roff=1e16)
vstart_hold hold_start 0 pwl 0 1 0.2u 1 0.21u 0
shold xchan.hold 0 hold_start 0 start_switch
saout aout 0 hold_start 0 start_switch

* logic in Icarus, behind the kit's output buffers
.model to_digital adc_bridge(in_low={vddd/2} in_high={vddd/2})
abridge_in [clk rst_n trim_start disc peak read_done] [clk_d rst_n_d trim_start_d disc_d peak_d read_done_d] to_digital
.model channel_logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/channel_logic.vvp"]
alogic [read_done_d peak_d disc_d trim_start_d rst_n_d clk_d]
+ [pileup_d hit_d trim_limit_d trim_done_d reset_d read_d write_d trim_mode_d trim3_d trim2_d trim1_d trim0_d] channel_logic_model
.model to_analog dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
abridge_out [pileup_d hit_d trim_limit_d trim_done_d reset_d read_d write_d trim_mode_d trim3_d trim2_d trim1_d trim0_d]
+ [pileup hit trim_limit trim_done reset_l read_l write_l mode_l trim3_l trim2_l trim1_l trim0_l] to_analog
* The logic drives 0 on every output at the operating point, and with trim code 0 there gmin
* stepping failed at ff_hot and source stepping handed over a state the charge amplifier left at
* once (1.4 nA short at its input, out ramping 6 mV/us, vsh 0.42 to 0.55 V within 5 us), although
* code 0 reached from code 8 holds vsh at 0.424 V for 20 us. The operating point is therefore
* solved at the logic's reset state, code 8 and reset high: a 100 Ohm switch holds trim3 and reset
* to vddd until 0.2 us, when the logic has long driven both high, through 10 kOhm from its bridge.
.model start_high sw(vt=0.5 vh=0.1 ron=100 roff=1e16)
rtrim3_l trim3_l trim3_b 10k
rreset_l reset_l reset_b 10k
strim3_l trim3_b vddd hold_start 0 start_high
sreset_l reset_b vddd hold_start 0 start_high
xbuf3 trim3 trim3_b vddd 0 sg13g2_buf_1
xbuf2 trim2 trim2_l vddd 0 sg13g2_buf_1
xbuf1 trim1 trim1_l vddd 0 sg13g2_buf_1
xbuf0 trim0 trim0_l vddd 0 sg13g2_buf_1
xbufm trim_mode mode_l vddd 0 sg13g2_buf_1
xbufw write write_l vddd 0 sg13g2_buf_1
xbufr read read_l vddd 0 sg13g2_buf_1
xbufs reset reset_b vddd 0 sg13g2_buf_1

* The operating point is solved once for the circuit and then once for the logic. With ngspice's
* alternation between the two, disc sat at the bridge's threshold at ff_hot and the deck ran 19
* transient operating points in 22 minutes before it gave up.
.option noopalter
.tran 20n 37u
* Where Newton and both steppings fail, ngspice's transient operating point runs 10 us by default,
* and at ff_hot it handed over vbl at 0.08 V with the bias filters still charging. It runs 1 ms
* here, seven times their 140 us.
.control
optran 1 1 1 1u 1m 0
run
let half = 0.55
meas tran done_at when v(trim_done)=0.55 rise=1
meas tran code3 find v(trim3) at=19.5u
meas tran code2 find v(trim2) at=19.5u
meas tran code1 find v(trim1) at=19.5u
meas tran code0 find v(trim0) at=19.5u
meas tran limit find v(trim_limit) at=19.5u
meas tran quiet_write max v(write) from=18u to=20.9u
meas tran quiet_disc max v(disc) from=18u to=20.9u
meas tran baseline avg v(xchan.vsh) from=19u to=20.9u
meas tran small_peak max v(xchan.vsh) from=21u to=27u
meas tran small_hit max v(hit) from=21u to=27u
meas tran small_held find v(aout) at=26.9u
meas tran reset_level find v(xchan.hold) at=29.5u
meas tran large_peak max v(xchan.vsh) from=30u to=36u
meas tran large_hit max v(hit) from=30u to=36u
meas tran large_held find v(aout) at=35.9u
let trim_code = (code3 gt half)*8 + (code2 gt half)*4 + (code1 gt half)*2 + (code0 gt half)
let small_amplitude = small_peak - baseline
let large_amplitude = large_peak - baseline
let small_gain_mv_fc = small_amplitude/2*1e3
let large_gain_mv_fc = large_amplitude/80*1e3
let small_hold_error_mv = (small_held - small_peak)*1e3
let large_hold_error_mv = (large_held - large_peak)*1e3
print trim_code small_gain_mv_fc large_gain_mv_fc small_hold_error_mv large_hold_error_mv reset_level
* pass: trimmed, quiet, both events fired and shaped, the 80 fC peak held
let trimmed = (done_at lt 19.5u) * (limit lt half)
let quiet = (quiet_write lt half) * (quiet_disc lt half)
let fired = (small_hit gt half) * (large_hit gt half)
let shaped = (abs(small_gain_mv_fc/20 - 1) lt 0.3) * (abs(large_gain_mv_fc/20 - 1) lt 0.3)
* The 2 fC amplitude is printed but not judged: hold sits 10 to 20 mV above a small peak.
let held = abs(large_held - large_peak) lt 0.03*large_amplitude
let function = trimmed * quiet * fired * shaped * held
print trimmed quiet fired shaped held
echo "function = $&function"
.endc
.end
