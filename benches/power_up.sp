* power_up: the whole channel from 0 V on a 100 us supply ramp with 1 nA of leakage, its settling, then a trim search

* The board of the other benches, with each supply rising from 0 over 100 us. The operating point
* at t = 0 has every supply at 0 V.
vsupply vdd_pad 0 pwl 0 0 100u {vdd}
rpad vdd_pad vdd 2
vinput vdd_in_pad 0 pwl 0 0 100u {vdd}
rpadin vdd_in_pad vdd_in 2
vlogic vddd_pad 0 pwl 0 0 100u {vddd}
rpadd vddd_pad vddd 2
rground vss 0 1
cstrip in vdd_in_pad 30p
ileak in 0 1n
vtestreturn test_return vdd_in_pad pwl 0 0 100u {-vdd}
.include shunt.inc
* With ngspice's default gmin the ramp at ss_cold stopped at 66.6 us on "timestep too small" in the
* bandgap's Q1; with 1e-11 S every corner ran (make power-up on the tree of b1d7812).
.option gmin=1e-11

* test input at rest, gain code 8
vtest test_src test_return pwl 0 0 100u 1.0
rtest test_src test 50
vhigh logic_high 0 pwl 0 0 100u {vddd}
rg3 logic_high gain3 1k
rg2 0 gain2 1k
rg1 0 gain1 1k
rg0 0 gain0 1k

* The logic waits SETTLE_CYCLES (2 ms at 10 MHz) after trim_start with code 8, I1fC on and the peak
* detector in reset, which are also its outputs in reset. The wait is simulated with the logic held
* in reset and its clock stopped, because clocking 2 ms of d_cosim at 10 MHz would take hours, and
* the search then runs with no wait of its own (the benches' image, SETTLE_CYCLES = 0).
.param search_at = {100u + 2m}
vclock clock_src 0 pulse 0 {vddd} {search_at - 1u} 1n 1n 49n 100n
rclock clock_src clk 50
cclock clk 0 10f
vrst rst_src 0 pwl 0 0 {search_at - 0.5u} 0 {search_at - 0.499u} {vddd}
rrst rst_src rst_n 50
crst rst_n 0 10f
vstart start_src 0 pwl 0 0 {search_at} 0 {search_at + 1n} {vddd} {search_at + 0.3u} {vddd} {search_at + 0.301u} 0
rstart start_src trim_start 50
cstart trim_start 0 10f
vdone read_done 0 0

xchan in test aout trim3 trim2 trim1 trim0 trim_mode gain3 gain2 gain1 gain0 write read reset disc peak vdd_in vdd vddd vss channel
.include ../circuits/channel.spice
caout aout 0 2p

* logic in Icarus, behind the kit's output buffers
.model to_digital adc_bridge(in_low={vddd/2} in_high={vddd/2})
abridge_in [clk rst_n trim_start disc peak read_done] [clk_d rst_n_d trim_start_d disc_d peak_d read_done_d] to_digital
.model channel_logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/channel_logic.vvp"]
alogic [read_done_d peak_d disc_d trim_start_d rst_n_d clk_d]
+ [pileup_d hit_d trim_limit_d trim_done_d reset_d read_d write_d trim_mode_d trim3_d trim2_d trim1_d trim0_d] channel_logic_model
.model to_analog dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
abridge_out [pileup_d hit_d trim_limit_d trim_done_d reset_d read_d write_d trim_mode_d trim3_d trim2_d trim1_d trim0_d]
+ [pileup hit trim_limit trim_done reset_l read_l write_l mode_l trim3_l trim2_l trim1_l trim0_l] to_analog
xbuf3 trim3 trim3_l vddd 0 sg13g2_buf_1
xbuf2 trim2 trim2_l vddd 0 sg13g2_buf_1
xbuf1 trim1 trim1_l vddd 0 sg13g2_buf_1
xbuf0 trim0 trim0_l vddd 0 sg13g2_buf_1
xbufm trim_mode mode_l vddd 0 sg13g2_buf_1
xbufw write write_l vddd 0 sg13g2_buf_1
xbufr read read_l vddd 0 sg13g2_buf_1
xbufs reset reset_l vddd 0 sg13g2_buf_1

.option noopalter
.tran 100n {search_at + 20u} 0 1u
.control
run
let half = 0.55
let search_at = 2.1e-3
meas tran done_at when v(trim_done)=0.55 rise=1
meas tran code3 find v(trim3) at=2.119e-3
meas tran code2 find v(trim2) at=2.119e-3
meas tran code1 find v(trim1) at=2.119e-3
meas tran code0 find v(trim0) at=2.119e-3
meas tran limit find v(trim_limit) at=2.119e-3
meas tran baseline avg v(xchan.vsh) from=2.09e-3 to=2.1e-3
let searched_code = (code3 gt half)*8 + (code2 gt half)*4 + (code1 gt half)*2 + (code0 gt half)
let search_us = (done_at - search_at)*1e6
print searched_code limit search_us baseline
* The settling times are taken from these waveforms by benches/power_up_post.py.
wrdata power_up.txt v(xchan.vsh) v(xchan.out) v(xchan.vref_in)
.endc
.end
